import pytest

from estal.runs import BenchError, printed, write_deck


def test_printed_reads_one_value():
    text = "marker              =  7.318445965e-01 at=  0.000000000e+00\nvtune_lock = 0.92\n"
    assert printed(text, "marker") == pytest.approx(0.7318445965)
    assert printed(text, "vtune_lock") == pytest.approx(0.92)


def test_printed_refuses_missing_repeated_or_garbled():
    with pytest.raises(BenchError, match="0 times"):
        printed("vtune = 1\n", "vtune_lock")
    with pytest.raises(BenchError, match="2 times"):
        printed("marker = 1\nmarker = 2\n", "marker")
    with pytest.raises(BenchError, match="unreadable"):
        printed("marker = failed\n", "marker")


def test_write_deck_fills_every_name(tmp_path):
    template = tmp_path / "part.sp"
    template.write_text("title\n.include $SIGNOFF_HEADER\nvhold hold 0 dc $VTUNE_LOCK\n")
    deck = write_deck(template, tmp_path, {"SIGNOFF_HEADER": "/h.spice", "VTUNE_LOCK": "0.91"}, "filled")
    assert deck.read_text() == "title\n.include /h.spice\nvhold hold 0 dc 0.91\n"
    with pytest.raises(BenchError, match=r"\$VTUNE_LOCK"):
        write_deck(template, tmp_path, {"SIGNOFF_HEADER": "/h.spice"})


def test_echoed_reads_every_value_in_order():
    from estal.lockpoint_bench import echoed
    text = ("a0_db               =  5.3e+01 at=  1.0e+03\na0_db = 53.35\npm_deg = 58.4\n"
            "phase_node1         =  -1.2e+02\npm_deg = 62.1\nsat_margin_v = 0.051\n")
    found = echoed(text, ("a0_db", "pm_deg", "sat_margin_v"))
    assert found == {"a0_db": [53.35], "pm_deg": [58.4, 62.1], "sat_margin_v": [0.051]}


def test_echoed_refuses_missing_or_garbled():
    from estal.lockpoint_bench import echoed
    with pytest.raises(BenchError, match="never echoed excess_phase_deg"):
        echoed("a0_db = 53.35\n", ("a0_db", "excess_phase_deg"))
    with pytest.raises(BenchError, match="unreadable"):
        echoed("a0_db = nan-ish\n", ("a0_db",))
