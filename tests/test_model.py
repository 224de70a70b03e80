import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from estal import ladder, model, model_bench
from estal.model import ModelError
from test_measure import ladder_response

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
GM_UNIT = 100e-6
C_UNIT = GM_UNIT / (2 * math.pi * 10e6)
MIM_AREA = 2e-15


# IDEAL PARTS

def ideal_unit(gm=GM_UNIT, **changes):
    """A lossless unit with no parasitics, whose Gm follows the ladder's straight law in k."""
    values = dict(
        gm=gm, delay=0.0, g_gm_out=0.0, g_load=0.0, c_gm_out=0.0, c_load=0.0, c_fixed=0.0, c_gm_in=0.0,
        c_regulator=0.0, c_slicer=0.0, c_sense=0.0, mim_area=MIM_AREA, mim_grow=0.0,
        first=(1.0, 1.0, 1.0, 1.0), third=(0.0, 0.0, 0.0, 0.0), gm_noise=(0.0, 0.0), load_noise=(0.0, 0.0),
        scale_k08=1 + ladder.GM_SLOPE * (0.8 - 1), scale_k125=1 + ladder.GM_SLOPE * (1.25 - 1))
    values.update(changes)
    return model.Unit(**values)


def side_for(cap, units=8):
    return math.sqrt(cap / units / MIM_AREA)


def ideal_filter():
    """The synthesised leapfrog with drawn sizes and node capacitors g_k C_UNIT, as a netlist."""
    scale = ladder.scaled_nodes()
    gm, drive = ladder.state_matrix(scale)
    cells = model.Netlist()
    for row in range(6):
        for column in range(6):
            if gm[row, column] != 0:
                cells.gm.append((f"x{row}{column}", model.NODES[column], model.NODES[row],
                                 int(np.sign(gm[row, column])), float(ladder.drawn(gm[row, column]))))
        cells.loads[model.NODES[row]] = 1.0
        cells.mims[model.NODES[row]] = [side_for(ladder.G_PROTOTYPE[row] * C_UNIT)] * 8
    cells.gm.append(("xin", "in", "n1", 1, float(ladder.drawn(drive[0]))))
    return cells


def ideal_circuit(unit=None, cells=None):
    return model.filter_circuit(unit or ideal_unit(), cells or ideal_filter(), wire=np.zeros(6),
                                source_impedance=(0.0, 0.0))


def ideal_vco(cap_a=C_UNIT, cap_b=C_UNIT):
    cells = model.Netlist()
    cells.gm = [("xga", "b", "a", 1, 1.0), ("xgb", "a", "b", -1, 1.0)]
    cells.loads = {"a": 1.0, "b": 1.0}
    cells.mims = {"a": [side_for(cap_a)] * 8, "b": [side_for(cap_b)] * 8}
    return cells


def shifted_butterworth_db(freq, f0, alpha):
    """Gain of a sixth-order Butterworth at f0 whose poles all move left by alpha (rad/s)."""
    _, poles, _ = signal.buttap(6)
    poles = poles * 2 * math.pi * f0 - alpha
    s = 2j * math.pi * np.asarray(freq)
    response = np.prod([-p / (s - p) for p in poles], axis=0)
    return 20 * np.log10(np.abs(response))


# SYNTHESIS

def test_ideal_filter_is_the_synthesised_ladder():
    freq = np.array([1e3, 1e6, 5e6, 9e6, 10e6, 12e6, 20e6])
    found = model.response(ideal_circuit(), freq)
    prototype = ladder_response(freq, a0=1e15)
    assert np.abs(found) == pytest.approx(np.abs(prototype), rel=1e-9)


def test_ideal_filter_cutoff_is_the_butterworth_cutoff():
    # the prototype's four-digit g values place its -3 dB point 40 ppm below 10 MHz
    circuit = ideal_circuit()
    assert model.cutoff_exact(circuit) == pytest.approx(10e6, rel=1e-4)
    assert model.cutoff_tones(circuit) == pytest.approx(model.cutoff_exact(circuit), rel=1e-4)
    assert abs(model.response(circuit, [1e3])[0]) == pytest.approx(1.0, rel=1e-6)


