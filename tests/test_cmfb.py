from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from estal import cmfb, measure
from estal.measure import MeasureError
from estal.runs import BenchError

CASES = Path(__file__).parent / "cases"
TOP = [("xcore", ["a1p", "a1n", "vcop", "vcon", "vcm", "vdd", "0"], "core"),
       ("xchannels", ["n2ip", "n2in", "oip", "oin", "n2qp", "n2qn", "oqp", "oqn", "vcm", "vbp", "vbpc", "vbpf",
                      "ibias", "vdd", "0"], "channels")]


def opened(text=None, top=TOP):
    return cmfb.open_cells(text or (CASES / "cmfb_cells.spice").read_text(), top)


# OPEN COPIES

def test_every_load_gets_its_loop_with_top_level_nets():
    _, loops = opened()
    found = {loop.name: (loop.node, loop.sense) for loop in loops}
    assert found == {
        "node1_i": (("a1p", "a1n"), ("xcore.xint1i_xl1_senp", "xcore.xint1i_xl1_senn")),
        "vco_a": (("vcop", "vcon"), ("xcore.xvco_xla_senp", "xcore.xvco_xla_senn")),
        "vco_b": (("xcore.xvco_bp", "xcore.xvco_bn"), ("xcore.xvco_xlb_senp", "xcore.xvco_xlb_senn")),
        "node2_i": (("n2ip", "n2in"), ("xchannels.xleapi.xl2_senp", "xchannels.xleapi.xl2_senn")),
        "node3_i": (("xchannels.xleapi.n3p", "xchannels.xleapi.n3n"),
                    ("xchannels.xleapi.xl3_senp", "xchannels.xleapi.xl3_senn")),
        "node6_i": (("oip", "oin"), ("xchannels.xleapi.xl6_senp", "xchannels.xleapi.xl6_senn")),
        "node2_q": (("n2qp", "n2qn"), ("xchannels.xleapq.xl2_senp", "xchannels.xleapq.xl2_senn")),
        "node3_q": (("xchannels.xleapq.n3p", "xchannels.xleapq.n3n"),
                    ("xchannels.xleapq.xl3_senp", "xchannels.xleapq.xl3_senn")),
        "node6_q": (("oqp", "oqn"), ("xchannels.xleapq.xl6_senp", "xchannels.xleapq.xl6_senn")),
    }


def test_require_takes_exactly_the_loads_of_the_ip():
    _, loops = opened()
    found = {loop.name for loop in loops}
    assert cmfb.require(loops, found) == loops
    assert len(cmfb.IP_LOOPS) == 14
    with pytest.raises(BenchError, match="node4_i"):
        cmfb.require(loops, found | {"node4_i"})
    with pytest.raises(BenchError, match="vco_b"):
        cmfb.require(loops, found - {"vco_b"})
    with pytest.raises(BenchError):
        cmfb.require(loops)


def test_copies_move_only_the_sense_inputs():
    text, _ = opened()
    lines = text.splitlines()
    assert ".subckt core_open n1ip n1in vcop vcon vcm vdd vss" in lines
    assert ".ends leapfrog_open" in lines
    assert "xleapq n2qp n2qn outqp outqn vcm vbp vbpc vbpf vbn vdd vss leapfrog_open" in lines
    assert "xl6 outp outn xl6_senp xl6_senn vcm vbp vbpc vbpf vbn vdd vss load k=2" in lines
    # the sense device with its drain and source the other way round, and the reference device untouched
    assert any(line.startswith("X12 xint1i_xl1_t2 xint1i_xl1_senn vdd vss") for line in lines)
    assert any(line.startswith("X13 xint1i_xl1_cmg vcm xint1i_xl1_t1 vss") for line in lines)
    assert "Cw1 n1ip xvco_bp 1e-16" in lines
    # each cell is copied once however often it is placed, and the load itself is not copied
    assert text.count(".subckt leapfrog_open") == 1
    assert ".subckt load" not in text


