#!/usr/bin/env python3
"""Route violations and worst slacks, read from the stock flow's own reports."""

import argparse
import re
import sys

VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_COMPLETE = "[INFO DRT-0198] Complete detail routing."
VIOLATION_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SECTION_TITLE = re.compile(r"^finish (.+)$", re.MULTILINE)
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)

# OpenSTA prints two decimals, so a violation of a few picoseconds reads -0.00. We report it as
# -0.001 ns to keep it failing.
SMALLEST_VIOLATION_NS = -0.001


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    counts = VIOLATION_COUNT.findall(route_log)
    if not counts:
        raise ReportError("the router's log gives no violation count")
    if ROUTE_COMPLETE not in route_log:
        raise ReportError("the router's log does not end in a completed detail route")
    violations = int(counts[-1])

    listed = len(VIOLATION_ENTRY.findall(drc_report))
    if listed != violations:
        raise ReportError(f"the router's log leaves {violations} violations but its DRC report lists {listed}")
    return violations


def section(report, title):
    """Text of one titled section of the final report."""
    titles = list(SECTION_TITLE.finditer(report))
    for index, match in enumerate(titles):
        if match.group(1).strip() == title:
            end = titles[index + 1].start() if index + 1 < len(titles) else len(report)
            return report[match.end():end]
    raise ReportError(f"the final report has no section '{title}'")


def worst_slack(text, title):
    """Lowest slack over the paths of one section, one path for each path group."""
    slacks = []
    for value, verdict in SLACK_LINE.findall(text):
        try:
            slack = float(value)
        except ValueError as error:
            raise ReportError(f"'{value}' in '{title}' is not a slack") from error
        if verdict == "MET" and slack < 0:
            raise ReportError(f"'{title}' calls a slack of {value} ns met")
        if verdict == "VIOLATED":
            if slack > 0:
                raise ReportError(f"'{title}' calls a slack of {value} ns violated")
            slack = min(slack, SMALLEST_VIOLATION_NS)
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"'{title}' holds no slack")
    return min(slacks)


def timing(report, corners):
    """Worst setup and hold slack in ns over every corner of the final report."""
    named = set(CORNER_LINE.findall(report))
    missing = [corner for corner in corners if corner not in named]
    if missing:
        raise ReportError(f"the final report never names corner {', '.join(missing)}")

    setup = worst_slack(section(report, "report_checks -path_delay max"), "report_checks -path_delay max")
    hold = worst_slack(section(report, "report_checks -path_delay min"), "report_checks -path_delay min")
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="detailed router's log (5_2_route.log)")
    parser.add_argument("--drc-report", required=True, help="detailed router's DRC report (5_route_drc.rpt)")
    parser.add_argument("--final-report", required=True, help="final timing report (6_finish.rpt)")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read_text(args.route_log), read_text(args.drc_report))
        setup, hold = timing(read_text(args.final_report), args.corners)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