def test_known_loss_gives_known_shift():
    # a loss of alpha C at every node moves every pole left by alpha
    alpha = 2 * math.pi * 10e6 * 0.05
    circuit = ideal_circuit()
    lossy = dataclasses.replace(circuit, conductance=alpha * circuit.cap)
    reference = shifted_butterworth_db([1e6], 10e6, alpha)[0]
    expected = optimize.brentq(lambda f: shifted_butterworth_db([f], 10e6, alpha)[0] - reference + 3.01,
                               2e6, 20e6, xtol=1.0)
    assert model.cutoff_exact(lossy) == pytest.approx(expected, rel=1e-4)
    assert model.cutoff_exact(lossy) < 0.97 * model.cutoff_exact(circuit)


def test_more_capacitance_lowers_the_cutoff():
    larger = ideal_unit(mim_area=MIM_AREA * 1.02)
    ratio = model.cutoff_exact(ideal_circuit(larger)) / model.cutoff_exact(ideal_circuit())
    assert ratio == pytest.approx(1 / 1.02, rel=1e-6)


def test_more_gm_raises_the_cutoff():
    stronger = ideal_unit(gm=GM_UNIT * 1.02)
    ratio = model.cutoff_exact(ideal_circuit(stronger)) / model.cutoff_exact(ideal_circuit())
    assert ratio == pytest.approx(1.02, rel=1e-6)


def test_parasitic_capacitance_adds_to_the_mim():
    # 2% of the unit capacitance per unit of load at every node, against 2% more MIM
    loaded = ideal_unit(c_load=0.02 * C_UNIT)
    cells = ideal_filter()
    for index, node in enumerate(model.NODES):
        cells.loads[node] = ladder.G_PROTOTYPE[index]
    ratio = model.cutoff_exact(ideal_circuit(loaded, cells)) / model.cutoff_exact(ideal_circuit())
    assert ratio == pytest.approx(1 / 1.02, rel=1e-6)


def test_larger_miller_capacitors_add_half_their_extra_capacitance():
    unit = ideal_unit(c_fixed=0.1 * C_UNIT)
    assert unit.miller() == pytest.approx(0.1 * C_UNIT)
    assert unit.miller(14.0) == pytest.approx(0.1 * C_UNIT + MIM_AREA * (14.0 ** 2 - 10.0 ** 2) / 2)
    cells = ideal_filter()
    base = ideal_circuit(unit, cells).cap
    cells.millers["n6"] = 14.0
    larger = ideal_circuit(unit, cells).cap
    assert larger[-1] - base[-1] == pytest.approx(MIM_AREA * 48.0)
    assert np.array_equal(larger[:-1], base[:-1])


def test_size_factor_passes_through_the_block_runs():
    unit = ideal_unit(scale_k08=0.95, scale_k125=1.03)
    assert unit.size_factor(0.8) == pytest.approx(0.8 * 0.95)
    assert unit.size_factor(1.0) == pytest.approx(1.0)
    assert unit.size_factor(1.25) == pytest.approx(1.25 * 1.03)
    assert unit.size_factor(-1.25) == pytest.approx(1.25 * 1.03)


# VCO

@pytest.fixture(autouse=True)
def no_vco_wiring(monkeypatch):
    monkeypatch.setattr(model, "vco_wiring", lambda unit: {"a": 0.0, "b": 0.0})


def test_ideal_vco_runs_at_gm_over_c():
    cells = ideal_vco(cap_a=C_UNIT * 1.1, cap_b=C_UNIT * 0.9)
    expected = GM_UNIT / (2 * math.pi * C_UNIT * math.sqrt(1.1 * 0.9))
    assert model.vco_frequency(ideal_unit(), cells) == pytest.approx(expected, rel=1e-6)


