# ============================================================================
# test_flow_report.py    Known answers for the flow's report reader
# ============================================================================
import contextlib
import io
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402


# Cases are excerpts of one run of flow/run.sh. flow_route_violations.log and
# flow_route_drc.rpt come from its routing stage rerun with one iteration
# (DETAILED_ROUTE_END_ITERATION=1); flow_corners_violated.rpt has its last hold
# path edited to -0.0421 ns.
def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def split(text):
    """Cut a corner report into its head and its '==== ' sections, in order."""
    parts = text.split("\n==== ")
    return parts[0], ["==== " + part for part in parts[1:]]


def reorder(text, first):
    """Move the sections whose titles start with first ahead of the others."""
    head, parts = split(text)
    ahead = [part for part in parts if part.startswith(f"==== {first}")]
    rest = [part for part in parts if not part.startswith(f"==== {first}")]
    return "\n".join([head] + ahead + rest)


def swap_corners(text):
    return text.replace("==== slow", "==== @").replace("==== fast", "==== slow").replace("==== @", "==== fast")


def drop(text, title):
    head, parts = split(text)
    return "\n".join([head] + [part for part in parts if not part.startswith(f"==== {title}\n")])


# ---------------------------------------------------------------- slack

def test_met_corners():
    setup, hold, each = flow_figures.corner_slacks(case("flow_corners.rpt"))
    assert each == {"slow": (14.965, 0.2761), "fast": (15.582, 0.1164)}
    assert (setup, hold) == (14.965, 0.1164)


def test_negative_slack_read_as_negative():
    setup, hold, each = flow_figures.corner_slacks(case("flow_corners_violated.rpt"))
    assert hold == -0.0421
    assert each["fast"][1] == -0.0421
    assert setup == 14.965


@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_corner_in_either_order(first):
    text = reorder(case("flow_corners.rpt"), first)
    assert flow_figures.corner_slacks(text)[:2] == (14.965, 0.1164)
    swapped = reorder(swap_corners(case("flow_corners.rpt")), first)
    setup, hold, each = flow_figures.corner_slacks(swapped)
    assert each == {"slow": (15.582, 0.1164), "fast": (14.965, 0.2761)}
    assert (setup, hold) == (14.965, 0.1164)


def test_worst_path_group_in_a_section():
    # the setup sections hold a recovery path of the asynchronous group as well
    text = case("flow_corners.rpt")
    assert text.count("Path Group: asynchronous") >= 2
    assert flow_figures.worst_slack(["   3.5000   slack (MET)", "   1.2500   slack (MET)"], "t") == 1.25
    assert flow_figures.worst_slack(["   1.2500   slack (MET)", "   3.5000   slack (MET)"], "t") == 1.25


@pytest.mark.parametrize("title", ["fast hold", "slow setup", "units", "check_setup", "end"])
def test_missing_section_fails(title):
    text = drop(case("flow_corners.rpt"), title)
    with pytest.raises(ReportError):
        flow_figures.corner_slacks(text)


def test_corner_without_paths_fails():
    text = case("flow_corners.rpt").replace("==== fast setup\n", "==== fast setup\nNo paths found.\n==== spare\n")
    with pytest.raises(ReportError, match="no timed path"):
        flow_figures.corner_slacks(text)


def test_slack_marked_against_its_sign_fails():
    text = case("flow_corners.rpt").replace("0.1164   slack (MET)", "0.1164   slack (VIOLATED)")
    with pytest.raises(ReportError, match="marked"):
        flow_figures.corner_slacks(text)


def test_garbled_slack_fails():
    text = case("flow_corners.rpt").replace("0.1164   slack (MET)", "0.11.64   slack (MET)")
    with pytest.raises(ReportError):
        flow_figures.corner_slacks(text)


def test_other_time_unit_fails():
    text = case("flow_corners.rpt").replace(" time 1ns", " time 1ps")
    with pytest.raises(ReportError, match="time unit"):
        flow_figures.corner_slacks(text)


def test_unconstrained_endpoint_fails():
    text = case("flow_corners.rpt").replace("==== check_setup\n",
                                            "==== check_setup\nWarning: There is 1 unconstrained endpoint.\n  ready\n")
    with pytest.raises(ReportError, match="check_setup"):
        flow_figures.corner_slacks(text)


# ---------------------------------------------------------------- routing

def test_clean_route():
    assert flow_figures.route_violations(case("flow_route.log"), "") == 0


def test_route_left_with_violations():
    assert flow_figures.route_violations(case("flow_route_violations.log"), case("flow_route_drc.rpt")) == 31


def test_log_and_drc_report_disagree():
    with pytest.raises(ReportError, match="lists 31"):
        flow_figures.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))
    with pytest.raises(ReportError, match="lists 0"):
        flow_figures.route_violations(case("flow_route_violations.log"), "")


def test_route_cut_short_fails():
    text = case("flow_route.log")
    with pytest.raises(ReportError, match="end of detailed routing"):
        flow_figures.route_violations(text[:text.index("Complete detail routing")], "")
    with pytest.raises(ReportError, match="no violation count"):
        flow_figures.route_violations("", "")


# ---------------------------------------------------------------- derates

def test_derates_kept():
    flow_figures.check_derates(case("flow_final.sdc"))
    with open(os.path.join(ROOT, "flow", "dfo_ctrl.sdc")) as handle:
        flow_figures.check_derates(handle.read())


@pytest.mark.parametrize("line, wrong", [
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.5000"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late -cell_delay 1.0500"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 1.0500"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early -data 0.9500"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 0,95"),
    ("set_timing_derate -early 0.9500", ""),
])
def test_wrong_derate_fails(line, wrong):
    text = case("flow_final.sdc")
    assert text.count(line) == 1
    with pytest.raises(ReportError):
        flow_figures.check_derates(text.replace(line, wrong))


# ---------------------------------------------------------------- command

def run(tmp_path, omit=(), **files):
    """Run main on case files (or texts) written to tmp_path; return (exit code, printed lines)."""
    names = {"corners": "flow_corners.rpt", "route-log": "flow_route.log", "drc": "", "sdc": "flow_final.sdc"}
    names.update(files)
    arguments = []
    for option, name in names.items():
        path = tmp_path / option
        if option not in omit:
            path.write_text(case(name) if name.startswith("flow_") else name)
        arguments += [f"--{option}", str(path)]
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
        code = flow_figures.main(arguments)
    return code, printed.getvalue().splitlines()


def test_prints_three_figures(tmp_path):
    code, lines = run(tmp_path, corners="flow_corners_violated.rpt")
    assert code == 0
    assert lines == ["route_violations = 0", "setup_slack_ns = 14.9650", "hold_slack_ns = -0.0421"]


@pytest.mark.parametrize("missing", ["corners", "route-log", "drc", "sdc"])
def test_missing_report_prints_nothing(tmp_path, missing):
    assert run(tmp_path, omit=[missing]) == (2, [])


def test_failed_reading_prints_nothing(tmp_path):
    assert run(tmp_path, corners="==== units\n time 1ns\n") == (2, [])
