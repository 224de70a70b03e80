import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from estal import measure
from estal.measure import (
    MeasureError, attenuation_db, crossing, cutoff_from_ac, edges, envelope,
    fc_from_tones, final_value, period_average, gain_at, hd3_dbc, integrated_noise, lock_time,
    furthest, iq_difference, locked, node_peaks_db, read_table, start_time, tone_amplitudes, worst)

CASES = Path(__file__).parent / "cases"
LADDER_G = (0.5176, 1.4142, 1.9319, 1.9319, 1.4142, 0.5176)
LADDER_TONES = np.array([1e6, 8e6, 9e6, 9.5e6, 10e6, 10.5e6, 11e6])


# REFERENCE RESPONSES

def butterworth_db(freq):
    b, a = signal.butter(6, 2 * np.pi * 10e6, analog=True)
    _, response = signal.freqs(b, a, worN=2 * np.pi * np.asarray(freq))
    return 20 * np.log10(np.abs(response))


def ladder_response(freq, a0=15.0, f0=10e6):
    # Doubly terminated ladder with 1 Ohm ends. Shunt C and series L carry the
    # loss 1/a0 of an integrator with finite DC gain.
    loss = 1.0 / a0
    result = []
    for f in np.atleast_1d(freq):
        s = 1j * f / f0
        shunt = [0, 0, 0, 0]
        for node, g in zip((0, 1, 2), LADDER_G[0::2]):
            shunt[node] = s * g + loss
        shunt[0] += 1.0
        shunt[3] = 1.0
        matrix = np.diag(np.array(shunt, dtype=complex))
        for node, g in zip((0, 1, 2), LADDER_G[1::2]):
            series = 1.0 / (s * g + loss)
            matrix[node, node] += series
            matrix[node + 1, node + 1] += series
            matrix[node, node + 1] -= series
            matrix[node + 1, node] -= series
        source = np.array([1.0, 0, 0, 0], dtype=complex)
        result.append(2 * np.linalg.solve(matrix, source)[3])
    return np.array(result)


def ladder_db(freq):
    return 20 * np.log10(np.abs(ladder_response(freq)))


@pytest.fixture(scope="module")
def ladder_cutoff():
    ref = ladder_db(1e6)[0]
    return optimize.brentq(lambda f: ladder_db(f)[0] - ref + 3.01, 2e6, 20e6,
                           xtol=1.0)


def clock(t, freq, delay=0.0, wobble=0.0, wobble_freq=0.37e6):
    phase = 2 * np.pi * freq * (t - delay - wobble * np.sin(2 * np.pi * wobble_freq * t))
    return 0.9 + 0.9 * np.clip(8 * np.sin(phase), -1, 1)


# READ_TABLE

def test_read_table_good():
    table = read_table(CASES / "good.txt")
    assert list(table) == ["time", "v(out)", "v(in)"]
    assert table["time"] == pytest.approx([0, 1e-9, 2.5e-9, 4e-9])
    assert table["v(out)"] == pytest.approx([0.9, 0.91, 0.93, 0.96])
    assert table["v(in)"][-1] == 1.0


@pytest.mark.parametrize("name", [
    "missing.txt", "empty.txt", "garbled.txt", "short_row.txt", "nan.txt",
    "header_mismatch.txt", "time_backwards.txt", "repeated_name.txt",
    "one_row.txt", "no_header.txt"])
