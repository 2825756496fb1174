# ============================================================================
# flowfigures.py  -  flow figures from the corner and router reports
# ============================================================================

import argparse
import re
import sys

CORNER_NAMES = ("setup_slack_ns", "hold_slack_ns", "ff_hold_ns", "cells")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
ROUTER_COUNT = re.compile(rf"\[INFO DRT-0199\]\s+Number of violations = ({NUMBER})\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."


def read_corner(path):
    """Figures that corner.tcl wrote for one corner, every one of them present."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = LINE.match(line.strip())
            if not match or match.group(1) not in CORNER_NAMES:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in CORNER_NAMES if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def route_violations(log_path, report_path):
    """Violations left by the detailed router, from its report, checked against its log."""
    with open(report_path) as handle:
        report = handle.read()
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if report.strip() and listed == 0:
        raise ValueError(f"{report_path}: no violation entries in a report that is not empty")

    with open(log_path) as handle:
        log = handle.read()
    counts = ROUTER_COUNT.findall(log)
    if not counts or ROUTER_DONE not in log:
        raise ValueError(f"{log_path}: the detailed router did not finish")
    if int(counts[-1]) != listed:
        raise ValueError(f"{log_path}: last count {counts[-1]}, but {report_path} lists {listed}")
    return listed


def combine(slow, fast, violations):
    """Worst slacks over both corners, and the fast corner's flip-flop hold."""
    if slow["cells"] != fast["cells"]:
        raise ValueError(f"the corners count {slow['cells']:.0f} and {fast['cells']:.0f} cells")
    return {
        "setup_slack_ns": min(slow["setup_slack_ns"], fast["setup_slack_ns"]),
        "hold_slack_ns": min(slow["hold_slack_ns"], fast["hold_slack_ns"]),
        "route_violations": violations,
        "ff_hold_fast_ns": fast["ff_hold_ns"],
        "cells": int(fast["cells"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    args = parser.parse_args(argv)

    try:
        figures = combine(read_corner(args.slow), read_corner(args.fast),
                          route_violations(args.route_log, args.route_report))
    except (OSError, ValueError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