def test_vco_loss_at_node_b_is_cancelled_at_node_a():
    # the regulator cancels the loss, so the frequency moves only by the second-order term
    lossy = ideal_unit(g_load=GM_UNIT / 100)
    assert model.vco_frequency(lossy, ideal_vco()) == pytest.approx(10e6 * math.sqrt(1 - 1e-4), rel=1e-6)


def test_vco_amplitude_raises_the_frequency_with_an_expanding_gm():
    unit = ideal_unit(first=(1.01, 1.02, 1.03, 1.04))
    assert model.vco_frequency(unit, ideal_vco(), amplitude=0.08) == pytest.approx(10.2e6, rel=1e-6)
    assert model.vco_frequency(unit, ideal_vco(), amplitude=0.0) == pytest.approx(10e6, rel=1e-6)


# HARMONICS AND NOISE

@pytest.mark.parametrize("a3", [-800e-6, 300e-6])
def test_harmonics_of_a_cubic(a3):
    a1 = 100e-6
    vd = np.linspace(-0.2, 0.2, 41)
    first, third = model.harmonics(vd, a1 * vd + a3 * vd ** 3)
    amplitudes = model.HARMONIC_AMPLITUDES
    assert first == pytest.approx(1 + 0.75 * a3 / a1 * amplitudes ** 2, rel=1e-6)
    assert third == pytest.approx(a3 * amplitudes ** 3 / 4, rel=1e-4)


def test_harmonics_need_a_sweep_that_covers_the_amplitudes():
    vd = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(ModelError):
        model.harmonics(vd, 1e-4 * vd)
    with pytest.raises(ModelError):
        model.harmonics(vd[::-1], 1e-4 * vd)


def test_hd3_of_a_cubic_filter_grows_with_the_cube():
    cubic = ideal_unit(third=tuple(-1e-4 * model.HARMONIC_AMPLITUDES ** 3))
    circuit = ideal_circuit(cubic)
    low, high = model.hd3_dbc(circuit, amplitude=0.05), model.hd3_dbc(circuit, amplitude=0.1)
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.01)
    with pytest.raises(ModelError):
        model.hd3_dbc(ideal_circuit(), amplitude=0.1)


def test_noise_terms_split_white_and_flicker():
    white, flicker = 4e-24, 2e-18
    density = np.sqrt(white + flicker / model.NOISE_POINTS)
    assert model.noise_terms(density) == pytest.approx((white, flicker), rel=1e-9)


def test_output_noise_of_one_white_node():
    # white current noise i2 into node 6 alone, seen through the ideal filter
    circuit = ideal_circuit()
    circuit.noise_white[:] = 0.0
    circuit.noise_white[-1] = 1e-24
    circuit.noise_flicker[:] = 0.0
    freq = np.geomspace(*model.NOISE_BAND, 2000)
    transfer = [abs(np.linalg.inv(circuit.matrix(2 * math.pi * f))[-1, -1]) for f in freq]
    expected = math.sqrt(np.trapezoid(1e-24 * np.square(transfer), freq))
    found = model.output_noise(circuit, temperature=-273.15, points=2000)
    assert found == pytest.approx(expected, rel=1e-3)


def test_mim_terms_recover_area_and_growth():
    area, grow = 2.2e-15, 0.245

    def cap(side):
        return area * (side + grow) ** 2

    assert model.mim_terms(cap(10), cap(20)) == pytest.approx((area, grow), rel=1e-9)


# YIELD AND ERROR

def test_yield_counts_the_window_edges():
    cutoffs = np.array([9.49e6, 9.5e6, 10e6, 10.5e6, 10.51e6])
    assert model.yield_pct(cutoffs) == pytest.approx(60.0)
    with pytest.raises(ModelError):
        model.yield_pct([])
    with pytest.raises(ModelError):
        model.yield_pct([10e6, np.nan])


def test_error_is_a_magnitude_in_both_orders():
    assert model.error_pct(10.2, 10.0) == pytest.approx(2.0)
    assert model.error_pct(9.8, 10.0) == pytest.approx(2.0)
    assert model.error_pct(10.0, 10.2) == pytest.approx(100 * 0.2 / 10.2)
    with pytest.raises(ModelError):
        model.error_pct(10.0, 0.0)