def test_read_table_bad(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_missing_case_is_really_missing():
    assert not (CASES / "missing.txt").exists()


# CROSSINGS

def test_crossing_and_edges():
    t = np.linspace(0, 1.1e-6, 2201)
    x = np.sin(2 * np.pi * 3e6 * t)
    assert crossing(t, x, 0.0, "rise", 1) == pytest.approx(1 / 3e6, rel=1e-4)
    assert crossing(t, x, 0.0, "fall", 1) == pytest.approx(0.5 / 3e6, rel=1e-4)
    assert crossing(t, x, 0.0, "rise", -1) == pytest.approx(3 / 3e6, rel=1e-4)
    assert crossing(t, x, 0.5, "rise", 2) == pytest.approx((1 + 1 / 12) / 3e6, rel=1e-4)
    assert edges(t, x, 0.0, "rise") == pytest.approx(np.arange(1, 4) / 3e6, rel=1e-4)
    with pytest.raises(MeasureError):
        crossing(t, x, 0.0, "rise", 4)
    with pytest.raises(MeasureError):
        crossing(t, x, 2.0)


# AC RESPONSE

def test_butterworth_cutoff_and_attenuation():
    # offset grid, so neither 10 MHz nor 20 MHz is a grid point
    freq = np.logspace(4, 8, 4 * 50 + 1) * 1.013
    gain = butterworth_db(freq)
    assert cutoff_from_ac(freq, gain, 1e5) == pytest.approx(10e6, rel=2e-3)
    assert attenuation_db(freq, gain, 20e6, 1e5) == pytest.approx(36.1, abs=0.2)
    assert gain_at(freq, gain, 20e6) == pytest.approx(-36.12, abs=0.2)


def test_ac_cutoff_follows_reference_gain():
    freq = np.logspace(4, 8, 4 * 50 + 1) * 1.013
    gain = butterworth_db(freq) + 12.0
    assert cutoff_from_ac(freq, gain, 1e5) == pytest.approx(10e6, rel=2e-3)
    assert cutoff_from_ac(freq, gain, 1e5, drop_db=36.12) == pytest.approx(20e6, rel=2e-3)


def test_gain_at_interpolates_in_log_frequency():
    assert gain_at([1e6, 100e6], [0.0, -40.0], 10e6) == pytest.approx(-20.0, abs=1e-9)


def test_ac_out_of_range_raises():
    freq = np.logspace(4, 7, 31)
    gain = butterworth_db(freq)
    with pytest.raises(MeasureError):
        gain_at(freq, gain, 20e6)
    with pytest.raises(MeasureError):
        cutoff_from_ac(freq[:20], gain[:20], 1e5)
    with pytest.raises(MeasureError):
        cutoff_from_ac(freq, np.where(freq > 1e6, np.nan, gain), 1e5)
    with pytest.raises(MeasureError):
        cutoff_from_ac(freq, gain[:-1], 1e5)


def test_lossy_ladder_cutoff_from_ac(ladder_cutoff):
    # 50 points a decade, as an ngspice ac dec 50 sweep
    freq = np.logspace(5, 8, 3 * 50 + 1)
    found = cutoff_from_ac(freq, ladder_db(freq), 1e6)
    assert found == pytest.approx(ladder_cutoff, rel=5e-3)


def test_lossy_ladder_cutoff_from_tones(ladder_cutoff):
    response = ladder_response(LADDER_TONES)
    t = np.linspace(0, 4e-6, 16001)
    x = 0.9 + sum(abs(h) * np.cos(2 * np.pi * f * t + np.angle(h))
                  for f, h in zip(LADDER_TONES, response))
    amps = tone_amplitudes(t, x, LADDER_TONES, 2e-6, 4e-6)
    assert amps == pytest.approx(np.abs(response), rel=1e-3)
    assert fc_from_tones(LADDER_TONES, amps, 0) == pytest.approx(ladder_cutoff, rel=5e-3)

    # a two-tone ratio fitted to an ideal Butterworth shape is biased here
    droop = 20 * np.log10(amps[1] / amps[0])
    two_tone = 8e6 * (10 ** (-droop / 10) - 1) ** (-1 / 12)
    assert abs(two_tone / ladder_cutoff - 1) > 0.03


@pytest.mark.parametrize("cutoff", [9.3e6, 10.7e6])
def test_fc_from_tones_sparse_grid_butterworth(cutoff):
    # tones 1.5 MHz apart around the cutoff still give a sixth-order Butterworth's -3 dB point
    tones = np.array([1e6, 8.5e6, 9.5e6, 11e6, 12e6])
    amps = 1 / np.sqrt(1 + (tones / cutoff) ** 12)
    assert fc_from_tones(tones, amps, 0) == pytest.approx(cutoff, rel=1e-4)
    assert fc_from_tones(tones, 2 * amps, 0) == pytest.approx(cutoff, rel=1e-4)


def test_fc_from_tones_sparse_grid_lossy_ladder(ladder_cutoff):
    tones = np.array([1e6, 8.5e6, 9.5e6, 11e6, 12e6])
    amps = np.abs(ladder_response(tones))
    assert fc_from_tones(tones, amps, 0) == pytest.approx(ladder_cutoff, rel=1e-2)


def test_fc_from_tones_order_does_not_matter(ladder_cutoff):
    amps = np.abs(ladder_response(LADDER_TONES))
    forward = fc_from_tones(LADDER_TONES, amps, 0)
    backward = fc_from_tones(LADDER_TONES[::-1], amps[::-1], len(amps) - 1)
    assert forward == pytest.approx(backward, rel=1e-12)
    shuffled = [3, 0, 6, 1, 5, 2, 4]
    assert fc_from_tones(LADDER_TONES[shuffled], amps[shuffled], 1) == pytest.approx(forward, rel=1e-12)


def test_fc_from_tones_needs_tones_on_both_sides():
    amps = np.abs(ladder_response(LADDER_TONES))
    with pytest.raises(MeasureError):
        fc_from_tones(LADDER_TONES[:4], amps[:4], 0)
    with pytest.raises(MeasureError):
        fc_from_tones(LADDER_TONES, amps, len(amps) - 1)
    with pytest.raises(MeasureError):
        fc_from_tones(LADDER_TONES, amps[:-1], 0)


def test_node_peaks_and_worst():
    freq = np.logspace(5, 8, 31)
    input_db = -0.05 * np.log10(freq)
    bump = np.exp(-np.log(freq / 8e6) ** 2)
    nodes = {"v1": input_db + 2.0 * bump, "v3": input_db + 5.5 * bump,
             "v5": input_db - 1.0}
    peaks = node_peaks_db(freq, nodes, input_db)
    assert peaks["v1"] == pytest.approx(2.0 * bump.max(), abs=1e-9)
    assert peaks["v3"] == pytest.approx(5.5 * bump.max(), abs=1e-9)
    assert peaks["v5"] == pytest.approx(-1.0, abs=1e-9)

    reversed_peaks = dict(reversed(list(peaks.items())))
    for values in (peaks, reversed_peaks):
        assert worst(values, "max") == ("v3", peaks["v3"])
        assert worst(values, "min") == ("v5", peaks["v5"])

    corners = {"tt": 9.9e6, "ss_cold": 9.4e6, "ff_cold": 10.6e6}
    for values in (corners, dict(reversed(list(corners.items())))):
        assert worst(values, "min") == ("ss_cold", 9.4e6)
        assert worst(values, "max") == ("ff_cold", 10.6e6)
    with pytest.raises(MeasureError):
        worst({}, "max")
    with pytest.raises(MeasureError):
        worst({"tt": float("nan")}, "max")
    with pytest.raises(MeasureError):
        worst({"tt": "fast"}, "max")


# TONES

# I/Q DIFFERENCES

def iq_pair(freq, gain_db=0.3, delay=0.5e-9):
    """Two channels, Q a Butterworth response and I the same with gain_db more and a delay."""
    b, a = signal.butter(6, 2 * np.pi * 10e6, analog=True)
    _, q = signal.freqs(b, a, worN=2 * np.pi * freq)
    i = q * 10 ** (gain_db / 20) * np.exp(-2j * np.pi * freq * delay)
    return i, q


def test_iq_difference_known_gain_and_delay():
    freq = np.logspace(5, 8, 301)
    i, q = iq_pair(freq)
    gain, phase = iq_difference(freq, i, q, 1e6, 8e6)
    assert gain == pytest.approx(0.3, abs=1e-9)
    # a delay's phase grows with frequency, so the band's top edge sets it
    assert phase == pytest.approx(360 * 8e6 * 0.5e-9, rel=1e-3)
    gain, phase = iq_difference(freq, i, q, 5e6, 5e6)
    assert phase == pytest.approx(360 * 5e6 * 0.5e-9, rel=1e-3)
    # the same magnitudes with the channels swapped
    assert iq_difference(freq, q, i, 1e6, 8e6) == pytest.approx(iq_difference(freq, i, q, 1e6, 8e6))


def test_iq_difference_stays_in_its_band():
    freq = np.logspace(5, 8, 301)
    i, q = iq_pair(freq, gain_db=0.0, delay=0.0)
    i = np.where(freq > 9e6, 2 * i, i)
    assert iq_difference(freq, i, q, 1e6, 8e6) == pytest.approx((0.0, 0.0), abs=1e-9)
    assert iq_difference(freq, i, q, 1e6, 20e6)[0] == pytest.approx(6.0206, abs=1e-3)


def test_iq_difference_rejects_bad_data():
    freq = np.logspace(5, 8, 301)
    i, q = iq_pair(freq)
    with pytest.raises(MeasureError, match="differ in length"):
        iq_difference(freq, i[:-1], q, 1e6, 8e6)
    with pytest.raises(MeasureError, match="zero"):
        iq_difference(freq, i, np.where(freq > 2e6, 0, q), 1e6, 8e6)
    with pytest.raises(MeasureError, match="not finite"):
        iq_difference(freq, np.where(freq > 2e6, np.nan, i), q, 1e6, 8e6)
    with pytest.raises(MeasureError, match="outside"):
        iq_difference(freq, i, q, 1e6, 200e6)


def test_furthest_picks_either_side():
    assert furthest({"i": 9.6, "q": 10.3}, 10) == ("i", 9.6)
    assert furthest({"i": 10.3, "q": 9.6}, 10) == ("q", 9.6)
    assert furthest({"i": 10.5, "q": 9.8}, 10) == ("i", 10.5)
    with pytest.raises(MeasureError):
        furthest({}, 10)
    with pytest.raises(MeasureError, match="finite"):
        furthest({"i": float("nan"), "q": 10.0}, 10)


def test_tone_amplitudes_coherent():
    t = np.linspace(0, 5e-6, 10001)
    tones = {1e6: 0.3, 3e6: 0.05, 7e6: 0.01, 9.5e6: 0.002}
    x = 0.7 + sum(a * np.sin(2 * np.pi * f * t + f / 1e7) for f, a in tones.items())
    amps = tone_amplitudes(t, x, list(tones), 1e-6, 5e-6)
    assert amps == pytest.approx(list(tones.values()), rel=1e-3)
    with pytest.raises(MeasureError):
        tone_amplitudes(t, x, list(tones), 1e-6, 4.95e-6)
    with pytest.raises(MeasureError):
        tone_amplitudes(t, x, [1.1e6], 1e-6, 5e-6)
    with pytest.raises(MeasureError):
        tone_amplitudes(t, x, [1e6], 1e-6, 6e-6)


def test_hd3_uniform_grid():
    t = np.linspace(0, 6e-6, 6001)
    x = (0.9 + 0.4 * np.sin(2 * np.pi * 1e6 * t)
         + 0.004 * np.sin(2 * np.pi * 2e6 * t)
         + 0.004 * np.sin(2 * np.pi * 3e6 * t + 1.0))
    assert hd3_dbc(t, x, 1e6, 1e-6, 6e-6) == pytest.approx(-40.0, abs=0.1)


def test_hd3_non_uniform_grid():
    generator = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 6e-6], generator.uniform(0, 6e-6, 30000))))
    x = 0.4 * np.sin(2 * np.pi * 1e6 * t) - 0.4e-3 * np.sin(2 * np.pi * 3e6 * t)
    assert hd3_dbc(t, x, 1e6, 1e-6, 6e-6) == pytest.approx(-60.0, abs=0.1)
    with pytest.raises(MeasureError):
        hd3_dbc(t, x, 1e6, 1e-6, 5.5e-6 + 0.1e-6 / 3)


