import math

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name="vector", minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _scale(values, name="scale"):
    array = _vector(values, name, minimum=2)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(x, y, x_name="scale", y_name="signal"):
    x = _scale(x, x_name)
    y = _vector(y, y_name, minimum=2)
    if x.size != y.size:
        raise MeasureError(f"{x_name} and {y_name} differ in length")
    return x, y


def _spectrum(freq, gain_db):
    freq, gain_db = _waveform(freq, gain_db, "frequency", "gain")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    return freq, gain_db


# DATA FILES

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    if _is_number(names[0]):
        raise MeasureError(f"{path} has no header line (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name (complex vector?)")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, needs 2")

    data = np.empty((len(rows), len(names)))
    for index, fields in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} row {index + 2} has {len(fields)} fields, "
                f"header has {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} row {index + 2}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    table = {name: data[:, column] for column, name in enumerate(names)}
    _scale(table[names[0]], f"{path} column {names[0]}")
    return table


# CROSSINGS

def edges(t, x, level, direction="rise"):
    t, x = _waveform(t, x, "time", "signal")
    before, after = x[:-1] - level, x[1:] - level
    if direction == "rise":
        hits = (before < 0) & (after >= 0)
    elif direction == "fall":
        hits = (before > 0) & (after <= 0)
    elif direction == "both":
        hits = ((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0))
    else:
        raise MeasureError(f"unknown direction {direction!r}")
    index = np.nonzero(hits)[0]
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossing(x, y, level, direction="rise", which=1):
    found = edges(x, y, level, direction)
    if which == 0:
        raise MeasureError("which counts from 1, or -1 for the last")
    position = which - 1 if which > 0 else which
    if not -found.size <= position < found.size:
        raise MeasureError(
            f"no crossing {which} of {level} ({direction}), found {found.size}")
    return float(found[position])


# AC RESPONSE

def gain_at(freq, gain_db, at):
    freq, gain_db = _spectrum(freq, gain_db)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at} Hz lies outside {freq[0]}..{freq[-1]} Hz")
    return float(np.interp(math.log(at), np.log(freq), gain_db))


def attenuation_db(freq, gain_db, at, ref_freq):
    return gain_at(freq, gain_db, ref_freq) - gain_at(freq, gain_db, at)


def _log_crossing(freq, gain_db, target):
    # first point at or below target, interpolated in log frequency
    below = np.nonzero(gain_db <= target)[0]
    below = below[below > 0]
    if below.size == 0:
        return None
    upper = below[0]
    lower = upper - 1
    span = gain_db[lower] - gain_db[upper]
    fraction = (gain_db[lower] - target) / span if span > 0 else 1.0
    log_f = math.log(freq[lower]) + fraction * math.log(freq[upper] / freq[lower])
    return math.exp(log_f)


def _butterworth_crossing(freq, gain_db, drop_db):
    # Between two tones, log(10^(-g/10) - 1) is a straight line in log f for a Butterworth response of
    # any order, so sparse tones give its -3 dB point exactly. A tone above the passband falls back to
    # plain interpolation in dB.
    target = -drop_db
    below = np.nonzero(gain_db <= target)[0]
    below = below[below > 0]
    if below.size == 0:
        return None
    upper = below[0]
    lower = upper - 1
    if gain_db[lower] >= 0:
        return _log_crossing(freq[lower:upper + 1], gain_db[lower:upper + 1], target)
    excess = np.log(10 ** (-gain_db[[lower, upper]] / 10) - 1)
    wanted = math.log(10 ** (drop_db / 10) - 1)
    fraction = (wanted - excess[0]) / (excess[1] - excess[0]) if excess[1] > excess[0] else 1.0
    log_f = math.log(freq[lower]) + fraction * math.log(freq[upper] / freq[lower])
    return math.exp(log_f)


def cutoff_from_ac(freq, gain_db, ref_freq, drop_db=3.01):
    freq, gain_db = _spectrum(freq, gain_db)
    ref_gain = gain_at(freq, gain_db, ref_freq)
    above = freq > ref_freq
    freq = np.concatenate(([ref_freq], freq[above]))
    gain_db = np.concatenate(([ref_gain], gain_db[above]))
    found = _log_crossing(freq, gain_db, ref_gain - drop_db)
    if found is None:
        raise MeasureError(f"gain never drops {drop_db} dB above {ref_freq} Hz")
    return found