def test_yield_without_mismatch_is_one_cutoff():
    table = {name: np.full(4, 1.0) for name in model.BLOCK_COLUMNS}
    table["vtune"] = np.array([0.6, 0.8, 1.0, 1.2])
    table["gm_us"] = table["gm_re_us"] = GM_UNIT * 1e6 * table["vtune"]
    table["gm_k08_us"] = table["gm_us"] * 0.8 * (1 + ladder.GM_SLOPE * (0.8 - 1))
    table["gm_k125_us"] = table["gm_us"] * 1.25 * (1 + ladder.GM_SLOPE * (1.25 - 1))
    for name in model.BLOCK_COLUMNS:
        if name.startswith(("g_", "c_", "gm_im", "h3_")) or "noise" in name:
            table[name] = np.zeros(4)
    table["c_mim10_ff"] = np.full(4, MIM_AREA * 1e15 * 100)
    table["c_mim20_ff"] = np.full(4, MIM_AREA * 1e15 * 400)
    blocks = model.Blocks(table)
    vco = ideal_vco(cap_a=C_UNIT * 0.9, cap_b=C_UNIT * 0.9)
    assert model.lock_vtune(blocks, vco) == pytest.approx(0.9, rel=1e-6)
    cutoffs = model.yield_samples(blocks, ideal_filter(), vco, {"sigma_gm": 0.0, "sigma_mim10": 0.0},
                                  samples=3)
    nominal = model.cutoff_tones(model.filter_circuit(blocks(0.9), ideal_filter()))
    assert cutoffs == pytest.approx(np.full(3, nominal), rel=1e-6)


# I/Q MATCHING

def no_draw(cells):
    return {name: 1.0 for name, *_ in cells.gm}, {node: 1.0 for node in model.NODES}


def test_identical_channels_match():
    cells = ideal_filter()
    gain, phase = model.iq_samples(ideal_unit(), cells, {"sigma_gm": 0.0, "sigma_mim10": 0.0}, samples=4)
    assert np.abs(gain).max() < 1e-9 and np.abs(phase).max() < 1e-9
    figures = model.iq_figures(gain, phase)
    assert all(abs(value) < 1e-9 for value in figures.values())


def test_input_gm_error_moves_the_passband_gain_one_for_one():
    cells = ideal_filter()
    stronger = no_draw(cells)
    stronger[0]["xin"] = 1.01
    gain, phase = model.iq_difference(ideal_unit(), cells, stronger, no_draw(cells), [1e3])
    assert gain[0] == pytest.approx(20 * math.log10(1.01), rel=1e-4)
    assert abs(phase[0]) < 1e-3
    gain, _ = model.iq_difference(ideal_unit(), cells, no_draw(cells), stronger, [1e3])
    assert gain[0] == pytest.approx(-20 * math.log10(1.01), rel=1e-4)


def test_capacitance_error_scales_the_frequency():
    # 2% more capacitance on every node of Q puts its response at f where I has it at f / 1.02
    cells = ideal_filter()
    larger = no_draw(cells)
    larger[1].update({node: 1.02 for node in model.NODES})
    freq = np.array([5e6, 8e6])
    gain, phase = model.iq_difference(ideal_unit(), cells, no_draw(cells), larger, freq, wire=np.zeros(6),
                                      source_impedance=(0.0, 0.0))
    response = model.response(ideal_circuit(), freq)
    shifted = model.response(ideal_circuit(), freq * 1.02)
    assert gain == pytest.approx(20 * np.log10(np.abs(response / shifted)), rel=1e-6)
    assert phase == pytest.approx(np.degrees(np.angle(response / shifted)), rel=1e-6)
    # the slower Q channel lags, so I leads it
    assert np.all(phase > 1.0)


