import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def route_violations(text):
    """Violations left by the detailed router, from its log."""
    done = text.find("Complete detail routing")
    if done < 0:
        raise ReportError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text[:done])
    if not counts:
        raise ReportError("no violation count in the detailed router's log")
    return int(counts[-1])


def sections(text):
    """The report split at its markers: the part before the first, then one part per corner and check."""
    if not re.search(r"^end of report$", text, re.M):
        raise ReportError("the final report is cut short")
    text = text[:re.search(r"^end of report$", text, re.M).start()]
    parts = re.split(r"^corner (\S+) (max|min|electrical)$", text, flags=re.M)
    found = {}
    for corner, check, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if (corner, check) in found:
            raise ReportError(f"corner {corner} {check} appears twice")
        found[corner, check] = body
    return parts[0], found


def worst_slack(body):
    """Least slack of the path groups in one report_checks -format slack_only table."""
    lines = [line.strip() for line in body.strip().splitlines()]
    if len(lines) < 3 or not re.fullmatch(r"Group\s+Slack", lines[0]) or not re.fullmatch(r"-+", lines[1]):
        raise ReportError("no slack table")
    slacks = []
    for line in lines[2:]:
        match = re.fullmatch(rf"\S.*?\s+({NUMBER})", line)
        if not match:
            raise ReportError(f"unread line in a slack table: {line!r}")
        slacks.append(float(match.group(1)))
    if not all(math.isfinite(slack) for slack in slacks):
        raise ReportError("a slack is not finite")
    return min(slacks)


def electrical_violations(body):
    """Pins listed by report_check_types -violators for slew, capacitance and fanout."""
    count = 0
    for line in body.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"max (slew|capacitance|fanout)|Pin\s+Limit\s+\w+\s+Slack|-+", line):
            continue
        if not re.fullmatch(rf"\S+(\s+{NUMBER}){{2,3}}\s+\(VIOLATED\)", line):
            raise ReportError(f"unread line among the electrical checks: {line!r}")
        count += 1
    return count


def design_violations(head):
    """Antenna violations and check_setup's warnings (unconstrained endpoints, loops, clocks)."""
    if not re.search(r"^\s*time 1ns$", head, re.M):
        raise ReportError("the report's time unit is not 1 ns")
    antenna = re.findall(r"Found (\d+) net violations", head)
    if len(antenna) != 1:
        raise ReportError("no antenna check in the final report")
    warnings = re.findall(r"^Warning: There (?:is|are) (\d+) ", head, re.M)
    return int(antenna[0]) + sum(int(count) for count in warnings)


def summary(route_log, final_report, corners=CORNERS):
    head, found = sections(final_report)
    violations = route_violations(route_log) + design_violations(head)
    setup, hold = [], []
    for corner in corners:
        for check in ("max", "min", "electrical"):
            if (corner, check) not in found:
                raise ReportError(f"no {check} section for corner {corner}")
        setup.append(worst_slack(found[corner, "max"]))
        hold.append(worst_slack(found[corner, "min"]))
        violations += electrical_violations(found[corner, "electrical"])
    return {"violations": violations, "setup_slack_ns": min(setup), "hold_slack_ns": min(hold)}


def main(argv):
    if len(argv) != 3:
        print("usage: report.py ROUTE_LOG FINAL_REPORT", file=sys.stderr)
        return 2
    try:
        figures = summary(Path(argv[1]).read_text(), Path(argv[2]).read_text())
    except (OSError, ReportError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
