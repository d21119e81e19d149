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
CONSTRAINT = ROOT / "flow" / "constraint.sdc"
FINAL_TIMING = ROOT / "flow" / "final_timing.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "tdc_logic"
PLATFORM = "sky130hd"

STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "tap_setup")

VIOLATION_LINE = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
SLACK_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws")
LIBRARY_LINE = re.compile(r"^export\s+(SLOW|FAST)_LIB_FILES\s*=\s*(\S+)\s*$", re.MULTILINE)
TIMING_LINE = re.compile(r"^timing (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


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


def corner_libraries(text, pdk_root):
    """Liberty file of each flow corner from the flow configuration."""
    libraries = {}
    for corner, path in LIBRARY_LINE.findall(text):
        libraries[corner.lower()] = path.replace("$(PDK_ROOT)", pdk_root)
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise ReportError(f"no Liberty file for corner {', '.join(missing)}")
    return libraries


def corner_slacks(text, corner):
    """Worst setup, hold and tap-domain setup slack in ns printed by the timing script."""
    slacks = {}
    for name, check, value in TIMING_LINE.findall(text):
        if name != corner or check not in CHECKS:
            raise ReportError(f"unexpected timing line for {name} {check}")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unreadable {check} slack '{value}' at {corner}") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"{check} slack {value} at {corner} is not a timed path")
        slacks[check] = slack
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise ReportError(f"no {', '.join(missing)} slack at {corner}")
    return slacks


def worst_over_corners(per_corner):
    """Smallest slack of each check over the corners."""
    if set(per_corner) != set(CORNERS):
        raise ReportError(f"corners timed: {sorted(per_corner)}, expected {list(CORNERS)}")
    return {check: min(per_corner[corner][check] for corner in CORNERS) for check in CHECKS}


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


def time_corner(corner, liberty, results, environment):
    log = WORK / f"timing_{corner}.log"
    print(f"flow: routed timing at the {corner} corner (log {log})", flush=True)
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not Path(path).is_file():
            raise ReportError(f"missing {path}")
    corner_environment = dict(environment, FLOW_CORNER=corner, FLOW_LIBERTY=str(liberty),
                              FLOW_ODB=str(results / "6_final.odb"),
                              FLOW_SPEF=str(results / "6_final.spef"),
                              FLOW_CONSTRAINT=str(CONSTRAINT))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FINAL_TIMING)]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=corner_environment)
    text = read(log)
    if result.returncode != 0 or "[ERROR" in text:
        print(text[-3000:], file=sys.stderr)
        raise ReportError(f"timing at the {corner} corner failed with exit code {result.returncode}")
    return corner_slacks(text, corner)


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

        # Read the flow's own figures
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        results = WORK / "results" / PLATFORM / DESIGN / "base"
        flow_setup, flow_hold = worst_slacks(read(logs / "6_report.json"))
        print(f"flow: slack with both corners loaded, setup {flow_setup:.4f} ns, hold {flow_hold:.4f} ns")
        violations = route_violations(read(logs / "5_2_route.log"))

        # Time the routed layout one corner at a time
        libraries = corner_libraries(read(CONFIG), environment["PDK_ROOT"])
        per_corner = {}
        for corner in CORNERS:
            per_corner[corner] = time_corner(corner, libraries[corner], results, environment)
            print(f"flow: {corner} corner " + ", ".join(
                f"{check} {slack:.4f} ns" for check, slack in per_corner[corner].items()), flush=True)
        worst = worst_over_corners(per_corner)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"tap_setup_slack_ns = {worst['tap_setup']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
