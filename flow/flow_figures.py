#!/usr/bin/env python3
# ============================================================================
# flow_figures.py        Routing violations and slack from the flow
# ============================================================================
"""Print route_violations, setup_slack_ns and hold_slack_ns from an ORFS run.

The slacks are the worst over every corner of the per-corner report that
flow/corners.tcl writes at the end of the flow. Exits with 2, printing no
figure, when a report is missing, cut short or unreadable.
"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# Early and late factors on cell and net delays; write_sdc joins equal ones
DERATES = {("early", "cell_delay"): 0.95, ("early", "net_delay"): 0.95,
           ("late", "cell_delay"): 1.05, ("late", "net_delay"): 1.05}
DERATE_KINDS = ("cell_delay", "net_delay", "cell_check")

SECTION = re.compile(r"^==== (.+?)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_DONE = "Complete detail routing."


class ReportError(Exception):
    """A report is missing, incomplete or unreadable."""


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def sections(text):
    """Split the corner report at its '==== title' lines; return {title: [lines]}."""
    found = {}
    title = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            title = match[1]
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def worst_slack(lines, title):
    """Least slack of the paths in one section, in the report's unit."""
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"unreadable slack line in '{title}': {line.strip()}")
        try:
            value = float(match[1])
        except ValueError:
            raise ReportError(f"unreadable slack in '{title}': {match[1]}") from None
        if not math.isfinite(value):
            raise ReportError(f"slack {match[1]} in '{title}'")
        if (match[2] == "VIOLATED") != (value < 0):
            raise ReportError(f"slack {value} marked {match[2]} in '{title}'")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"no timed path in '{title}'")
    return min(slacks)


def corner_slacks(text, corners=CORNERS):
    """Return (worst setup, worst hold) in ns over the corners, and each corner's pair."""
    found = sections(text)
    for title in ("units", "check_setup", "end"):
        if title not in found:
            raise ReportError(f"the corner report has no '{title}' section")

    units = [line.split() for line in found["units"]]
    if ["time", "1ns"] not in units:
        raise ReportError("the corner report's time unit is not 1ns")

    warnings = [line.strip() for line in found["check_setup"] if line.strip()]
    if warnings:
        raise ReportError(f"check_setup: {warnings[0]}")

    each = {}
    for corner in corners:
        pair = []
        for check in ("setup", "hold"):
            title = f"{corner} {check}"
            if title not in found:
                raise ReportError(f"the corner report has no '{title}' section")
            pair.append(worst_slack(found[title], title))
        each[corner] = tuple(pair)
    setup = min(pair[0] for pair in each.values())
    hold = min(pair[1] for pair in each.values())
    return setup, hold, each


def route_violations(route_log, drc_report):
    """Violations left by detailed routing; its log and its DRC report must agree."""
    counts = []
    done = False
    for line in route_log.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            counts.append(int(match[1]))
            done = False
        elif ROUTE_DONE in line:
            done = True
    if not counts:
        raise ReportError("the routing log gives no violation count")
    if not done:
        raise ReportError("the routing log does not reach the end of detailed routing")

    listed = sum(1 for line in drc_report.splitlines() if VIOLATION.match(line))
    if listed != counts[-1]:
        raise ReportError(f"the routing log counts {counts[-1]} violations, its DRC report lists {listed}")
    return counts[-1]


def check_derates(sdc):
    """The final SDC must still hold the 5% early and late derates on whole paths."""
    found = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word[1:] for word in words[1:-1] if word.startswith("-")}
        edges = flags & {"early", "late"}
        if len(words) < 3 or len(edges) != 1 or flags - edges - set(DERATE_KINDS) \
                or len(flags) != len(words) - 2:
            raise ReportError(f"unexpected derate in the final SDC: {line.strip()}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"unreadable derate in the final SDC: {line.strip()}") from None
        edge = edges.pop()
        for kind in (flags & set(DERATE_KINDS)) or {"cell_delay", "net_delay"}:
            found[(edge, kind)] = factor
    for (edge, kind), factor in DERATES.items():
        if (edge, kind) not in found or abs(found[(edge, kind)] - factor) > 1e-6:
            raise ReportError(f"the final SDC has no -{edge} -{kind} derate of {factor}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", type=Path, required=True, help="6_corners.rpt from flow/corners.tcl")
    parser.add_argument("--route-log", type=Path, required=True, help="the flow's 5_2_route.log")
    parser.add_argument("--drc", type=Path, required=True, help="the flow's 5_route_drc.rpt")
    parser.add_argument("--sdc", type=Path, required=True, help="the flow's 6_final.sdc")
    options = parser.parse_args(argv)
    try:
        violations = route_violations(read(options.route_log, "routing log"), read(options.drc, "DRC report"))
        check_derates(read(options.sdc, "final SDC"))
        setup, hold, each = corner_slacks(read(options.corners, "corner report"))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 2
    for corner, (corner_setup, corner_hold) in each.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