def test_iq_figures_of_known_spreads():
    samples = 1000
    signs = np.where(np.arange(samples) % 2, 1.0, -1.0)
    gain = np.outer(signs, np.linspace(0.01, 0.08, model.IQ_FREQUENCIES.size))
    phase = -10 * gain
    figures = model.iq_figures(gain, phase)
    spread = math.sqrt(samples / (samples - 1))
    assert figures["iq_gain_3sigma_5m_db"] == pytest.approx(3 * 0.05 * spread, rel=1e-9)
    assert figures["iq_gain_3sigma_8m_db"] == pytest.approx(3 * 0.08 * spread, rel=1e-9)
    assert figures["iq_phase_3sigma_8m_deg"] == pytest.approx(3 * 0.8 * spread, rel=1e-9)
    assert figures["iq_gain_max_3sigma_db"] == pytest.approx(0.08, rel=1e-9)
    assert figures["iq_phase_max_3sigma_deg"] == pytest.approx(0.8, rel=1e-9)


def test_iq_spread_follows_the_unit_spread():
    cells = ideal_filter()
    small = model.iq_figures(*model.iq_samples(ideal_unit(), cells, {"sigma_gm": 0.005, "sigma_mim10": 0.0},
                                               samples=400))
    large = model.iq_figures(*model.iq_samples(ideal_unit(), cells, {"sigma_gm": 0.01, "sigma_mim10": 0.0},
                                               samples=400))
    assert large["iq_gain_3sigma_5m_db"] / small["iq_gain_3sigma_5m_db"] == pytest.approx(2.0, rel=0.02)
    assert large["iq_phase_3sigma_8m_deg"] / small["iq_phase_3sigma_8m_deg"] == pytest.approx(2.0, rel=0.02)


def test_garbled_iq_samples_fail():
    gain = np.zeros((4, model.IQ_FREQUENCIES.size))
    with pytest.raises(ModelError):
        model.iq_figures(gain, gain[:, :-1])
    with pytest.raises(ModelError):
        model.iq_figures(gain, np.full_like(gain, np.nan))
    with pytest.raises(ModelError):
        model.iq_figures(gain, gain, freq=model.IQ_FREQUENCIES + 1e3)
    with pytest.raises(ModelError):
        model.iq_figures(gain[:1], gain[:1])


# FILES

def test_cells_of_the_project_parse():
    assert model.channel_count((ROOT / "cells" / "core.spice").read_text()) == model.CHANNELS
    filter_cells, vco_cells = model.read_cells(ROOT)
    assert len(filter_cells.gm) == 13
    assert sorted(filter_cells.loads) == model.NODES
    assert filter_cells.millers == {node: 14.0 if node == "n6" else model.MILLER_SIDE for node in model.NODES}
    assert vco_cells.millers == {"a": model.MILLER_SIDE, "b": 12.0}
    assert all(len(sides) == 8 for sides in filter_cells.mims.values())
    assert {(source, target, sign) for _, source, target, sign, _ in vco_cells.gm} == {("b", "a", 1), ("a", "b", -1)}


def test_cells_that_do_not_parse_fail(tmp_path):
    good = "xg12 n1p n1n n2p n2n vbf vtg vbcn vss gm k=1.062\nxc21 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8\n"
    cells = model.parse_cells(good)
    assert cells.gm == [("xg12", "n1", "n2", 1, 1.062)] and cells.mims == {"n2": [11.8]}
    cells = model.parse_cells("xl6 outp outn outp outn vcm vbp vbpc vbpf vbn vdd vss load k=2 miller=14\n")
    assert cells.loads == {"n6": 2.0} and cells.millers == {"n6": 14.0}
    with pytest.raises(ModelError):
        model.parse_cells("xl6 outp outn outp outn vcm vbp vbpc vbpf vbn vdd vss load k=2 miller=wide\n")
    with pytest.raises(ModelError):
        model.parse_cells("xg12 n1p n1n n2p n2n vbf vtg vss gm k=1.062\n")
    with pytest.raises(ModelError):
        model.parse_cells("xc21 n2p n3n sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8\n")
    with pytest.raises(ModelError):
        model.parse_cells("xc21 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=11.8 l=12\n")
    with pytest.raises(ModelError):
        model.parse_cells("xg12 n1p n1n n2p n2n vbf vtg vbcn vss gm k=x\n")
    with pytest.raises(ModelError):
        model.read_cells(tmp_path)


