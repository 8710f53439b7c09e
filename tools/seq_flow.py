#!/usr/bin/env python3
"""Sequencer flow figures from the OpenROAD flow's reports"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "decant_sequencer"
VARIANT = "base"
DERATES = {"early": 0.95, "late": 1.05}
DETAIL_LINE = re.compile(r"^\s+(srcs|bbox|comment|layer|type)\b")


class ReportError(Exception):
    pass


def log(message):
    print(f"seq_flow: {message}", flush=True)


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def count_route_violations(path):
    """Count the entries of a detailed-route DRC report; any other line fails."""
    count = 0
    in_entry = False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:") and line[len("violation type:"):].strip():
            count += 1
            in_entry = True
        elif in_entry and DETAIL_LINE.match(line):
            continue
        else:
            raise ReportError(f"{path} line {number} is not a violation entry: {line!r}")
    return count


def check_derates(path):
    """The final SDC must still carry the 5 % derates, early and late."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for kind, value in DERATES.items():
        if kind not in found:
            raise ReportError(f"{path} sets no {kind} derate")
        if abs(found[kind] - value) > 1e-6:
            raise ReportError(f"{path} sets the {kind} derate to {found[kind]}, not {value}")


def check_corners(path):
    """The final report must have read both the slow and the fast Liberty."""
    text = read_text(path)
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", text, re.MULTILINE):
            raise ReportError(f"{path} shows no Liberty read for the {corner} corner")


def flow_figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    # route violations, from the router's metrics and its DRC report
    route_json = logs / "5_2_route.json"
    route_metrics = read_metrics(route_json)
    reported = metric(route_metrics, "detailedroute__route__drc_errors", route_json)
    listed = count_route_violations(reports / "5_route_drc.rpt")
    if reported != listed:
        raise ReportError(f"the router reports {reported:g} violations but its DRC report lists {listed}")
    log(f"detailed route: {listed} violations")

    # worst slacks of the final report over both corners
    check_corners(logs / "6_report.log")
    check_derates(results / "6_final.sdc")
    final_json = logs / "6_report.json"
    final_metrics = read_metrics(final_json)
    setup = metric(final_metrics, "finish__timing__setup__ws", final_json)
    hold = metric(final_metrics, "finish__timing__hold__ws", final_json)
    log(f"final report, slow and fast corners, 5 % derate: setup {setup:.3f} ns, hold {hold:.3f} ns")
    return {"route_violations": listed, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.work)
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
