#!/usr/bin/env python3
"""Print the violations and the worst slack at each corner from a finished flow."""
import json
import re
import sys
from pathlib import Path

DESIGN = Path("sky130hd/iritia_seq/base")
DRIVE_METRICS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
]


class ReportError(Exception):
    pass


def last_number(path, pattern):
    """The number in the last line that matches pattern; a missing file or line fails."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    found = re.findall(pattern, path.read_text())
    if not found:
        raise ReportError(f"{path}: no line matches '{pattern}'")
    return float(found[-1])


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    counts = {
        "route_drc": last_number(logs / "5_2_route.log", r"DRT-0199\]\s+Number of violations = (\d+)"),
        "antenna_nets": last_number(logs / "5_2_route.log", r"ANT-0002\] Found (\d+) net violations"),
        "antenna_pins": last_number(logs / "5_2_route.log", r"ANT-0001\] Found (\d+) pin violations"),
        "klayout_drc": last_number(reports / "6_drc_count.rpt", r"^\s*(\d+)\s*$"),
    }
    metrics_path = logs / "6_report.json"
    if not metrics_path.is_file():
        raise ReportError(f"{metrics_path} is missing")
    metrics = json.loads(metrics_path.read_text())
    for key in DRIVE_METRICS:
        if key not in metrics:
            raise ReportError(f"{metrics_path}: no {key}")
        counts[key.split("__")[-1]] = float(metrics[key])

    slack = {}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            slack[f"{check}_slack_{corner}_ns"] = last_number(work / "slack.rpt", rf"{check}_slack_{corner} = (-?[\d.]+)")
    return counts, slack


def main(argv):
    work = Path(argv[1])
    try:
        counts, slack = figures(work)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in {**counts, **slack}.items():
        print(f"{name} = {value:g}")
    print(f"violations = {sum(counts.values()):g}")
    for corner in ("slow", "fast"):
        print(f"slack_{corner}_ns = {min(slack[f'setup_slack_{corner}_ns'], slack[f'hold_slack_{corner}_ns']):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