def test_node_names_of_a_pair():
    assert model.node_name("n3p") == "n3"
    assert model.node_name("xleap.outn") == "n6"
    assert model.node_name("inp") == "in"
    with pytest.raises(ModelError):
        model.node_name("vcm")


def test_blocks_file_missing_or_garbled_fails():
    with pytest.raises(ModelError):
        model.read_blocks(CASES / "no_such_file.txt")
    with pytest.raises(ModelError):
        model.read_blocks(CASES / "model_blocks_garbled.txt")
    with pytest.raises(ModelError):
        model.read_blocks(CASES / "model_blocks_short.txt")


def test_mismatch_file():
    values = model.read_mismatch(CASES / "model_mismatch.txt")
    assert values == {"sigma_gm": 0.0125, "sigma_mim10": 0.0005, "instances": 40.0}
    with pytest.raises(ModelError):
        model.read_mismatch(CASES / "no_such_file.txt")
    with pytest.raises(ModelError):
        model.read_mismatch(CASES / "model_mismatch_garbled.txt")


# BENCH PARSING

def test_lock_point_of_a_quadratic():
    voltages = [0.97, 1.0, 1.03]
    frequencies = [10e6 + 20e6 * (v - 1.01) + 5e6 * (v - 1.01) ** 2 for v in voltages]
    assert model_bench.lock_point(voltages, frequencies, 0.03) == pytest.approx(1.01, abs=1e-9)
    far = [f + 2e6 for f in frequencies]
    assert model_bench.lock_point(voltages, far, 0.03) is None


def test_step_frequencies_from_a_sine(tmp_path):
    t = np.arange(0, 4.6e-6, 1e-9)
    freq = np.select([t < 2.6e-6, t < 3.6e-6], [9.5e6, 10e6], 10.5e6)
    phase = np.cumsum(freq) * 1e-9
    vco = np.select([t < 2.6e-6, t < 3.6e-6], [0.1, 0.09], 0.08) * np.sin(2 * np.pi * phase)
    (tmp_path / "search.txt").write_text("time vco\n" + "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, vco)))
    found = model_bench.stair_frequencies(tmp_path / "search.txt")
    assert [f for f, _ in found] == pytest.approx([9.5e6, 10e6, 10.5e6], rel=2e-4)
    assert [a for _, a in found] == pytest.approx([0.2, 0.18, 0.16], rel=1e-3)


def test_stopped_vco_fails_the_search(tmp_path):
    t = np.arange(0, 4.6e-6, 1e-9)
    (tmp_path / "search.txt").write_text("time vco\n" + "\n".join(f"{a:.9e} 0.001" for a in t))
    with pytest.raises(model_bench.BenchError):
        model_bench.stair_frequencies(tmp_path / "search.txt")


def test_tagged_lines():
    text = "noise\nrow 0.5 1 2\nother 1\nrow 0.65 3 4\n"
    assert model_bench.tagged(text, "row", 3) == {0.5: [1.0, 2.0], 0.65: [3.0, 4.0]}
    with pytest.raises(model_bench.BenchError):
        model_bench.tagged("row 0.5 1\n", "row", 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.tagged("row 0.5 1 x\n", "row", 3)


def test_mismatch_spread_of_instances():
    text = "".join(f"instance {index} {100 + (1 if index % 2 else -1)} 206\n"
                   for index in range(model_bench.MISMATCH_INSTANCES))
    found = model_bench.mismatch_figures(text)
    count = model_bench.MISMATCH_INSTANCES
    assert found["sigma_gm"] == pytest.approx(math.sqrt(count / (count - 1)) / 100, rel=1e-9)
    assert found["sigma_mim10"] == 0.0
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_figures(text.replace("instance 3 ", "instance3 "))
