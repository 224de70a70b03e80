import sys
import time
from pathlib import Path

import numpy as np

from estal import measure, model
from estal.runs import ROOT, BenchError, prepare, run, write_deck

DECKS = ROOT / "bench" / "model"
VTUNE_GRID = [0.5, 0.65, 0.8, 0.95, 1.1, 1.25, 1.4]
SWEEP_POINTS = 41  # vd from -0.2 to 0.2 V in cubic.sp
SEARCH_STEP = 0.03
SEARCH_WINDOWS = [(2.0e-6, 2.6e-6), (3.0e-6, 3.6e-6), (4.0e-6, 4.6e-6)]
SEARCH_PASSES = 2
MISMATCH_INSTANCES = 40
MISMATCH_SEED = 1
YIELD_SAMPLES = 1000
YIELD_SEED = 1
IQ_SEED = 2


def tagged(text, tag, width):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise BenchError(f"line with {len(fields) - 1} fields, {width} expected: {line}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError as error:
            raise BenchError(f"unreadable line: {line}") from error
        rows[round(values[0], 6)] = values[1:]
    return rows


# BLOCK PARAMETERS

def block_table(text, cubic_path):
    groups = {"bias": 3, "low": 6, "high": 11, "gm_noise": 4, "load_noise": 4}
    rows = {tag: tagged(text, tag, width) for tag, width in groups.items()}
    for tag, found in rows.items():
        if sorted(found) != sorted(round(v, 6) for v in VTUNE_GRID):
            raise BenchError(f"block runs gave '{tag}' at {sorted(found)}, not at every point of {VTUNE_GRID}")

    try:
        sweep = np.loadtxt(cubic_path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {cubic_path}: {error}") from error
    if sweep.ndim != 2 or sweep.shape != (SWEEP_POINTS * len(VTUNE_GRID), 2):
        raise BenchError(f"{cubic_path} has shape {sweep.shape}, not {SWEEP_POINTS * len(VTUNE_GRID)} x 2")

    table = []
    for index, vtune in enumerate(VTUNE_GRID):
        key = round(vtune, 6)
        part = sweep[index * SWEEP_POINTS:(index + 1) * SWEEP_POINTS]
        gm_low, g_node, g_gm_out, gm_k08, gm_k125 = rows["low"][key]
        (gm_re, gm_im, c_node, c_gm_out, c_gm_in, c_regulator, c_slicer, c_sense,
         c_mim10, c_mim20) = rows["high"][key]
        first, third = model.harmonics(part[:, 0], part[:, 1])
        table.append([vtune, gm_low, gm_k08, gm_k125, gm_re, gm_im, g_node, g_gm_out, c_node, c_gm_out, c_gm_in,
                      c_regulator, c_slicer, c_sense, c_mim10, c_mim20] + list(first) + list(third * 1e6)
                     + rows["gm_noise"][key] + rows["load_noise"][key])
    return table


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


# MISMATCH

def mismatch_header(header, folder):
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise BenchError(f"{header} does not set MC_MM_SWITCH=0, so the mismatch switch cannot be found")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    lines = [line for line in text.splitlines() if not line.lower().startswith(".option seed")]
    text = "\n".join(lines + [f".option seed={MISMATCH_SEED}"]) + "\n"
    path = Path(folder) / "mismatch_header.spice"
    path.write_text(text)
    return path


def mismatch_lines(count):
    instances, readout = [], []
    for index in range(count):
        instances += [f"xg{index} ip in o{index}p o{index}n vbf vtg vbcn 0 gm k=1",
                      f"vo{index}p o{index}p hold dc 0",
                      f"vo{index}n o{index}n hold dc 0",
                      f"xc{index} m c{index} sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                      f"vc{index} c{index} 0 dc 0"]
        readout += [f"let gm = real(i(vo{index}p) - i(vo{index}n)) / 2 * 1e6",
                    f"let cap = imag(i(vc{index})) / omega * 1e15",
                    f"echo \"instance {index} $&gm $&cap\""]
    return "\n".join(instances), "\n".join(readout)


def mismatch_figures(text):
    rows = tagged(text, "instance", 3)
    if len(rows) != MISMATCH_INSTANCES:
        raise BenchError(f"mismatch run read {len(rows)} instances of {MISMATCH_INSTANCES}")
    values = np.array(list(rows.values()))
    gm, cap = values[:, 0], values[:, 1]
    if np.any(gm <= 0) or np.any(cap <= 0):
        raise BenchError("mismatch run read a gm or capacitor that is not positive")
    return {"sigma_gm": float(np.std(gm, ddof=1) / np.mean(gm)),
            "sigma_mim10": float(np.std(cap, ddof=1) / np.mean(cap)),
            "instances": float(MISMATCH_INSTANCES)}


def hold_voltage(holds, vtune):
    points = sorted(holds)
    return float(np.interp(vtune, points, [holds[point][0] for point in points]))


# TRANSISTORS

def stair_frequencies(path):
    """VCO frequency and amplitude on each step of the search, from the zero crossings of its output."""
    data = measure.read_table(path)
    t, vco = data["time"], data["vco"]
    result = []
    every = measure.edges(t, vco, 0.0, "rise")
    for begin, end in SEARCH_WINDOWS:
        rises = every[(every >= begin) & (every <= end)]
        if rises.size < 4:
            raise BenchError(f"{rises.size} VCO periods in {begin}..{end} s, the VCO does not run")
        inside = (t >= begin) & (t <= end)
        result.append(((rises.size - 1) / (rises[-1] - rises[0]), vco[inside].max() - vco[inside].min()))
    return result


def lock_point(voltages, frequencies, step):
    """vtune for 10 MHz, by a quadratic through the three steps; None if it lies beyond one step outside them."""
    coefficients = np.polyfit(voltages, np.asarray(frequencies) - model.F_REF, 2)
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
    near = [root for root in roots if min(voltages) - step <= root <= max(voltages) + step]
    if not near:
        return None
    return min(near, key=lambda root: abs(root - voltages[1]))


def transistor_figures(folder):
    ac = measure.read_table(Path(folder) / "filter_ac.txt")
    freq = ac["frequency"]

    def cutoff(gain):
        amplitudes = np.array([10 ** (measure.gain_at(freq, gain, f) / 20) for f in model.TONES])
        return measure.fc_from_tones(model.TONES, amplitudes, 0)

    gain = ac["out_db"]
    noise = measure.read_table(Path(folder) / "filter_noise.txt")
    return {
        "cutoff": cutoff(gain),
        "cutoff_q": cutoff(ac["outq_db"]),
        "atten_db": measure.attenuation_db(freq, gain, model.F_STOP, model.TONES[0]),
        "noise_uvrms": measure.integrated_noise(noise["frequency"], noise["density"], *model.NOISE_BAND) * 1e6,
    }


# BENCH

def search(folder, paths, center):
    """The transistors' lock point, by steps around center and, if it lies outside them, a second pass."""
    spent = 0.0
    for attempt in range(SEARCH_PASSES):
        voltages = [center - SEARCH_STEP, center, center + SEARCH_STEP]
        name = f"search_{attempt + 1}"
        deck = write_deck(DECKS / "search.sp", folder, paths | {f"VTUNE_{index + 1}": f"{value:.6f}"
                                                     for index, value in enumerate(voltages)}, name)
        _, seconds = run(deck)
        spent += seconds
        steps = stair_frequencies(Path(folder) / "search.txt")
        (Path(folder) / "search.txt").rename(Path(folder) / f"{name}.txt")
        frequencies = [frequency for frequency, _ in steps]
        found = lock_point(voltages, frequencies, SEARCH_STEP)
        if found is not None:
            return found, steps[1][1], attempt + 1, spent
        slope = (frequencies[2] - frequencies[0]) / (2 * SEARCH_STEP)
        if slope <= 0:
            raise BenchError(f"the VCO does not speed up with vtune: {frequencies} Hz at {voltages} V")
        center = voltages[1] + (model.F_REF - frequencies[1]) / slope
    raise BenchError(f"no lock point within {SEARCH_PASSES} passes; last steps {frequencies} Hz at {voltages} V")


def main():
    folder, env, paths = prepare(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"))
    began = time.time()

    # BLOCK RUNS AND THE MODEL
    grid = " ".join(str(v) for v in VTUNE_GRID)
    sweep = f"{VTUNE_GRID[0]} {VTUNE_GRID[-1] + 1e-3} {VTUNE_GRID[1] - VTUNE_GRID[0]}"
    run(write_deck(DECKS / "cubic.sp", folder, paths | {"VTUNE_SWEEP": sweep}))
    blocks_text, blocks_time = run(write_deck(DECKS / "blocks.sp", folder, paths | {"VTUNE_GRID": grid}))
    write_table(folder / "model_blocks.txt", model.BLOCK_COLUMNS, block_table(blocks_text, folder / "cubic.txt"))
    holds = tagged(blocks_text, "bias", 3)

    blocks = model.Blocks(model.read_blocks(folder / "model_blocks.txt"))
    filter_cells, vco_cells = model.read_cells(ROOT)
    temperature = float(env["SIGNOFF_TEMP"])
    # small-signal lock point, where the transistors' search starts
    seed = model.lock_vtune(blocks, vco_cells)

    # MISMATCH RUN
    instances, readout = mismatch_lines(MISMATCH_INSTANCES)
    header = mismatch_header(env["SIGNOFF_HEADER"], folder)
    mismatch_deck = write_deck(DECKS / "mismatch.sp", folder, {"SIGNOFF_HEADER": header,
                                                    "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
                                                    "VTUNE_LOCK": f"{seed:.6f}",
                                                    "HOLD": f"{hold_voltage(holds, seed):.6f}",
                                                    "INSTANCES": instances, "READOUT": readout})
    mismatch_text, mismatch_time = run(mismatch_deck)

    # TRANSISTORS' LOCK POINT
    vlock, swing, passes, search_time = search(folder, paths, seed)

    # the model's VCO at the amplitude that the amplitude loop holds on transistors
    amplitude = swing / 2
    result = model.tuned(blocks, filter_cells, vco_cells, temperature, amplitude)

    # YIELD
    (folder / "model_mismatch.txt").write_text(
        "".join(f"{key} = {value:.9g}\n" for key, value in mismatch_figures(mismatch_text).items()))
    sigmas = model.read_mismatch(folder / "model_mismatch.txt")
    cutoffs = model.yield_samples(blocks, filter_cells, vco_cells, sigmas, YIELD_SAMPLES, YIELD_SEED, amplitude)
    write_table(folder / "model_yield.txt", ["sample", "cutoff_mhz"],
                [[index, value / 1e6] for index, value in enumerate(cutoffs)])

    # I/Q MATCHING
    gain, phase = model.iq_samples(blocks(result.vtune), filter_cells, sigmas, YIELD_SAMPLES, IQ_SEED)
    matching = model.iq_figures(gain, phase)

    # TRANSISTORS' FILTER
    _, filter_time = run(write_deck(DECKS / "filter.sp", folder, paths | {"VTUNE_LOCK": f"{vlock:.6f}"}))
    transistors = transistor_figures(folder)

    figures = {
        "cutoff_err_pct": model.error_pct(result.cutoff_mhz, transistors["cutoff"] / 1e6),
        "cutoff_mhz": result.cutoff_mhz,
        "cutoff_transistors_mhz": transistors["cutoff"] / 1e6,
        "cutoff_q_transistors_mhz": transistors["cutoff_q"] / 1e6,
        "vtune_lock": result.vtune,
        "vtune_lock_transistors": vlock,
        "vco_amplitude_transistors_mvppd": swing * 1e3,
        "unit_gm_us": result.unit_gm_us,
        "atten_db": result.atten_db,
        "atten_transistors_db": transistors["atten_db"],
        "hd3_dbc": result.hd3_dbc,
        "noise_uvrms": result.noise_uvrms,
        "noise_transistors_uvrms": transistors["noise_uvrms"],
        "sigma_gm_pct": sigmas["sigma_gm"] * 100,
        "sigma_mim10_pct": sigmas["sigma_mim10"] * 100,
        "yield_pct": model.yield_pct(cutoffs),
        "yield_sigma_pct": float(np.std(cutoffs) / np.mean(cutoffs) * 100),
        **matching,
        "search_passes": passes,
        "blocks_s": blocks_time,
        "search_s": search_time,
        "mismatch_s": mismatch_time,
        "filter_s": filter_time,
        "wall_s": time.time() - began,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
