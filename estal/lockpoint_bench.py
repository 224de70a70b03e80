import re
import sys
import time
from pathlib import Path

from estal import cmfb, figures, measure
from estal.runs import ROOT, BenchError, prepare, printed, run, write_deck

DECKS = ROOT / "bench" / "lockpoint"
# the analysis deck's own figures, which it echoes as "name = value"
ECHOED = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.MULTILINE)
DECK_FIGURES = {"cmfb": ("sat_margin_v", "a0_db", "excess_phase_deg"), "noise": ()}
# each bench runs only its own analysis after the operating point, and bench cmfb its loops in a second run
ANALYSES = {"cmfb": {"WITH_AC": 1, "WITH_NOISE": 0, "WITH_LOOPS": 0}, "noise": {"WITH_AC": 0, "WITH_NOISE": 1, "WITH_LOOPS": 0},
            "loops": {"WITH_AC": 0, "WITH_NOISE": 0, "WITH_LOOPS": 1}}
SHIPPED = {"OPEN": "", "LOOP_CELLS": "", "LOOP_BREAKS": "", "LOOP_ANALYSES": ""}


def echoed(text, names):
    """The values that the deck echoed under each name, in order; a name never echoed is an error."""
    found = {}
    for name, value in ECHOED.findall(text):
        if name in names:
            try:
                found.setdefault(name, []).append(float(value))
            except ValueError as error:
                raise BenchError(f"unreadable {name}: {value}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the analysis deck never echoed {', '.join(missing)}")
    return found


def loop_parts(folder, paths):
    """Deck parts of the loop run: the cells with every load's sense inputs brought out, the nodesets
    from the analysis run's operating point, the breaks and each loop's two .ac."""
    top = cmfb.placed((DECKS / "analysis.sp").read_text(), "$OPEN")
    netlist = Path(paths["SIGNOFF_NETLIST"]).read_text() + (ROOT / "cells" / "channels.spice").read_text()
    text, loops = cmfb.open_cells(netlist, top)
    cmfb.require(loops)
    (folder / "open_cells.spice").write_text(text)
    (folder / "nodesets.spice").write_text(cmfb.nodesets((folder / "loops_op.txt").read_text()))
    cells = f".include {folder / 'open_cells.spice'}\n.include {folder / 'nodesets.spice'}"
    return loops, {"OPEN": cmfb.OPEN, "LOOP_CELLS": cells, "LOOP_BREAKS": cmfb.break_lines(loops),
                   "LOOP_ANALYSES": cmfb.analysis_lines(loops)}


def main(argv):
    if len(argv) != 1 or argv[0] not in DECK_FIGURES:
        raise SystemExit(f"usage: python3 -m estal.lockpoint_bench {{{','.join(DECK_FIGURES)}}}")
    bench = argv[0]
    folder, _, paths = prepare()
    began = time.time()

    search_text, search_time = run(write_deck(DECKS / "search.sp", folder, paths))
    vtune_lock = printed(search_text, "vtune_lock")
    vgx_lock = printed(search_text, "vgx_lock")
    values = paths | {"VTUNE_LOCK": f"{vtune_lock:.6f}", "VGX_LOCK": f"{vgx_lock:.6f}"}
    analysis_text, analysis_time = run(write_deck(DECKS / "analysis.sp", folder, values | ANALYSES[bench] | SHIPPED))
    times = [("search_s", search_time), ("analysis_s", analysis_time)]
    loops = []
    if bench == "cmfb":
        loops, parts = loop_parts(folder, paths)
        _, loops_time = run(write_deck(DECKS / "analysis.sp", folder, values | ANALYSES["loops"] | parts, "loops"))
        times.append(("loops_s", loops_time))

    lines = [("vtune_lock", vtune_lock), ("vgx_lock", vgx_lock)]
    for name, echoes in echoed(analysis_text, DECK_FIGURES[bench]).items():
        lines += [(name, value) for value in echoes]
    lines += list(figures.BENCHES[bench]().items())
    if loops:
        found = cmfb.margins(folder, [loop.name for loop in loops])
        lines += [("pm_deg", margin) for _, margin in found.values()]
        for name, (unity, margin) in found.items():
            lines += [(f"pm_{name}_deg", margin), (f"unity_{name}_mhz", unity / 1e6)]
    lines += times + [("wall_s", time.time() - began)]
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError) as error:
        print(f"lock-point bench failed: {error}", file=sys.stderr)
        sys.exit(1)
