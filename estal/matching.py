import sys
import time
from pathlib import Path

import numpy as np

from estal import model_bench
from estal.model_bench import DECKS, tagged
from estal.runs import BenchError, prepare, run, write_deck

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ROOT / "bench" / "blocks"
STEP = 1e-3  # threshold step of each side of the central difference, V
INSTANCES = model_bench.MISMATCH_INSTANCES
NOMINAL = ["vtune_lock", "hold_v", "tail_ua", "sat_margin_v", "a0_db", "excess_phase_deg", "gm_us",
           "integrator_db", "integrator_deg"]

GM_GROUPS = {
    "input_pair": ["xm1", "xm2"],
    "degeneration": ["xm3", "xm4"],
    "cascodes": ["xm5", "xm6"],
    "fixed_tails": ["xm7", "xm8"],
    "tuned_tails": ["xm9", "xm10"],
}
LOAD_GROUPS = {
    "loads": ["xm1", "xm2"],
    "load_cascodes": ["xm3", "xm4"],
    "cmfb_sinks": ["xm5", "xm6"],
    "cmfb_amplifier": ["xm7", "xm8", "xm9", "xm10", "xm11", "xm12", "xm13"],
}

# the degeneration devices work in triode, at no Vds
HEADROOM = {"gm": ["input_pair", "cascodes", "fixed_tails", "tuned_tails"],
            "load": ["loads", "load_cascodes", "cmfb_sinks"]}


class MatchingError(ValueError):
    pass


# DEVICES

def device_models(text, names):
    """Model of each named MOS instance of a cell."""
    models = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 6 and fields[0].lower() in names:
            models[fields[0].lower()] = fields[5]
    missing = [name for name in names if name not in models]
    if missing:
        raise MatchingError(f"no instance {', '.join(missing)} in the cell")
    return models


def cell_devices(root=ROOT):
    """(cell, instance, model) of every device in the groups, gm first."""
    devices = []
    for cell, groups in (("gm", GM_GROUPS), ("load", LOAD_GROUPS)):
        names = [name for members in groups.values() for name in members]
        models = device_models((Path(root) / "cells" / f"{cell}.spice").read_text(), names)
        devices += [(cell, name, models[name]) for name in names]
    return devices


def probe(path, name, model):
    return f"@m.{path}.{name}.m{model}"


# DECK TEXT

def headroom_lines(devices):
    """Least Vds - Vdsat over the devices that bench/lockpoint/analysis.sp checks in the unit integrator."""
    lines = []
    for cell, name, model in devices:
        if not any(name in (GM_GROUPS if cell == "gm" else LOAD_GROUPS)[group] for group in HEADROOM[cell]):
            continue
        path = "xgi" if cell == "gm" else "xli"
        device = probe(path, name, model)
        lines += [f"let room = abs({device}[vds]) - abs({device}[vdsat])",
                  "if room < margin",
                  "  let margin = room",
                  "end"]
    return "\n".join(lines)


def sensitivity_lines(devices):
    """Control lines that step each device's threshold by +-STEP, in the held gm and the integrator alike."""
    lines = []
    for cell, name, model in devices:
        paths = ["xgh", "xgi"] if cell == "gm" else ["xli"]
        lines.append(f"let base = {probe(paths[0], name, model)}[delvto]")
        for sign, label in ((1, "up"), (-1, "down")):
            lines += [f"alter {probe(path, name, model)}[delvto] = $&base + {sign * STEP:g}" for path in paths]
            lines += ["ac lin 1 100k 100k",
                      f"let gm_{label} = real(i(vhop) - i(vhon)) / 2",
                      "ac lin 1 10meg 10meg",
                      f"let db_{label} = db(v(op) - v(on))",
                      f"let deg_{label} = 180 / pi * cph(v(op) - v(on))"]
        lines += [f"alter {probe(path, name, model)}[delvto] = $&base" for path in paths]
        lines += [f"let s_gm = (gm_up - gm_down) / {2 * STEP:g} / gm_nominal",
                  f"let s_db = (db_up - db_down) / {2 * STEP:g}",
                  f"let s_deg = (deg_up - deg_down) / {2 * STEP:g}",
                  f"echo \"device {cell} {name} $&s_gm $&s_db $&s_deg\""]
    return "\n".join(lines)


def kit_lines(devices, count):
    """Separate gm and load instances under the kit's mismatch, and the threshold shift of each device."""
    instances, readout = [], []
    for index in range(count):
        instances += [f"xg{index} ip in g{index}p g{index}n vbf vtg vbcn 0 gm k=1",
                      f"vg{index}p g{index}p hold dc 0",
                      f"vg{index}n g{index}n hold dc 0",
                      f"xl{index} l{index}p l{index}n l{index}p l{index}n vcm vbp vbpc vbpf ibias vdd 0 load k=1",
                      f"vl{index}p l{index}p hold dc 0",
                      f"vl{index}n l{index}n hold dc 0"]
        readout += [f"let gm = real(i(vg{index}p) - i(vg{index}n)) / 2 * 1e6",
                    f"echo \"instance {index} $&gm\""]
        for cell, name, model in devices:
            path = f"xg{index}" if cell == "gm" else f"xl{index}"
            readout += [f"let shift = {probe(path, name, model)}[delvto]",
                        f"echo \"threshold {cell}.{name} {index} $&shift\""]
    return "\n".join(instances), "\n".join(readout)


