#!/usr/bin/env python3
"""Place and route the converter logic through ORFS on sky130hd."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN = "tdc_logic"
PLATFORM = "sky130hd"

STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]

VIOLATION_LINE = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
SLACK_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws")


class ReportError(Exception):
    pass


def worst_slacks(text):
    """Setup and hold slack in ns from the finish metrics, worst over the flow's corners."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"unreadable metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("metrics are not a table")
    slacks = []
    for key in SLACK_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"no number under {key}")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{key} = {value} is not a timed path")
        slacks.append(float(value))
    return tuple(slacks)


def route_violations(text):
    """Violation count of the last detailed-route iteration."""
    counts = VIOLATION_LINE.findall(text)
    if not counts:
        raise ReportError("no 'Number of violations' line")
    if not counts[-1].isdigit():
        raise ReportError(f"unreadable violation count '{counts[-1]}'")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_step(step, environment):
    log = WORK / f"{step}.log"
    print(f"flow: {step} (log {log})", flush=True)
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"PROJECT_ROOT={ROOT}", step]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        print(read(log)[-3000:], file=sys.stderr)
        raise ReportError(f"step {step} failed with exit code {result.returncode}")


def main():
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1

    # Start from an empty work area
    subprocess.run(["rm", "-rf", str(WORK)], check=True)
    WORK.mkdir(parents=True)

    try:
        for step in STEPS:
            run_step(step, environment)

        # Read the final figures
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        setup, hold = worst_slacks(read(logs / "6_report.json"))
        violations = route_violations(read(logs / "5_2_route.log"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
