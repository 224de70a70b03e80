import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from estal import measure

# output, clock and active-low clear of each flop in the pfd
FLOPS = {
    "up": ("upq", "refi", "clrb"),
    "dn": ("dnq", "vcoi", "clrb"),
    "count0": ("q0", "vcoc", "eni"),
    "count1": ("q1", "qb0", "eni"),
    "count2": ("q2", "qb1", "eni"),
    "release": ("release", "qb2", "eni"),
}
# a change must come this soon after its clock edge or clear
WINDOW = 5e-9


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise measure.MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    data = measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / "pfd_flops.txt")
    t = data["time"]
    level = 0.5 * float(np.median(data["supply"]))

    total = 0
    for name, (output, clock, clear) in FLOPS.items():
        found = measure.stray_changes(t, data[output], data[clock], level, WINDOW, data[clear])
        total += found.size
        print(f"stray_{name} = {found.size}")
    print(f"stray_changes = {total}")

    # vco edges from each rise of en to the release that follows it
    enables = measure.edges(t, data["enable"], level, "rise")
    releases = measure.edges(t, data["release"], level, "rise")
    vco = measure.edges(t, data["vco_in"], level, "rise")
    if enables.size != 2 or releases.size != 2:
        raise measure.MeasureError(f"{enables.size} enables and {releases.size} releases, expected 2 of each")
    for name, start, stop in zip(("arm_edges", "rearm_edges"), enables, releases):
        if stop <= start:
            raise measure.MeasureError(f"release at {stop} s comes before its enable at {start} s")
        print(f"{name} = {np.count_nonzero((vco > start) & (vco <= stop))}")
        held = (t > start) & (t < stop)
        print(f"{name.split('_')[0]}_pump_v = {max(data['pump_up'][held].max(), data['pump_dn'][held].max()):.4g}")


if __name__ == "__main__":
    main()
