#!/usr/bin/env python3

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "gmid"
FIGURE = ROOT / "doc" / "plots" / "gmid.png"

WIDTH = 5.0  # um
LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0]  # um
VDS = 0.6
VDD = 1.8
VGS_STEP = 0.005
TARGETS = [8.0, 12.0, 16.0]  # gm/Id, 1/V
PARAMETERS = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"]


def deck(device):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"gm/Id sweep of {device}",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".temp 27"]

    # The pfet is swept with source and bulk on the 1.8 V rail, so its gate runs down from the rail.
    if device == "nfet":
        lines += ["vg g 0 0", f"vd d 0 {VDS}", "vs s 0 0"]
    else:
        lines += [f"vg g 0 {VDD}", f"vd d 0 {VDD - VDS}", f"vs s 0 {VDD}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g s s sky130_fd_pr__{device}_01v8 w={WIDTH} l={length} "
                     f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}")

    vectors = [f"@m.xm{index}.msky130_fd_pr__{device}_01v8[{name}]"
               for index in range(len(LENGTHS)) for name in PARAMETERS]
    sweep = (f"dc vg 0 {VDD} {VGS_STEP}" if device == "nfet"
             else f"dc vg {VDD} 0 {-VGS_STEP}")
    lines += [".control", "set wr_singlescale", "save " + " ".join(vectors), sweep,
              "wrdata sweep.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, folder):
    (folder / "sweep.sp").write_text(deck(device))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    output = folder / "sweep.txt"

    # ngspice exits with 0 even when a vector is missing, so the log and the columns are checked too
    if run.returncode != 0 or "Error" in log or not output.exists():
        sys.exit(f"ngspice failed on the {device} sweep:\n{log[-2000:]}")
    data = np.loadtxt(output)
    if data.ndim != 2 or data.shape[1] != 1 + len(LENGTHS) * len(PARAMETERS):
        sys.exit(f"unexpected columns in the {device} sweep output")
    return data


def derive(data):
    gate = data[:, 0]
    vgs = gate if gate[-1] > gate[0] else VDD - gate
    curves = []
    for index, length in enumerate(LENGTHS):
        base = 1 + index * len(PARAMETERS)
        values = dict(zip(PARAMETERS, data[:, base:base + len(PARAMETERS)].T))
        current = np.abs(values["id"])
        gm = np.abs(values["gm"])

        # The model's cgg leaves out the overlap capacitances, so they are added back for ft.
        gate_cap = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        curves.append({
            "l_um": np.full_like(vgs, length),
            "vgs": vgs,
            "id_per_w": current / WIDTH,
            "gm_id": gm / current,
            "gm_gds": gm / values["gds"],
            "ft_hz": gm / (2 * np.pi * gate_cap),
        })
    return curves


def write_csv(device, curves):
    columns = list(curves[0])
    table = np.column_stack([np.concatenate([curve[name] for curve in curves]) for name in columns])
    np.savetxt(WORK / f"{device}_01v8.csv", table, delimiter=",", header=",".join(columns),
               comments="", fmt="%.6g")


def at_targets(curve):
    # Only the branch from the top of the sweep down to the first gm/Id peak is used, because the
    # short pfet has a second rise in gm/Id from leakage far below threshold.
    ratio = curve["gm_id"][::-1]
    end = 1
    while end < len(ratio) and ratio[end] >= ratio[end - 1]:
        end += 1
    branch = {name: values[::-1][:end] for name, values in curve.items()}
    rows = []
    for target in TARGETS:
        if not branch["gm_id"][0] <= target <= branch["gm_id"][-1]:
            rows.append((target, np.nan, np.nan, np.nan))
            continue
        pick = lambda values: np.interp(target, branch["gm_id"], values)
        density = np.exp(pick(np.log(branch["id_per_w"])))
        rows.append((target, density, pick(branch["gm_gds"]), pick(branch["ft_hz"])))
    return rows


def plot(results):
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2))
    colors = plt.cm.viridis(np.linspace(0, 0.9, len(LENGTHS)))
    for device, style in (("nfet", "-"), ("pfet", "--")):
        for curve, color, length in zip(results[device], colors, LENGTHS):
            keep = curve["id_per_w"] > 1e-10
            label = f"{device} L={length:g}"
            left.semilogx(curve["id_per_w"][keep], curve["gm_id"][keep], style, color=color,
                          label=label)
            strong = curve["gm_id"] < 25
            right.semilogy(curve["gm_id"][keep & strong], curve["gm_gds"][keep & strong], style,
                           color=color, label=label)
    left.set_xlabel("Id/W (A/um)")
    left.set_ylabel("gm/Id (1/V)")
    right.set_xlabel("gm/Id (1/V)")
    right.set_ylabel("gm/gds")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=7, ncol=2)
    figure.suptitle(f"SKY130 01v8 devices, W={WIDTH:g} um, |Vds|={VDS} V, tt, 27 C "
                    "(solid nfet, dashed pfet)", fontsize=10)
    figure.text(0.99, 0.01, "generated by estal/gmid.py", ha="right", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE, dpi=80)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    results = {}
    for device in ("nfet", "pfet"):
        with tempfile.TemporaryDirectory(dir=WORK) as folder:
            results[device] = derive(simulate(device, Path(folder)))
        write_csv(device, results[device])
    plot(results)

    print(f"{'device':6} {'L um':>5} {'gm/Id':>5} {'Id/W A/um':>10} {'gm/gds':>7} {'ft MHz':>8}")
    for device, curves in results.items():
        for curve, length in zip(curves, LENGTHS):
            for target, density, gain, ft in at_targets(curve):
                print(f"{device:6} {length:5.2f} {target:5.0f} {density:10.3e} {gain:7.1f} "
                      f"{ft / 1e6:8.0f}")


if __name__ == "__main__":
    main()
