#!/usr/bin/env python3
"""Violations and corner slack of the sequencer's flow, read from the ORFS reports."""

import argparse
import json
import re
import sys
from pathlib import Path

SECTION = re.compile(r"^== corner (\S+) path_delay (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
DRC_MARKER = "violation type:"

# The flow's own worst slacks are printed to 4 digits, ours to 3
AGREEMENT_NS = 0.002


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics table")
    return metrics


def metric(metrics, name, path):
    if name not in metrics:
        raise ReportError(f"{path} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path} gives {name} as {value!r}, not a number")
    return value


def count_drc_markers(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith(DRC_MARKER))


def corner_slacks(text, corners):
    """Worst slack of each corner and delay type, as {(corner, 'max'|'min'): ns}."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line == "== end":
            section = None
            continue
        if line.startswith("=="):
            match = SECTION.match(line)
            if not match:
                raise ReportError(f"line {number} is not a section header: {line!r}")
            section = (match[1], match[2])
            if section in slacks:
                raise ReportError(f"section {section} appears twice")
            slacks[section] = None
            continue
        if section is None:
            if line.strip():
                raise ReportError(f"line {number} lies outside any section: {line!r}")
            continue
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"line {number} has a slack that cannot be read: {line!r}")
            value = float(match[1])
            worst = slacks[section]
            slacks[section] = value if worst is None else min(worst, value)
            continue
        match = CORNER.match(line)
        if match and match[1] != section[0]:
            raise ReportError(f"line {number} is a {match[1]} path in the {section[0]} section")

    if "== end" not in text.splitlines():
        raise ReportError("the corner report is cut short (no end line)")
    for corner in corners:
        for delay in ("max", "min"):
            if (corner, delay) not in slacks:
                raise ReportError(f"no section for corner {corner}, path_delay {delay}")
            if slacks[(corner, delay)] is None:
                raise ReportError(f"no path in the section for corner {corner}, path_delay {delay}")
    return slacks


def figures(reports, logs, corners=("slow", "fast")):
    reports = Path(reports)
    logs = Path(logs)

    # Routing and antenna
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc_errors = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets", route_path)
    markers = count_drc_markers(read_text(reports / "5_route_drc.rpt"))
    if markers != drc_errors:
        raise ReportError(
            f"5_route_drc.rpt lists {markers} violations but the route metrics give {drc_errors}")
    if drc_errors < 0 or antenna_nets < 0:
        raise ReportError("the route metrics hold a negative count")

    # Slack at each corner
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"), corners)
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    for delay, name in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        flow_worst = metric(final, name, final_path)
        ours = min(slacks[(corner, delay)] for corner in corners)
        if abs(flow_worst - ours) > AGREEMENT_NS:
            raise ReportError(
                f"the corner report's worst {delay} slack {ours} ns differs from the flow's {name} {flow_worst} ns")

    return {
        "violations": int(drc_errors + antenna_nets),
        **{f"slack_{corner}_ns": min(slacks[(corner, "max")], slacks[(corner, "min")]) for corner in corners},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="ORFS reports folder of the run")
    parser.add_argument("logs", help="ORFS logs folder of the run")
    args = parser.parse_args(argv)
    try:
        result = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
