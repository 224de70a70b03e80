from pathlib import Path

import pytest

from flow import report
from flow.report import ReportError

CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "flow_route.log").read_text()
FINAL = (CASES / "flow_final.rpt").read_text()
VIOLATIONS = (CASES / "flow_violations.rpt").read_text()


def swap_corners(text):
    return text.replace("corner slow", "corner other").replace("corner fast", "corner slow").replace(
        "corner other", "corner fast")


# KNOWN ANSWERS
def test_clean_run():
    assert report.summary(ROUTE, FINAL) == {"violations": 0, "setup_slack_ns": 8.0226, "hold_slack_ns": 0.0981}


def test_violations_add_up():
    # 2 antenna nets, 1 unconstrained endpoint, 3 electrical pins at slow and 1 at fast
    figures = report.summary(ROUTE, VIOLATIONS)
    assert figures == {"violations": 7, "setup_slack_ns": -0.312, "hold_slack_ns": -0.0419}


def test_route_violations_are_the_last_count():
    assert report.route_violations(ROUTE) == 0
    unfinished = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    assert report.summary(unfinished, FINAL)["violations"] == 3


# WORST OF UNEQUAL SLACKS
def test_worst_corner_in_both_orders():
    # setup is worst at slow and hold at fast in the case, and the other way round once swapped
    assert report.summary(ROUTE, swap_corners(FINAL)) == report.summary(ROUTE, FINAL)
    assert report.summary(ROUTE, swap_corners(VIOLATIONS)) == report.summary(ROUTE, VIOLATIONS)


def test_worst_group_in_both_orders():
    table = "Group Slack\n-----\nrefclk 2.5\nvcoclk 1.25\n"
    reversed_table = "Group Slack\n-----\nvcoclk 1.25\nrefclk 2.5\n"
    assert report.worst_slack(table) == report.worst_slack(reversed_table) == 1.25


def test_negative_slack_is_kept():
    assert report.worst_slack("Group Slack\n-----\nrefclk -0.5\nvcoclk 0.5\n") == -0.5


# MISSING OR GARBLED
@pytest.mark.parametrize("final", [
    "",
    FINAL.replace("end of report", ""),
    FINAL.replace("corner fast min", "corner fast hold"),
    FINAL.replace("0.0981", "INF"),
    FINAL.replace("0.0981", "nan"),
    FINAL.replace(" time 1ns", " time 1ps"),
    FINAL.replace("Found 0 net violations.", ""),
    FINAL.replace("corner slow electrical\n", "corner slow electrical\nError: no liberty for corner slow\n"),
    FINAL.replace("corner fast max", "corner slow max"),
])
def test_garbled_final_report_fails(final):
    with pytest.raises(ReportError):
        report.summary(ROUTE, final)


@pytest.mark.parametrize("route", [
    "",
    ROUTE.replace("Complete detail routing", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_garbled_route_log_fails(route):
    with pytest.raises(ReportError):
        report.summary(route, FINAL)


def test_empty_slack_table_fails():
    with pytest.raises(ReportError):
        report.worst_slack("Group Slack\n-----\n")


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert report.main(["report.py", str(CASES / "flow_route.log"), str(tmp_path / "missing.rpt")]) == 1
    assert report.main(["report.py", str(CASES / "flow_route.log"), str(CASES / "flow_final.rpt")]) == 0
    assert "setup_slack_ns = 8.0226" in capsys.readouterr().out