def iq_difference(freq, i_gain, q_gain, f_low, f_high):
    """Largest gain difference (dB) and phase difference (deg) between two channels' complex
    responses from f_low to f_high; with f_low equal to f_high, their difference at that frequency."""
    freq = _scale(freq, "frequency")
    i_gain = np.asarray(i_gain, dtype=complex)
    q_gain = np.asarray(q_gain, dtype=complex)
    for name, gain in (("I", i_gain), ("Q", q_gain)):
        if gain.shape != freq.shape:
            raise MeasureError(f"the {name} response and the frequencies differ in length")
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise MeasureError(f"the {name} response holds a zero or a value that is not finite")
    if not freq[0] <= f_low <= f_high <= freq[-1]:
        raise MeasureError(f"band {f_low}..{f_high} Hz lies outside {freq[0]}..{freq[-1]} Hz")

    ratio = i_gain / q_gain
    gain_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.angle(ratio))
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inside], [f_high]))
    gain_db = np.interp(band, freq, gain_db)
    phase_deg = np.interp(band, freq, phase_deg)
    return float(np.abs(gain_db).max()), float(np.abs(phase_deg).max())


def furthest(values, target):
    """The name and value that lie furthest from target; ties go to the first name in sorted order."""
    if not values:
        raise MeasureError("nothing to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}, not a finite number")
    name = min(sorted(values), key=lambda key: -abs(values[key] - target))
    return name, values[name]


def node_peaks_db(freq, node_db, input_db):
    freq = _vector(freq, "frequency")
    input_db = _vector(input_db, "input gain")
    if input_db.size != freq.size:
        raise MeasureError("input gain and frequency differ in length")
    if not node_db:
        raise MeasureError("no nodes given")
    peaks = {}
    for name, gain in node_db.items():
        gain = _vector(gain, f"node {name}")
        if gain.size != freq.size:
            raise MeasureError(f"node {name} and frequency differ in length")
        peaks[name] = float(np.max(gain - input_db))
    return peaks


def worst(values, sense):
    if not values:
        raise MeasureError("nothing to pick from")
    if sense not in ("max", "min"):
        raise MeasureError(f"unknown sense {sense!r}")
    for name, value in values.items():
        if not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}, not a finite number")
    sign = -1.0 if sense == "max" else 1.0
    # ties go to the first name in sorted order, so the pick never depends on dict order
    name = min(sorted(values), key=lambda key: sign * values[key])
    return name, values[name]


# TONES

def _coherent_grid(t, x, freqs, t_start, t_stop):
    t, x = _waveform(t, x, "time", "signal")
    freqs = _vector(freqs, "tone frequencies")
    if np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"window {t_start}..{t_stop} s lies outside {t[0]}..{t[-1]} s")

    duration = t_stop - t_start
    cycles = freqs * duration
    whole = np.round(cycles)
    if np.any(whole < 1) or np.any(np.abs(cycles - whole) > 1e-6 * cycles):
        raise MeasureError(
            f"window of {duration} s is not a whole number of periods "
            f"of every tone ({cycles})")

    # at least as fine as the raw data, and 32 points per period of the highest tone
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    count = int(max(2 * inside, 32 * whole.max()))
    grid = t_start + duration * np.arange(count) / count
    samples = np.interp(grid, t, x)
    return grid - t_start, samples - samples.mean(), whole / duration


def tone_amplitudes(t, x, freqs, t_start, t_stop):
    grid, samples, freqs = _coherent_grid(t, x, freqs, t_start, t_stop)
    amplitudes = [
        2.0 / grid.size * abs(np.dot(samples, np.exp(-2j * np.pi * f * grid)))
        for f in freqs]
    return np.array(amplitudes)


def hd3_dbc(t, x, f0, t_start, t_stop):
    first, third = tone_amplitudes(t, x, [f0, 3 * f0], t_start, t_stop)
    if first <= 0 or third <= 0:
        raise MeasureError("fundamental or third harmonic is exactly zero")
    return 20 * math.log10(third / first)


