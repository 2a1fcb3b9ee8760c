import json
import math
import re
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
UNITS_LINE = re.compile(r"^\s*time 1ns\s*$", re.MULTILINE)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)

# slacks this large mean no path was timed
UNCONSTRAINED_NS = 1e6


class FigureError(Exception):
    pass


def route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read route metrics {path}: {error}")
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path} has no usable {ROUTE_KEY}")
    return count


def corner_slacks(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FigureError(f"cannot read timing log {path}: {error}")
    if not UNITS_LINE.search(text):
        raise FigureError(f"{path} does not report time in ns")
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise FigureError(f"{path} reports the {kind} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"{path} has an unreadable {kind} slack {value!r}")
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FigureError(f"{path} has no timed {kind} path")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FigureError(f"{path} has no {kind} slack")
    return found["max"], found["min"]


def figures(route_json, timing_logs):
    if not timing_logs:
        raise FigureError("no timing logs")
    slacks = [corner_slacks(path) for path in timing_logs]
    return (route_violations(route_json),
            min(setup for setup, _ in slacks),
            min(hold for _, hold in slacks))


def main(argv):
    if len(argv) < 3:
        print("usage: figures.py ROUTE_JSON TIMING_LOG...", file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(argv[1], argv[2:])
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
