import sys
from collections import defaultdict
from pathlib import Path

# NODE PAIRS WHOSE CAPACITANCE SETS A FREQUENCY; NODES 1 AND 2 OF THE I AND Q CHANNELS ARE MIRROR IMAGES
PAIRS = {"A": ("vcop", "vcon"), "B": ("xvco_bp", "xvco_bn")}
CHANNELS = {"1": (("n1ip", "n1in"), ("n1qp", "n1qn")), "2": (("n2ip", "n2in"), ("n2qp", "n2qn"))}


def coupling(path):
    """Wiring capacitance between each pair of nets, fF, from the C lines of Magic's netlist."""
    found = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            a, b = sorted(fields[1:3])
            found[a, b] += float(fields[3]) * 1e15
    return found


def differential(found, p, n):
    """Seen by a differential current into p and out of n, every other net held still."""
    between = sum(value for (a, b), value in found.items() if {a, b} == {p, n})
    others = sum(value for (a, b), value in found.items() if (p in (a, b) or n in (a, b)) and {a, b} != {p, n})
    return between + others / 4, between, others


def main(argv):
    paths = [arg for arg in argv if not arg.startswith("-")]
    path = paths[0] if paths else "build/extracted/core.spice"
    found = coupling(path)
    print(f"wiring {sum(found.values()):.0f} fF in all")
    for name, (p, n) in PAIRS.items():
        report(found, f"node {name}", p, n, "-v" in argv)
    for name, (i, q) in CHANNELS.items():
        totals = [report(found, f"node {name} {channel}", *pair, "-v" in argv) for channel, pair in zip("IQ", (i, q))]
        print(f"node {name}: I {totals[0]:.1f} fF, Q {totals[1]:.1f} fF differential, {totals[0] - totals[1]:+.2f} fF apart")


def report(found, name, p, n, verbose):
    """Print a pair's wiring capacitance, with its nearest other nets if verbose, and return the differential."""
    total, between, others = differential(found, p, n)
    single = [sum(value for pair, value in found.items() if net in pair) for net in (p, n)]
    print(f"{name} ({p}/{n}): {total:.1f} fF differential ({between:.1f} between the two, {others:.1f} to other nets); "
          f"{single[0]:.1f} and {single[1]:.1f} fF on each side to every other net")
    if verbose:
        near = defaultdict(float)
        for (a, b), value in found.items():
            if (p in (a, b) or n in (a, b)) and {a, b} != {p, n}:
                near[b if a in (p, n) else a] += value
        for net, value in sorted(near.items(), key=lambda item: -item[1])[:8]:
            print(f"    {net:24s} {value:6.1f} fF")
    return total


if __name__ == "__main__":
    main(sys.argv[1:])