def test_break_and_analysis_lines_inject_one_loop_at_a_time():
    _, loops = opened()
    loop = next(item for item in loops if item.name == "node6_i")
    breaks = cmfb.break_lines([loop]).splitlines()
    assert "vv_node6_i_p j_node6_i_p oip dc 0 ac 0" in breaks
    assert "vx_node6_i_n j_node6_i_n xchannels.xleapi.xl6_senn dc 0" in breaks
    assert "ii_node6_i_p 0 j_node6_i_p dc 0 ac 0" in breaks
    lines = [line.strip() for line in cmfb.analysis_lines([loop]).splitlines()]
    first, second = [index for index, line in enumerate(lines) if line == f"ac {cmfb.SWEEP}"]
    assert lines.index("alter @vv_node6_i_p[acmag] = 1") < first < lines.index("alter @vv_node6_i_p[acmag] = 0") < second
    assert first < lines.index("alter @ii_node6_i_n[acmag] = 1") < second < lines.index("alter @ii_node6_i_n[acmag] = 0")
    assert ("let ratio = -(v(oip) + v(oin)) / (v(xchannels.xleapi.xl6_senp) + v(xchannels.xleapi.xl6_senn))"
            in lines[first:second])
    assert "let ratio = (i(vv_node6_i_p) + i(vv_node6_i_n)) / (i(vx_node6_i_p) + i(vx_node6_i_n))" in lines[second:]
    assert first < lines.index("wrdata loop_node6_i_v.txt ratio_re ratio_im") < second
    assert lines.index("wrdata loop_node6_i_i.txt ratio_re ratio_im") > second
    assert lines[0].startswith("save ") and "i(vx_node6_i_p)" in lines[0] and "v(xchannels.xleapi.xl6_senn)" in lines[0]


def test_nodesets_take_node_voltages_only():
    text = ("clk = 1.9799999965e+00\nxcore.xvco_bp = 9.1e-01\nvdd#branch = -2.5e-03\n"
            "m.xbias.xm1.msky130_fd_pr__nfet_01v8#body = 1.0e-11\n\n")
    assert cmfb.nodesets(text) == ".nodeset v(clk)=1.9799999965\n.nodeset v(xcore.xvco_bp)=0.91\n"
    with pytest.raises(BenchError, match="unreadable"):
        cmfb.nodesets("clk = 1.98x\n")
    with pytest.raises(BenchError, match="no node voltages"):
        cmfb.nodesets("vdd#branch = -2.5e-03\n")


def test_placed_finds_the_instances_to_open():
    deck = ("xcore a b vdd 0 core$OPEN\nxslicer a b clk vdd 0 slicer\n"
            "xchannels n1 n2 0 channels$OPEN ; both filters\n")
    assert cmfb.placed(deck, "$OPEN") == [("xcore", ["a", "b", "vdd", "0"], "core"),
                                          ("xchannels", ["n1", "n2", "0"], "channels")]


def test_a_load_that_senses_another_net_fails():
    text = (CASES / "cmfb_cells.spice").read_text().replace("xl3 n3p n3n n3p n3n", "xl3 n3p n3n n4p n3n")
    with pytest.raises(BenchError, match="xl3 in leapfrog does not sense its own node"):
        opened(text)


@pytest.mark.parametrize("edit", [("X32 vdd xvco_bn", "X32 vdd xvco_bp"), ("X32 vdd xvco_bn xvco_xlb_t2", "X32 vss xvco_bn xvco_xlb_t2")])
def test_an_extracted_load_without_its_pair_fails(edit):
    text = (CASES / "cmfb_cells.spice").read_text().replace(*edit)
    with pytest.raises(BenchError, match="xvco_xlb"):
        opened(text)


def test_an_extracted_cell_without_sense_devices_fails():
    text = (CASES / "cmfb_cells.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("X11", "X12", "X21", "X22", "X31", "X32")))
    with pytest.raises(BenchError, match="holds no load's sense devices"):
        opened(text)


def test_an_unnamed_load_or_a_missing_cell_fails():
    text = (CASES / "cmfb_cells.spice").read_text().replace("xl3 ", "xl9 ")
    with pytest.raises(BenchError, match="no loop name"):
        opened(text)
    with pytest.raises(BenchError, match="no cell pair"):
        opened(top=[("xpair", TOP[1][1], "pair")])
    with pytest.raises(BenchError, match="gives 3 nets"):
        opened(top=[("xchannels", TOP[1][1][:3], "channels")])


# MARGINS

FREQ = np.logspace(1, 9, 161)


def two_pole(freq, gain=3000.0, first=3e3, second=12e6, sign=1.0):
    s = 2j * np.pi * np.asarray(freq)
    return sign * gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def reference(gain=3000.0, first=3e3, second=12e6):
    unity = optimize.brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, 1e4, 1e9)
    return unity, 180 + np.degrees(np.angle(two_pole(unity, gain, first, second)))


