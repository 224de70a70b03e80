import sys
import time

from estal import figures, measure
from estal.runs import ROOT, BenchError, prepare, printed, run, write_deck

DECKS = ROOT / "bench" / "tuned"
# the two parts draw the same mismatch up to the marker, so its voltage must agree within the
# digits that meas prints; another draw moves it by millivolts
MARKER_TOLERANCE = 1e-6
# the hold's 1 Ohm against the loop filter's preset switches
HOLD_TOLERANCE = 1e-3


def main():
    folder, _, paths = prepare()
    began = time.time()

    # LOCK OF THE MASTER LOOP
    lock_text, lock_time = run(write_deck(DECKS / "lock.sp", folder, paths))
    vtune_lock = printed(lock_text, "vtune_lock")
    lock = measure.read_table(folder / "lock.txt")
    result = figures.lock_figures(lock) | {"vtune_lock": vtune_lock}

    # BOTH FILTERS AT THE LOCKED TUNING VOLTAGE
    # The operating point of the whole IP may fall back to a transient one, which only settles the loop's
    # flip-flops in some state. The filters see none of them, and their response is read from the held
    # vtune, which is checked here with the marker.
    filter_text, filter_time = run(write_deck(DECKS / "filters.sp", folder, paths | {"VTUNE_LOCK": f"{vtune_lock:.9g}"}),
                                   transient_op=True)
    held = printed(filter_text, "held")
    if abs(held - vtune_lock) > HOLD_TOLERANCE:
        raise BenchError(f"vtune sits at {held} V in part two, not at the locked {vtune_lock} V")
    markers = printed(lock_text, "marker"), printed(filter_text, "marker")
    if abs(markers[0] - markers[1]) > MARKER_TOLERANCE:
        raise BenchError(f"the marker reads {markers[0]} V in part one and {markers[1]} V in part two, "
                         f"so the two parts did not draw the same mismatch")
    ac = measure.read_table(folder / "filters.txt")
    gains = {channel: ac[f"{channel}_re"] + 1j * ac[f"{channel}_im"] for channel in ("i", "q")}
    result |= figures.channel_figures(ac["frequency"], gains)
    for channel in ("i", "q"):
        result[f"fc_ratio_{channel}"] = result[f"cutoff_{channel}_mhz"] / result["f_vco_mhz"]

    result |= {"filters_transient_op": float("transient op" in filter_text.lower()),
               "lock_s": lock_time, "filters_s": filter_time, "wall_s": time.time() - began}
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"tuned bench failed: {error}", file=sys.stderr)
        sys.exit(1)
