#!/usr/bin/env python3
"""Figures of bench flow from the timing logs of both corners and the route report.

usage: figures.py SLOW_LOG FAST_LOG ROUTE_JSON
"""

import json
import re
import sys

SLACK = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?[0-9]+(?:\.[0-9]+)?)$")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def slacks(path):
    found = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    for line in lines:
        match = SLACK.match(line.strip())
        if match:
            if match.group(1) in found:
                fail(f"{path} gives {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            fail(f"no {name} in {path}")
    return found


def route_violations(path):
    try:
        count = json.load(open(path))["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no detailed-route violation count in {path}: {error}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        fail(f"detailed-route violation count in {path} is {count!r}")
    return count


def main():
    if len(sys.argv) != 4:
        fail("usage: figures.py SLOW_LOG FAST_LOG ROUTE_JSON")
    corners = [slacks(path) for path in sys.argv[1:3]]
    violations = route_violations(sys.argv[3])
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {min(corner[name] for corner in corners):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
