# ----------------------------------------------------------------------------
# flow_report.py  Figures of the decoder's stock-flow run
# ----------------------------------------------------------------------------
"""Run as `python3 -m ladder_pulse.flow_report --run RUN_FOLDER`, or with the three reports
`python3 -m ladder_pulse.flow_report ROUTE_JSON DRC_LYRDB SLACK_REPORT`.

The three inputs are the flow's own reports of the final design:

- ROUTE_JSON, logs/.../5_2_route.json: the detailed router's metrics, with its
  DRC count after the last iteration and the nets that break the antenna rule.
- DRC_LYRDB, reports/.../6_drc.lyrdb: KLayout's DRC of 6_final.gds (make drc).
- SLACK_REPORT, reports/.../6_corner_slack.rpt: report_checks -format end at
  each corner on 6_final.odb with the flow's RCX parasitics (flow/corner_slack.tcl).

A run folder is read only when flow/run.sh finished it: its stamp flow.done
lists the SHA-256 of each input, and each must match the file as it is now.
"""

import hashlib
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ladder_pulse import MeasurementError

CORNERS = ("slow", "fast")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

CORNER_LINE = re.compile(r"corner (\S+)$")
GROUP_LINE = re.compile(r"(min_delay/hold|max_delay/setup) group \S+$")
ENDPOINT_LINE = re.compile(r"(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                           r"\s+(?P<slack>-?\d+\.\d+) \((?:MET|VIOLATED)\)$")
HEADER_LINE = re.compile(r"(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}

STAMP = "flow.done"
STAMP_LINE = re.compile(r"(?P<digest>[0-9a-f]{64})  (?P<path>\S+)$")
DESIGN = "sky130hd/lp_decode/base"
FINAL = ("6_final.v", "6_final.gds")

# Columns are printed to 4 digits, so the slack may differ from the
# difference of the other two by up to 1.5e-4 ns.
ROUNDING_NS = 1e-3


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    return text


# ---------------------------------------------------------------- violations
def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path} holds no metrics")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasurementError(f"{path} has no count {key}")
        total += value
    return total


def drc_violations(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError(f"{path} has no items section")
    return sum(1 for child in items if child.tag == "item")


# ---------------------------------------------------------------- slack
def corner_slacks(path):
    slacks = {}
    corner = check = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if not line or HEADER_LINE.match(line):
            continue

        if match := CORNER_LINE.match(line):
            corner = match.group(1)
            if corner in slacks:
                raise MeasurementError(f"{where}: corner {corner} again")
            slacks[corner] = {}
            check = None
            continue

        if match := GROUP_LINE.match(line):
            if corner is None:
                raise MeasurementError(f"{where}: path group outside a corner")
            check = CHECKS[match.group(1)]
            continue

        match = ENDPOINT_LINE.match(line)
        if match is None:
            raise MeasurementError(f"{where}: unread line '{line}'")
        if check is None:
            raise MeasurementError(f"{where}: endpoint outside a path group")
        required, actual, slack = (float(match.group(name)) for name in ("required", "actual", "slack"))
        expected = required - actual if check == "setup" else actual - required
        if not math.isfinite(slack) or abs(slack - expected) > ROUNDING_NS:
            raise MeasurementError(f"{where}: slack {slack} does not match its times")
        slacks[corner][check] = min(slack, slacks[corner].get(check, math.inf))

    for corner in CORNERS:
        for check in CHECKS.values():
            if check not in slacks.get(corner, {}):
                raise MeasurementError(f"{path} has no {check} slack at corner {corner}")
    return slacks


def worst_slack(slacks, corner):
    return min(slacks[corner].values())


# ---------------------------------------------------------------- figures
def figures(route_json, drc_lyrdb, slack_report):
    slacks = corner_slacks(slack_report)
    return {
        "violations":    route_violations(route_json) + drc_violations(drc_lyrdb),
        "slack_slow_ns": worst_slack(slacks, "slow"),
        "slack_fast_ns": worst_slack(slacks, "fast"),
    }


# ---------------------------------------------------------------- run folder
def check_stamp(run, root):
    """Fail unless the run's stamp is there and each input still has its digest."""
    lines = read_text(Path(run) / STAMP).splitlines()
    for number, line in enumerate(lines, 1):
        match = STAMP_LINE.match(line)
        if match is None:
            raise MeasurementError(f"{run}/{STAMP}:{number}: unread line '{line}'")
        source = Path(root) / match.group("path")
        if not source.is_file():
            raise MeasurementError(f"{run}/{STAMP}: input {match.group('path')} is missing")
        if hashlib.sha256(source.read_bytes()).hexdigest() != match.group("digest"):
            raise MeasurementError(f"the flow run in {run} predates the change to {match.group('path')}")


def run_figures(run, root="."):
    """Figures of a finished flow run of today's inputs."""
    run = Path(run)
    if not run.is_dir():
        raise MeasurementError(f"no flow run {run}")
    check_stamp(run, root)
    for name in FINAL:
        path = run / "results" / DESIGN / name
        if not path.is_file() or path.stat().st_size == 0:
            raise MeasurementError(f"the flow run in {run} has no {name}")
    return figures(run / "logs" / DESIGN / "5_2_route.json", run / "reports" / DESIGN / "6_drc.lyrdb",
                   run / "reports" / DESIGN / "6_corner_slack.rpt")


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "--run":
            values = run_figures(arguments[1])
        elif len(arguments) == 3:
            values = figures(*arguments)
        else:
            sys.exit("usage: python3 -m ladder_pulse.flow_report --run RUN_FOLDER | ROUTE_JSON DRC_LYRDB SLACK_REPORT")
    except MeasurementError as error:
        sys.exit(f"flow_report: {error}")
    print(f"violations = {values['violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
