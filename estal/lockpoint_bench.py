import re
import sys
import time

from estal import figures, measure
from estal.runs import ROOT, BenchError, prepare, printed, run, write_deck

DECKS = ROOT / "bench" / "lockpoint"
# the analysis deck's own figures, which it echoes as "name = value"
ECHOED = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.MULTILINE)
DECK_FIGURES = {"cmfb": ("sat_margin_v", "a0_db", "excess_phase_deg", "pm_deg"), "noise": ()}
# each bench runs only its own analysis after the operating point
ANALYSES = {"cmfb": {"WITH_AC": 1, "WITH_NOISE": 0}, "noise": {"WITH_AC": 0, "WITH_NOISE": 1}}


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


def main(argv):
    if len(argv) != 1 or argv[0] not in DECK_FIGURES:
        raise SystemExit(f"usage: python3 -m estal.lockpoint_bench {{{','.join(DECK_FIGURES)}}}")
    bench = argv[0]
    folder, _, paths = prepare()
    began = time.time()

    search_text, search_time = run(write_deck(DECKS / "search.sp", folder, paths))
    vtune_lock = printed(search_text, "vtune_lock")
    analysis_text, analysis_time = run(write_deck(DECKS / "analysis.sp", folder, paths | ANALYSES[bench] | {"VTUNE_LOCK": f"{vtune_lock:.6f}"}))

    lines = [("vtune_lock", vtune_lock)]
    for name, values in echoed(analysis_text, DECK_FIGURES[bench]).items():
        lines += [(name, value) for value in values]
    lines += list(figures.BENCHES[bench]().items())
    lines += [("search_s", search_time), ("analysis_s", analysis_time), ("wall_s", time.time() - began)]
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError) as error:
        print(f"lock-point bench failed: {error}", file=sys.stderr)
        sys.exit(1)