def fc_from_tones(freqs, amps, ref_index, drop_db=3.01):
    freqs = _vector(freqs, "tone frequencies", minimum=2)
    amps = _vector(amps, "tone amplitudes", minimum=2)
    if freqs.size != amps.size:
        raise MeasureError("tone frequencies and amplitudes differ in length")
    if not -freqs.size <= ref_index < freqs.size:
        raise MeasureError(f"reference tone {ref_index} does not exist")
    if np.any(freqs <= 0) or np.any(amps <= 0):
        raise MeasureError("tone frequencies and amplitudes must be positive")
    if np.unique(freqs).size != freqs.size:
        raise MeasureError("tone frequencies repeat")

    ref_freq = freqs[ref_index]
    gains = 20 * np.log10(amps / amps[ref_index])
    order = np.argsort(freqs)
    freqs, gains = freqs[order], gains[order]
    keep = freqs >= ref_freq
    found = _butterworth_crossing(freqs[keep], gains[keep], drop_db)
    if found is None:
        raise MeasureError(f"no tone above {ref_freq} Hz lies {drop_db} dB down")
    return found


# SETTLING

def final_value(t, y, window):
    t, y = _waveform(t, y, "time", "signal")
    start = t[-1] - window
    if not 0 < window <= t[-1] - t[0]:
        raise MeasureError(f"window of {window} s does not fit the data")
    inside = t > start
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside]))
    return float(np.trapezoid(values, times) / window)


def period_average(t, y, period):
    """Running mean of y over the period that ends at each time, for a waveform on any time grid."""
    t, y = _waveform(t, y, "time", "signal")
    if not 0 < period < t[-1] - t[0]:
        raise MeasureError(f"averaging period of {period} s does not fit the data")
    # integral of y from the start, by the trapezoidal rule, read back one period earlier
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    start = np.maximum(t - period, t[0])
    width = t - start
    mean = y.copy()
    full = width > 0
    mean[full] = (area[full] - np.interp(start[full], t, area)) / width[full]
    return mean


def lock_time(t, vtune, t_enable, tolerance=0.01, window=1e-6, period=None):
    """Time from enable until vtune stays within tolerance of its final value. With a period,
    vtune is first averaged over it, so that the pump's ripple at the reference frequency,
    which the locked loop keeps, is not taken for settling."""
    t, vtune = _waveform(t, vtune, "time", "vtune")
    if not t[0] <= t_enable < t[-1]:
        raise MeasureError(f"enable time {t_enable} s lies outside the data")
    if period is not None:
        vtune = period_average(t, vtune, period)
    final = final_value(t, vtune, window)
    if final == 0:
        raise MeasureError("final vtune is zero, the band has no width")
    low, high = final - tolerance * abs(final), final + tolerance * abs(final)

    tail = t >= t[-1] - window
    if np.any(vtune[tail] < low) or np.any(vtune[tail] > high):
        raise MeasureError("vtune is still moving in the final window")

    after = t > t_enable
    times = np.concatenate(([t_enable], t[after]))
    values = np.concatenate(([np.interp(t_enable, t, vtune)], vtune[after]))
    outside = np.nonzero((values < low) | (values > high))[0]
    if outside.size == 0:
        return 0.0

    # last sample outside the band, then its crossing back into it
    last = outside[-1]
    edge = high if values[last] > high else low
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_enable)


# OSCILLATOR START-UP

def envelope(t, x, period):
    t, x = _waveform(t, x, "time", "signal")
    if period <= 0:
        raise MeasureError("period must be positive")
    count = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasureError(f"data is shorter than one period of {period} s")
    slot = np.minimum(((t - t[0]) / period).astype(int), count - 1)
    used = (t - t[0]) <= count * period * (1 + 1e-12)
    high = np.full(count, -np.inf)
    low = np.full(count, np.inf)
    np.maximum.at(high, slot[used], x[used])
    np.minimum.at(low, slot[used], x[used])
    if np.any(np.isinf(high)):
        raise MeasureError(f"some windows of {period} s hold no sample")
    times = t[0] + (np.arange(count) + 0.5) * period
    return times, (high - low) / 2


def start_time(t, x, t_enable, period, fraction=0.5, window=1e-6):
    times, amplitude = envelope(t, x, period)
    if not times[0] - period / 2 <= t_enable < times[-1]:
        raise MeasureError(f"enable time {t_enable} s lies outside the data")

    tail = times >= times[-1] + period / 2 - window
    tail[-1] = True
    final = float(np.mean(amplitude[tail]))
    if final < 1e-3:
        raise MeasureError(f"final amplitude {final} V, no oscillation")

    target = fraction * final
    reached = np.nonzero((times >= t_enable) & (amplitude >= target))[0]
    if reached.size == 0:
        raise MeasureError(f"envelope never reaches {fraction} of {final} V")
    index = reached[0]
    if index == 0 or amplitude[index - 1] >= target:
        return max(0.0, float(times[index] - t_enable))
    share = (target - amplitude[index - 1]) / (amplitude[index] - amplitude[index - 1])
    found = times[index - 1] + share * period
    return max(0.0, float(found - t_enable))


