import sys
import time

from estal import figures, measure
from estal.runs import ROOT, BenchError, prepare, printed, run, write_deck

DECKS = ROOT / "bench" / "loop"
# the hold's 1 Ohm against the loop filter's preset switches
HOLD_TOLERANCE = 1e-3


def main():
    folder, _, paths = prepare()
    began = time.time()

    # KVCO, PUMP AND LOOP FILTER
    _, sweep_time = run(write_deck(DECKS / "sweep.sp", folder, paths))
    vlock, _ = figures.loop_lock()

    # CONVERTER ON THE IP'S VTG LINE AT THAT VTUNE
    converter_text, converter_time = run(write_deck(DECKS / "converter.sp", folder, paths | {"VTUNE_LOCK": f"{vlock:.9g}"}))
    held = printed(converter_text, "held")
    if abs(held - vlock) > HOLD_TOLERANCE:
        raise BenchError(f"vtune sits at {held} V in part two, not at the lock point {vlock} V")

    result = figures.loop() | {"sweep_s": sweep_time, "converter_s": converter_time, "wall_s": time.time() - began}
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
