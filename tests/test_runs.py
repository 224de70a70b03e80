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
