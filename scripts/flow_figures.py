#!/usr/bin/env python3
"""Figures of the decoder's ORFS run: violations left after the detailed route, and the worst setup
and hold slacks of the OpenSTA reports at both Liberty corners."""

import argparse
import math
import pathlib
import re
import sys


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"the route log holds no {what}")
    return int(found[-1])


def violations(route_log, drc_report):
    """Routing DRC violations and antenna nets after the detailed route. The router's last count
    must agree with the entries of its DRC report."""
    routed = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "count of routing violations")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if drc_report.strip() and not listed:
        raise ReportError("the DRC report lists no violation in a form this script reads")
    if listed != routed:
        raise ReportError(f"the DRC report lists {listed} violations, the route log {routed}")
    return routed + antenna


def slacks(report):
    """(setup, hold) of one corner's report; setup includes recovery and hold includes removal."""
    found = {}
    for side, value in re.findall(r"(?m)^worst slack (max|min) (\S+)\s*$", report):
        if side in found:
            raise ReportError(f"the report gives the worst {side} slack twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise ReportError(f"the worst {side} slack reads {value!r}") from None
        if not math.isfinite(found[side]):
            raise ReportError(f"the worst {side} slack is {value}: nothing is timed")
    if set(found) != {"max", "min"}:
        raise ReportError("the report lacks a worst setup or hold slack")
    if re.search(r"(?mi)^(error|warning)\b", report):
        raise ReportError("OpenSTA reported an error or a warning")
    return found["max"], found["min"]


def worst(reports):
    pairs = [slacks(report) for report in reports]
    if not pairs:
        raise ReportError("no timing report")
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("timing", nargs="+", help="OpenSTA reports, one for each corner")
    options = parser.parse_args()
    try:
        count = violations(read(options.route_log), read(options.drc))
        setup, hold = worst([read(path) for path in options.timing])
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
