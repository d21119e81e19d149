"""Wiring capacitance of the drawn ring pair, per ring node and per enable."""

import os
import re
import sys
from pathlib import Path

TAPS = 9
RINGS = ("X", "Y")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MeasureError(Exception):
    """The netlist is missing, garbled or holds no wiring for a net that needs it."""


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasureError(f"unreadable capacitance {text!r}")
    suffix = match.group(2).lower()
    if len(suffix) == 2 and suffix.endswith("f"):
        suffix = suffix[0]
    if suffix and suffix not in SCALE:
        raise MeasureError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def subcircuit_lines(path, cell, seen=None):
    """Lines of subcircuit cell, following .include lines."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    if path.resolve() in seen:
        return None
    seen.add(path.resolve())

    # join continuation lines, then look for the subcircuit or an include
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    inside = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = []
        elif head == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(words)
        elif head in (".include", ".inc"):
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            found = subcircuit_lines(target, cell, seen)
            if found is not None:
                return found
    if inside is not None:
        raise MeasureError(f"subcircuit {cell} in {path} has no .ends")
    return None


def net_wiring(lines):
    """Total capacitance on each net from the capacitors of a subcircuit, in farads."""
    totals = {}
    for words in lines:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line too short: {' '.join(words)}")
        value = parse_value(words[3].split("=")[-1])
        if value < 0:
            raise MeasureError(f"negative capacitance on {words[1]}, {words[2]}")
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def wiring_figures(totals):
    """Node wiring of each ring, its spread, and how far each header enable is from its footer enable."""
    figures = {}
    spreads, mismatches = [], []
    for ring in RINGS:
        nodes = []
        for tap in range(TAPS):
            value = totals.get(f"{ring}{tap}", 0.0)
            if value <= 0:
                raise MeasureError(f"no wiring on ring node {ring}{tap}")
            nodes.append(value * 1e15)
        spread = (max(nodes) - min(nodes)) / min(nodes) * 100
        figures[f"node_min_{ring.lower()}_ff"] = min(nodes)
        figures[f"node_max_{ring.lower()}_ff"] = max(nodes)
        figures[f"node_spread_{ring.lower()}_pct"] = spread
        spreads.append(spread)

        # the header enable against the footer enable, as the local buffers drive them
        pair = []
        for name in (f"{ring.lower()}head", f"{ring.lower()}foot"):
            value = totals.get(name, 0.0)
            if value <= 0:
                raise MeasureError(f"no wiring on gate enable {name}")
            pair.append(value * 1e15)
            figures[f"{name.lower()}_ff"] = value * 1e15
        mismatch = abs(pair[0] - pair[1]) / min(pair) * 100
        figures[f"enable_mismatch_{ring.lower()}_pct"] = mismatch
        mismatches.append(mismatch)
    for name in ("ENX", "ENXB", "ENY", "ENYB", "rst", "RSTB"):
        if name in totals:
            figures[f"{name.lower()}_ff"] = totals[name] * 1e15
    figures["node_max_ff"] = max(figures["node_max_x_ff"], figures["node_max_y_ff"])
    figures["node_spread_pct"] = max(spreads)
    figures["enable_mismatch_pct"] = max(mismatches)
    return figures


def main(argv):
    if len(argv) > 2:
        raise MeasureError("usage: wiring_measure.py [NETLIST]")
    netlist = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
    print(f"reading gro_pair from {netlist}", file=sys.stderr)
    lines = subcircuit_lines(netlist, "gro_pair")
    if lines is None:
        raise MeasureError(f"no subcircuit gro_pair in {netlist}")
    for name, value in wiring_figures(net_wiring(lines)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"wiring_measure: {error}", file=sys.stderr)
        sys.exit(1)
