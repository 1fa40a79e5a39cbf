#!/usr/bin/env python3
# ============================================================================
# figures.py   slack and route violations from the sequencer flow
# ============================================================================
import argparse
import json
import math
import re
import sys

SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.MULTILINE)
ROUTE_METRIC = "detailedroute__route__drc_errors"

# Lines of the detailed router's DRC report, one block for each violation
VIOLATION_LINE = re.compile(r"^violation type: \S.*$")
SOURCE_LINE = re.compile(r"^\s+srcs:.*$")
BOX_LINE = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from error


def worst_slack(text, side, name="report"):
    """The one 'worst slack max|min' figure of an OpenSTA report, in ns."""
    values = [value for found, value in SLACK_LINE.findall(text) if found == side]
    if len(values) != 1:
        raise FigureError(f"{name}: {len(values)} 'worst slack {side}' lines, expected one")
    try:
        slack = float(values[0])
    except ValueError as error:
        raise FigureError(f"{name}: worst slack {side} '{values[0]}' is no number") from error
    if not math.isfinite(slack):
        raise FigureError(f"{name}: worst slack {side} is {values[0]}, so nothing was timed")
    return slack


def worst_over_corners(reports, side):
    """The lowest slack of one side over {corner: report text}."""
    if not reports:
        raise FigureError("no corner reports")
    return min(worst_slack(text, side, corner) for corner, text in reports.items())


def count_violations(text, name="DRC report"):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION_LINE.match(line):
            count += 1
        elif not (SOURCE_LINE.match(line) or BOX_LINE.match(line)) or count == 0:
            raise FigureError(f"{name}:{number}: unexpected line '{line.strip()}'")
    return count


def route_violations(metrics_text, report_text):
    """The router's final violation count, which its report must confirm."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FigureError(f"route metrics: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"route metrics: {ROUTE_METRIC} is {value!r}")
    listed = count_violations(report_text)
    if listed != value:
        raise FigureError(f"route metrics give {value} violations, the DRC report lists {listed}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the flow bench's figures.")
    parser.add_argument("--slow", required=True, help="OpenSTA report at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA report at the fast corner")
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--route-drc", required=True, help="DRC report of detailed routing")
    args = parser.parse_args(argv)

    try:
        reports = {"slow": read_text(args.slow), "fast": read_text(args.fast)}
        setup = worst_over_corners(reports, "max")
        hold = worst_over_corners(reports, "min")
        violations = route_violations(read_text(args.route_metrics), read_text(args.route_drc))
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