def injections(freq, amplifier, node_resistance=20e3, gate_capacitance=8e-15):
    """Both injection ratios of an amplifier whose output has node_resistance and drives a gate:
    T_v = A + Z_y / Z_x and T_i = (1 + A) Z_x / Z_y, and the loop gain A Z_x / (Z_x + Z_y)."""
    gate = 1 / (2j * np.pi * np.asarray(freq) * gate_capacitance)
    return (amplifier + node_resistance / gate, (1 + amplifier) * gate / node_resistance,
            amplifier * gate / (gate + node_resistance))


def write_ratio(path, ratio):
    rows = [" frequency ratio_re ratio_im"] + [f" {f:.10e} {value.real:.10e} {value.imag:.10e}"
                                              for f, value in zip(FREQ, ratio)]
    path.write_text("\n".join(rows) + "\n")


def write_loop(folder, name, amplifier):
    voltage, current, _ = injections(FREQ, amplifier)
    write_ratio(folder / f"loop_{name}_v.txt", voltage)
    write_ratio(folder / f"loop_{name}_i.txt", current)


def test_double_injection_gives_the_loaded_loop_gain():
    voltage, current, loaded = injections(FREQ, two_pole(FREQ))
    assert np.allclose(cmfb.double_injection(voltage, current), loaded, rtol=1e-9)
    # neither ratio alone is the loop gain once the gate loads the node
    assert abs(voltage[-40] - loaded[-40]) > 0.01 * abs(loaded[-40])
    assert abs(current[-40] - loaded[-40]) > 0.01 * abs(loaded[-40])


def test_margin_of_a_two_pole_loop():
    unity, margin = cmfb.margin(FREQ, two_pole(FREQ))
    expected_unity, expected = reference()
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    # twice the gain moves the crossover up and the margin down by several degrees
    _, doubled = cmfb.margin(FREQ, 2 * two_pole(FREQ))
    assert doubled == pytest.approx(reference(gain=6000.0)[1], abs=0.3)
    assert doubled < margin - 5


def test_margin_refuses_positive_feedback_or_a_loop_below_one():
    with pytest.raises(MeasureError, match="negative feedback"):
        cmfb.margin(FREQ, two_pole(FREQ, sign=-1.0))
    with pytest.raises(MeasureError, match="negative feedback"):
        cmfb.margin(FREQ, two_pole(FREQ, gain=0.5))
    with pytest.raises(MeasureError):
        cmfb.margin(FREQ, np.full(FREQ.size, np.nan, dtype=complex))


@pytest.mark.parametrize("order", [(12e6, 5e6), (5e6, 12e6)])
def test_margins_keep_each_loop_its_own(tmp_path, order):
    for name, second in zip(("node6_i", "vco_a"), order):
        write_loop(tmp_path, name, two_pole(FREQ, second=second))
    found = cmfb.margins(tmp_path, ["node6_i", "vco_a"])
    for name, second in zip(("node6_i", "vco_a"), order):
        _, _, loaded = injections(FREQ, two_pole(FREQ, second=second))
        assert found[name][1] == pytest.approx(measure.loop_margin(FREQ, loaded)[1], abs=1e-9)
        assert found[name][1] == pytest.approx(reference(second=second)[1], abs=1.0)
    low = min(found, key=lambda name: found[name][1])
    assert low == ("vco_a" if order[1] < order[0] else "node6_i")


def test_margins_refuse_a_missing_garbled_short_or_unmatched_file(tmp_path):
    with pytest.raises(MeasureError):
        cmfb.margins(tmp_path, ["node6_i"])
    write_loop(tmp_path, "node6_i", two_pole(FREQ))
    (tmp_path / "loop_node6_i_i.txt").unlink()
    with pytest.raises(MeasureError):
        cmfb.margins(tmp_path, ["node6_i"])
    (tmp_path / "loop_node6_i_i.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(MeasureError):
        cmfb.margins(tmp_path, ["node6_i"])
    (tmp_path / "loop_node6_i_i.txt").write_text(" frequency ratio_re\n 1e3 5\n 1e4 4\n")
    with pytest.raises(MeasureError, match="lacks ratio_im"):
        cmfb.margins(tmp_path, ["node6_i"])
    (tmp_path / "loop_node6_i_i.txt").write_text(" frequency ratio_re ratio_im\n 1e1 5 0\n 1e2 4 0\n")
    with pytest.raises(MeasureError, match="same frequencies"):
        cmfb.margins(tmp_path, ["node6_i"])
    with pytest.raises(MeasureError):
        cmfb.margins(tmp_path, [])