# FIGURES

def sensitivities(text, devices):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 6 or fields[0] != "device":
            continue
        try:
            rows[(fields[1], fields[2])] = np.array([float(value) for value in fields[3:]])
        except ValueError as error:
            raise MatchingError(f"unreadable line: {line}") from error
    missing = [f"{cell}.{name}" for cell, name, _ in devices if (cell, name) not in rows]
    if missing:
        raise MatchingError(f"no sensitivity of {', '.join(missing)}")
    return rows


def kit_sigmas(text, devices, count):
    """Threshold sigma of each device, V, and the relative sigma of the unit Gm, from separate instances."""
    shifts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "threshold":
            shifts.setdefault(fields[1], []).append(float(fields[3]))
    gm = np.array([values[0] for values in tagged(text, "instance", 2).values()])
    if gm.size != count or np.any(gm <= 0):
        raise MatchingError(f"kit run read {gm.size} positive Gm of {count}")
    sigmas = {}
    for cell, name, _ in devices:
        values = np.array(shifts.get(f"{cell}.{name}", []))
        if values.size != count:
            raise MatchingError(f"kit run read {values.size} thresholds of {cell}.{name}, not {count}")
        sigmas[(cell, name)] = float(np.std(values, ddof=1))
    return sigmas, float(np.std(gm, ddof=1) / np.mean(gm))


def group_split(rows, sigmas):
    """Sigma of the unit Gm (relative), the integrator's gain (dB) and phase (deg) for each group."""
    split = {}
    for cell, groups in (("gm", GM_GROUPS), ("load", LOAD_GROUPS)):
        for group, names in groups.items():
            variance = np.zeros(3)
            for name in names:
                variance += (rows[(cell, name)] * sigmas[(cell, name)]) ** 2
            split[group] = np.sqrt(variance)
    return split


def main():
    folder, env, paths = prepare()
    began = time.time()
    devices = cell_devices()

    # SENSITIVITIES AT THE LOCK POINT
    deck = BLOCK_DECKS / "matching.sp"
    text = deck.read_text().replace("$SENSITIVITY", sensitivity_lines(devices))
    text = text.replace("$HEADROOM", headroom_lines(devices))
    for key, value in paths.items():
        text = text.replace(f"${key}", str(value))
    local = folder / "matching.sp"
    local.write_text(text)
    sensitivity_text, sensitivity_time = run(local)
    nominal = {}
    for line in sensitivity_text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in NOMINAL:
            nominal[name.strip()] = float(value)
    if len(nominal) != len(NOMINAL):
        raise MatchingError(f"sensitivity run printed {sorted(nominal)} only")
    rows = sensitivities(sensitivity_text, devices)

    # KIT'S MISMATCH ON SEPARATE INSTANCES
    instances, readout = kit_lines(devices, INSTANCES)
    header = model_bench.mismatch_header(env["SIGNOFF_HEADER"], folder)
    kit_deck = write_deck(DECKS / "mismatch.sp", folder, {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
                                               "VTUNE_LOCK": f"{nominal['vtune_lock']:.6f}",
                                               "HOLD": f"{nominal['hold_v']:.6f}",
                                               "INSTANCES": instances, "READOUT": readout}, "kit")
    kit_text, kit_time = run(kit_deck)
    sigmas, sigma_gm_kit = kit_sigmas(kit_text, devices, INSTANCES)

    split = group_split(rows, sigmas)
    total = np.sqrt(sum(values ** 2 for values in split.values()))
    with open(folder / "matching.txt", "w") as handle:
        handle.write("cell device sigma_vth_mv s_gm_per_v s_db_per_v s_deg_per_v\n")
        for cell, name, _ in devices:
            values = " ".join(f"{value:.6g}" for value in rows[(cell, name)])
            handle.write(f"{cell} {name} {sigmas[(cell, name)] * 1e3:.6g} {values}\n")

    figures = {name: value for name, value in nominal.items() if name != "hold_v"}
    figures["sigma_gm_pct"] = total[0] * 100
    figures["sigma_gm_kit_pct"] = sigma_gm_kit * 100
    for group, values in split.items():
        if group in GM_GROUPS:
            figures[f"sigma_gm_{group}_pct"] = values[0] * 100
    figures["sigma_integrator_db"] = total[1]
    figures["sigma_integrator_deg"] = total[2]
    for group, values in split.items():
        figures[f"sigma_integrator_{group}_db"] = values[1]
        figures[f"sigma_integrator_{group}_deg"] = values[2]
    figures["sensitivity_s"] = sensitivity_time
    figures["kit_s"] = kit_time
    figures["wall_s"] = time.time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MatchingError, OSError) as error:
        print(f"matching bench failed: {error}", file=sys.stderr)
        sys.exit(1)
