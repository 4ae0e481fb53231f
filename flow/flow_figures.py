#!/usr/bin/env python3
"""Slack and violations of the routed kird_ctrl, for the flow bench."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRC_METRIC = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^== (\S+)(?: (\S+))?\s*$", re.M)
NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s*$")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")


class FlowReportError(Exception):
    pass


def sections(text):
    """Map each '== NAME [CORNER]' header of the check log to the text below it."""
    found = {}
    headers = list(SECTION.finditer(text))
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        key = header.group(1) if header.group(2) is None else (header.group(1), header.group(2))
        if key in found:
            raise FlowReportError(f"section {header.group(0).strip()!r} appears twice")
        found[key] = text[header.end():end]
    return found


def slack(body, where):
    """Worst slack over the path groups of one report_checks -format slack_only table."""
    lines = body.strip().splitlines()
    header = next((index for index, line in enumerate(lines) if line.split() == ["Group", "Slack"]), None)
    if header is None or header + 1 >= len(lines) or not re.fullmatch(r"-{10,}", lines[header + 1].strip()):
        raise FlowReportError(f"{where}: no slack table")
    values = []
    for line in lines[header + 2:]:
        if not line.strip():
            break
        row = SLACK_ROW.match(line.strip())
        if not row:
            raise FlowReportError(f"{where}: unreadable row {line.strip()!r}")
        values.append(float(row.group(2)))
    if not values:
        raise FlowReportError(f"{where}: the slack table is empty")
    return min(values)


def slacks(text):
    """{(check, corner): slack in ns} for setup and hold at both corners."""
    found = sections(text)
    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in found:
                raise FlowReportError(f"no {check} report for the {corner} corner")
            result[check, corner] = slack(found[check, corner], f"{check} {corner}")
    return result


def worst(values, check):
    return min(values[check, corner] for corner in CORNERS)


def antenna_nets(text):
    found = sections(text)
    if "antennas" not in found:
        raise FlowReportError("no antenna report")
    counts = ANTENNA_NETS.findall(found["antennas"])
    if len(counts) != 1:
        raise FlowReportError(f"expected one antenna net count, found {len(counts)}")
    return int(counts[0])


def drc_errors(metrics_text, where):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{where}: not JSON ({error})") from None
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError(f"{where}: no count {DRC_METRIC}")
    return value


def figures(check_log, route_metrics, where="route metrics"):
    values = slacks(check_log)
    drc = drc_errors(route_metrics, where)
    antennas = antenna_nets(check_log)
    return {
        "corners": values,
        "drc": drc,
        "antennas": antennas,
        "setup_slack_ns": worst(values, "setup"),
        "hold_slack_ns": worst(values, "hold"),
        "violations": drc + antennas,
    }


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return path.read_text()


def run_check(results, log_path):
    environment = dict(os.environ, FLOW_RESULTS=str(results))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "flow/flow_check.tcl"],
            stdout=log, stderr=subprocess.STDOUT, env=environment)
    if status.returncode != 0:
        raise FlowReportError(f"openroad exited with {status.returncode}, see {log_path}")
    return read(log_path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow", help="the flow's WORK_HOME")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args()

    design = Path("sky130hd/kird_ctrl/base")
    results = Path(args.work) / "results" / design
    metrics = Path(args.work) / "logs" / design / "5_2_route.json"
    try:
        if not (results / "6_final.odb").is_file():
            raise FlowReportError(f"{results / '6_final.odb'}: no such file, run make ctrl")
        Path(args.out).mkdir(parents=True, exist_ok=True)
        check_log = run_check(results, Path(args.out) / "flow_check.log")
        found = figures(check_log, read(metrics), str(metrics))
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {found['corners']['setup', corner]:.3f} ns, "
              f"hold slack {found['corners']['hold', corner]:.3f} ns")
    print(f"routing DRC errors {found['drc']}, antenna nets {found['antennas']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