# SETTLING

def settle(t, t_enable, tau, step):
    return np.where(t < t_enable, 1 + step, 1 + step * np.exp(-(t - t_enable) / tau))


def test_lock_time_from_above_and_below():
    t = np.arange(0, 20e-6, 5e-9)
    expected = 1e-6 * math.log(0.5 / 0.01)
    assert lock_time(t, settle(t, 2e-6, 1e-6, 0.5), 2e-6) == pytest.approx(expected, rel=0.01)
    assert lock_time(t, settle(t, 2e-6, 1e-6, -0.5), 2e-6) == pytest.approx(expected, rel=0.01)


def test_lock_time_edge_cases():
    t = np.arange(0, 20e-6, 5e-9)
    assert lock_time(t, 1 + 0.001 * np.sin(2 * np.pi * 1e6 * t), 2e-6) == 0.0
    with pytest.raises(MeasureError):
        lock_time(t, 0.1 + 0.1 * t / 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        lock_time(t, settle(t, 2e-6, 1e-6, 0.5), 25e-6)
    with pytest.raises(MeasureError):
        lock_time(t[:-1], settle(t, 2e-6, 1e-6, 0.5), 2e-6)


def ripple(t, period, depth):
    """Pump ripple: a dip of depth for the first tenth of each period."""
    return np.where(np.mod(t, period) < 0.1 * period, -depth, 0.0)


def test_lock_time_averages_the_reference_ripple():
    t = np.arange(0, 20e-6, 2.5e-9)
    clean = settle(t, 2e-6, 1e-6, 0.5)
    expected = 1e-6 * math.log(0.5 / 0.01)
    # dips of 3%, three times the band, average to 0.3% over each 100 ns period
    rippled = clean + ripple(t, 100e-9, 0.03)
    with pytest.raises(MeasureError, match="still moving"):
        lock_time(t, rippled, 2e-6)
    # the 0.3% offset of the mean shifts the band's crossing a little, not by a factor
    found = lock_time(t, rippled + 0.003, 2e-6, period=100e-9)
    assert found == pytest.approx(expected, rel=0.03)
    # a settle twice as slow reads twice as long
    slow = settle(t, 2e-6, 2e-6, 0.5) + ripple(t, 100e-9, 0.03) + 0.003
    assert lock_time(t, slow, 2e-6, period=100e-9) == pytest.approx(2 * expected, rel=0.03)


def test_period_average_known_mean():
    generator = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 2e-6], generator.uniform(0, 2e-6, 20000))))
    y = ripple(t, 100e-9, 1.0)
    mean = period_average(t, y, 100e-9)
    assert mean[t > 0.5e-6] == pytest.approx(-0.1, abs=0.02)
    ramp = period_average(t, t, 100e-9)
    assert ramp[t > 0.2e-6] == pytest.approx(t[t > 0.2e-6] - 50e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        period_average(t, y, 3e-6)
    with pytest.raises(MeasureError):
        period_average(t, y[:-1], 100e-9)


def test_final_value():
    t = np.concatenate((np.linspace(0, 9e-6, 10), np.linspace(9.1e-6, 10e-6, 200)))
    y = np.where(t < 9e-6, 5.0, 1.0 + 0.2 * (t - 9e-6) / 1e-6)
    assert final_value(t, y, 1e-6) == pytest.approx(1.1, rel=1e-3)


# OSCILLATOR START-UP

def growing(t, t_enable, tau, amplitude=0.4, freq=10e6):
    shape = np.where(t < t_enable, 0.0, 1 - np.exp(-(t - t_enable) / tau))
    return amplitude * shape * np.sin(2 * np.pi * freq * t)


def test_envelope_tracks_amplitude():
    t = np.arange(0, 3e-6, 0.5e-9)
    x = 0.25 * np.sin(2 * np.pi * 10e6 * t) + 0.1
    times, amplitude = envelope(t, x, 100e-9)
    assert len(times) == 29
    assert amplitude == pytest.approx(np.full(29, 0.25), rel=1e-3)


def test_start_time_growing_sine():
    t = np.arange(0, 10e-6, 0.5e-9)
    found = start_time(t, growing(t, 1e-6, 1e-6), 1e-6, 100e-9)
    assert found == pytest.approx(1e-6 * math.log(2), rel=0.02)
    found = start_time(t, growing(t, 1e-6, 1e-6), 1e-6, 100e-9, fraction=0.9)
    assert found == pytest.approx(1e-6 * math.log(10), rel=0.02)


def test_start_time_dead_oscillator():
    t = np.arange(0, 10e-6, 0.5e-9)
    with pytest.raises(MeasureError):
        start_time(t, np.zeros_like(t), 1e-6, 100e-9)
    with pytest.raises(MeasureError):
        start_time(t, 1e-4 * np.sin(2 * np.pi * 10e6 * t), 1e-6, 100e-9)


# NOISE

def test_integrated_noise_flat():
    freq = np.logspace(3, 8, 51)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(9.9e6)
    assert integrated_noise(freq, density, 1e5, 10e6) == pytest.approx(expected, rel=1e-3)
    assert integrated_noise(freq, density, 1.3e5, 7.7e6) == pytest.approx(
        10e-9 * math.sqrt(7.7e6 - 1.3e5), rel=1e-3)
    with pytest.raises(MeasureError):
        integrated_noise(freq, density, 1e2, 10e6)
    with pytest.raises(MeasureError):
        integrated_noise(freq, density, 1e5, 1e9)


def test_integrated_noise_sloped():
    freq = np.linspace(0, 20e6, 2001)
    density = 1e-9 * freq / 1e6
    expected = 1e-9 / 1e6 * math.sqrt((10e6 ** 3 - 1e6 ** 3) / 3)
    assert integrated_noise(freq, density, 1e6, 10e6) == pytest.approx(expected, rel=1e-3)


# PLL LOCK

@pytest.fixture(scope="module")
def clock_time():
    return np.arange(0, 6e-6, 0.1e-9)


def test_locked_with_offset(clock_time):
    ref = clock(clock_time, 10e6)
    assert locked(clock_time, ref, clock(clock_time, 10e6, 13e-9), 1e-6, 0.9) == 1


def test_locked_with_edges_aligned(clock_time):
    ref = clock(clock_time, 10e6)
    vco = clock(clock_time, 10e6, 0.0, wobble=0.3e-9)
    assert locked(clock_time, ref, vco, 1e-6, 0.9) == 1


def test_not_locked(clock_time):
    ref = clock(clock_time, 10e6)
    assert locked(clock_time, ref, clock(clock_time, 10.5e6), 1e-6, 0.9) == 0
    assert locked(clock_time, ref, clock(clock_time, 20e6, 13e-9), 1e-6, 0.9) == 0
    assert locked(clock_time, ref, clock(clock_time, 10.02e6, 13e-9), 1e-6, 0.9) == 0
    assert locked(clock_time, ref, clock(clock_time, 10e6, 13e-9, wobble=3e-9), 1e-6, 0.9) == 0
    assert locked(clock_time, ref, np.full_like(clock_time, 1.8), 1e-6, 0.9) == 0
    assert locked(clock_time, ref, np.zeros_like(clock_time), 1e-6, 0.9) == 0
    assert locked(clock_time, ref, clock(clock_time, 10e6, 13e-9), 5.8e-6, 0.9) == 0


def test_locked_rejects_bad_data(clock_time):
    ref = clock(clock_time, 10e6)
    vco = clock(clock_time, 10e6, 13e-9)
    vco[100] = np.nan
    with pytest.raises(MeasureError):
        locked(clock_time, ref, vco, 1e-6, 0.9)


# CLOCKS AND LOOPS

def test_clock_frequency_counts_edges_in_window():
    t = np.linspace(0, 4e-6, 40001)
    clk = np.where(np.sin(2 * np.pi * 10.3e6 * t) > 0, 1.8, 0.0)
    assert measure.clock_frequency(t, clk, 0.9, 1e-6, 4e-6) == pytest.approx(10.3e6, rel=2e-3)


def test_clock_frequency_without_edges_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.clock_frequency(t, np.zeros_like(t), 0.9, 0, 1e-6)


def test_loop_margin_of_type_two_loop():
    # K (1 + s/wz) / s^2 crossing unity at sqrt(3) wz has a margin of atan(sqrt(3)) = 60 deg
    wz = 2 * np.pi * 100e3
    wu = wz * np.sqrt(3)
    freq = np.logspace(3, 8, 2001)
    s = 2j * np.pi * freq
    gain_k = wu ** 2 / abs(1 + 1j * wu / wz)
    loop = gain_k * (1 + s / wz) / s ** 2
    unity, margin = measure.loop_margin(freq, loop)
    assert unity == pytest.approx(wu / (2 * np.pi), rel=2e-3)
    assert margin == pytest.approx(60.0, abs=0.2)


def test_loop_margin_sign_of_extra_lag():
    wz = 2 * np.pi * 100e3
    freq = np.logspace(3, 8, 2001)
    s = 2j * np.pi * freq
    wu = wz * np.sqrt(3)
    loop = wu ** 2 / abs(1 + 1j * wu / wz) * (1 + s / wz) / s ** 2
    _, margin = measure.loop_margin(freq, loop)
    _, delayed = measure.loop_margin(freq, loop * np.exp(-s * 50e-9))
    assert delayed == pytest.approx(margin - np.degrees(wu * 50e-9), abs=0.3)


def test_loop_margin_without_crossing_fails():
    freq = np.logspace(3, 6, 10)
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(freq, 0.1 * np.ones(10) + 0j)


# FLOPS

def toggles(t, times, high=1.8, ramp=0.2e-9):
    wave = np.zeros_like(t)
    sign = 1.0
    for when in sorted(times):
        wave += sign * high * np.clip((t - when) / ramp + 0.5, 0, 1)
        sign = -sign
    return wave


@pytest.fixture()
def flop_clock():
    t = np.arange(0, 1e-6, 0.05e-9)
    rises = 20e-9 + 100e-9 * np.arange(10)
    falls = rises + 50e-9
    return t, rises, falls, toggles(t, np.concatenate((rises, falls)))


def test_stray_changes_divider(flop_clock):
    t, rises, _, clk = flop_clock
    q = toggles(t, rises + 0.4e-9)
    assert measure.stray_changes(t, q, clk, 0.9, 3e-9).size == 0

    glitch = toggles(t, [*(rises + 0.4e-9), 345e-9, 352e-9])
    found = measure.stray_changes(t, glitch, clk, 0.9, 3e-9)
    assert found == pytest.approx([345e-9, 352e-9], abs=1e-12)


def test_stray_changes_window(flop_clock):
    t, rises, _, clk = flop_clock
    q = toggles(t, rises + 4e-9)
    assert measure.stray_changes(t, q, clk, 0.9, 3e-9).size == rises.size
    assert measure.stray_changes(t, q, clk, 0.9, 5e-9).size == 0


def test_stray_changes_both_edges(flop_clock):
    t, rises, falls, clk = flop_clock
    q = toggles(t, np.concatenate((rises, falls)) + 0.4e-9)
    found = measure.stray_changes(t, q, clk, 0.9, 3e-9)
    assert found == pytest.approx(falls + 0.4e-9, abs=1e-12)


def test_stray_changes_falling_edge_flop(flop_clock):
    t, _, falls, clk = flop_clock
    q = toggles(t, falls + 0.4e-9)
    assert measure.stray_changes(t, q, clk, 0.9, 3e-9).size == falls.size


def test_stray_changes_clear(flop_clock):
    t, rises, _, clk = flop_clock
    q = toggles(t, [rises[2] + 0.4e-9, 500e-9])
    clear = 1.8 - toggles(t, [499.8e-9, 510e-9])
    assert measure.stray_changes(t, q, clk, 0.9, 3e-9, clear).size == 0
    assert measure.stray_changes(t, q, clk, 0.9, 3e-9) == pytest.approx([500e-9], abs=1e-12)

    # a set while clear is held is never a clear
    late = toggles(t, [505e-9, 506e-9])
    assert measure.stray_changes(t, late, clk, 0.9, 3e-9, clear) == pytest.approx([505e-9])


def test_stray_changes_rejects_bad_data(flop_clock):
    t, rises, _, clk = flop_clock
    q = toggles(t, rises + 0.4e-9)
    broken = q.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.stray_changes(t, broken, clk, 0.9, 3e-9)
    with pytest.raises(MeasureError):
        measure.stray_changes(t, q, clk[:-1], 0.9, 3e-9)
    with pytest.raises(MeasureError):
        measure.stray_changes(t, q, clk, 0.9, 3e-9, clear=q[:10])
    with pytest.raises(MeasureError):
        measure.stray_changes(t[::-1], q, clk, 0.9, 3e-9)
    with pytest.raises(MeasureError):
        measure.stray_changes(t, q, clk, 0.9, 0.0)
    with pytest.raises(MeasureError):
        measure.stray_changes([], [], [], 0.9, 3e-9)
    with pytest.raises(MeasureError):
        measure.stray_changes(t, ["high"] * t.size, clk, 0.9, 3e-9)
