#!/usr/bin/env python3
"""Print the sequencer flow's violations and worst slack from its reports."""

import json
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def read_corner_report(path):
    """Every line of our own final report is NAME = NUMBER."""
    if not path.is_file():
        fail(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(\w+) = " + NUMBER, line.strip())
        if not found:
            fail(f"{path.name}: can't read '{line}'")
        values[found.group(1)] = float(found.group(2))
    return values


def route_drc_count(reports, logs):
    """Violations left by the detailed router, from its report and its metrics, which must agree."""
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            fail(f"{path} is missing")
    # each violation is a line "violation type: ..." followed by indented lines of detail
    lines = report.read_text().splitlines()
    listed = sum(1 for line in lines if line.startswith("violation type:"))
    unread = [line for line in lines if line.strip() and not re.match(r"violation type:|\s", line)]
    if unread:
        fail(f"{report.name}: can't read '{unread[0]}'")
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if counted is None:
        fail(f"{metrics.name} has no detailedroute__route__drc_errors")
    if int(counted) != listed:
        fail(f"the router counts {counted} violations and {report.name} lists {listed}")
    return listed


def main():
    if len(sys.argv) != 2:
        fail("usage: figures.py WORK_HOME")
    work = Path(sys.argv[1])
    reports = work / "reports/ihp-sg13g2/scrib_seq/base"
    logs = work / "logs/ihp-sg13g2/scrib_seq/base"
    corners = read_corner_report(reports / "6_scrib_corners.rpt")

    needed = ["antenna_nets", "unrouted_nets"]
    slacks = [f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in ("slow", "fast")]
    missing = [name for name in needed + slacks if name not in corners]
    if missing:
        fail(f"6_scrib_corners.rpt lacks {', '.join(missing)}")

    drc = route_drc_count(reports, logs)
    antenna = int(corners["antenna_nets"])
    unrouted = int(corners["unrouted_nets"])
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {drc + antenna + unrouted}")

    for name in slacks:
        print(f"{name} = {corners[name]:.4f}")
    print(f"worst_slack_ns = {min(corners[name] for name in slacks):.4f}")


if __name__ == "__main__":
    main()