# NOISE

def integrated_noise(freq, density, f_low, f_high):
    freq, density = _waveform(freq, density, "frequency", "noise density")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasureError(
            f"band {f_low}..{f_high} Hz lies outside {freq[0]}..{freq[-1]} Hz")
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.interp(band, freq, density)
    return float(math.sqrt(np.trapezoid(values ** 2, band)))


# PLL LOCK

def locked(t, ref, vco, t_from, level, max_spread=2e-9):
    t, ref = _waveform(t, ref, "time", "reference")
    t, vco = _waveform(t, vco, "time", "vco")
    ref_edges = edges(t, ref, level)
    vco_edges = edges(t, vco, level)
    ref_edges = ref_edges[ref_edges >= t_from]
    vco_edges = vco_edges[vco_edges >= t_from]
    if ref_edges.size < 5 or vco_edges.size < 5:
        return 0
    if abs(ref_edges.size - vco_edges.size) > 1:
        return 0

    following = np.searchsorted(vco_edges, ref_edges)
    paired = following < vco_edges.size
    delays = vco_edges[following[paired]] - ref_edges[paired]
    if delays.size < 4:
        return 0

    # Measure the spread on a circle of one reference period. A loop that locks
    # with the VCO edge right at the reference edge would otherwise flip between
    # zero and a whole period and read as unlocked.
    ref_period = float(np.median(np.diff(ref_edges)))
    phase = np.sort(np.mod(delays, ref_period))
    gaps = np.diff(np.concatenate((phase, [phase[0] + ref_period])))
    spread = ref_period - gaps.max()
    return 1 if spread <= max_spread else 0


# CLOCKS AND LOOPS

def clock_frequency(t, clk, level, t_start, t_stop):
    found = edges(t, clk, level)
    found = found[(found >= t_start) & (found <= t_stop)]
    if found.size < 3:
        raise MeasureError(f"{found.size} clock edges in {t_start}..{t_stop} s, need 3")
    return (found.size - 1) / (found[-1] - found[0])


def loop_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin of an open-loop gain whose low-frequency phase is near -180 deg."""
    freq = _scale(freq, "frequency")
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain must be finite and match the frequencies")
    magnitude = 20 * np.log10(np.abs(gain))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    k = below[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = math.exp(math.log(freq[k]) + share * math.log(freq[k + 1] / freq[k]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_unity = np.interp(math.log(unity), np.log(freq), phase)
    return unity, 180.0 + at_unity


# FLOPS

def _follows(changes, events, window, t):
    # An event in the same time step as the change counts as before it, since the
    # solver does not order what happens within one step.
    step_end = t[np.minimum(np.searchsorted(t, changes, side="left"), t.size - 1)]
    last = np.searchsorted(events, step_end, side="right") - 1
    return (last >= 0) & (changes - events[np.maximum(last, 0)] <= window)


def stray_changes(t, q, clock, level, window, clear=None):
    """Times at which the output of a rising-edge flop crosses level with no rising clock
    edge in the window before. A fall while the active-low clear is asserted, or within the
    window after it, is counted as a clear."""
    t, q = _waveform(t, q, "time", "output")
    _, clock = _waveform(t, clock, "time", "clock")
    if not window > 0:
        raise MeasureError("window must be positive")

    clocks = edges(t, clock, level, "rise")
    rises = edges(t, q, level, "rise")
    falls = edges(t, q, level, "fall")
    stray_rises = rises[~_follows(rises, clocks, window, t)]
    stray_falls = falls[~_follows(falls, clocks, window, t)]

    if clear is not None:
        _, clear = _waveform(t, clear, "time", "clear")
        # asserted at any sample from just before the window to the end of the fall's step
        first = np.maximum(np.searchsorted(t, stray_falls - window, side="right") - 1, 0)
        last = np.searchsorted(t, stray_falls, side="left") + 1
        asserted = np.array([np.any(clear[a:b] < level) for a, b in zip(first, last)], dtype=bool)
        stray_falls = stray_falls[~asserted]
    return np.sort(np.concatenate((stray_rises, stray_falls)))
