#!/usr/bin/env python3
"""Edge-order detector figures from the waveforms of the edge bench."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("clk", "start", "stop", "done", "reqx", "reqy", "sign", "rclr")
WAVES_FILE = "edge_waves.txt"
SKEW_RANGE_NS = (0.04, 1.05)
SIGN_SETTLE_NS = 1.0
COINCIDENT_PS = 1.0
REFERENCE_NS = 0.5
REFERENCE_TOLERANCE_PS = 1.0
RAIL_SHARE = 0.1


class MeasureError(Exception):
    pass


def load_waves(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS):
        raise MeasureError(f"{path} has {table.shape[1]} columns, not {2 * len(COLUMNS)} (time and value of {', '.join(COLUMNS)})")
    if table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} has too few rows or a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0) or any(not np.array_equal(time, table[:, 2 * n]) for n in range(len(COLUMNS))):
        raise MeasureError(f"{path} has time columns that differ or do not rise")
    return {"time": time} | {name: table[:, 2 * n + 1] for n, name in enumerate(COLUMNS)}


def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, interpolated linearly."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    left, right = values[index], values[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def first_after(times, start, end=np.inf):
    found = times[(times > start) & (times < end)]
    return float(found[0]) if found.size else None


def level_between(time, values, start, end):
    """Lowest and highest value from start to end, the ends interpolated."""
    if not time[0] <= start <= end <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns is not inside the run")
    inside = values[(time > start) & (time < end)]
    ends = np.interp([start, end], time, values)
    return float(min(inside.min(initial=np.inf), ends.min())), float(max(inside.max(initial=-np.inf), ends.max()))


def measure(waves, vdd):
    """Per-frame times and the worst figures over the frames."""
    time = waves["time"]
    half = vdd / 2
    edges = {name: (crossings(time, waves[name], half, True), crossings(time, waves[name], half, False))
             for name in COLUMNS}
    frame_starts = edges["clk"][1]
    if frame_starts.size == 0:
        raise MeasureError("CLK never falls")
    frame_ends = np.append(frame_starts[1:], time[-1])
    rail = RAIL_SHARE * vdd

    frames = []
    for number, (begin, end) in enumerate(zip(frame_starts, frame_ends)):
        # The records are cleared from DONE of the frame before until the clear pulse after CLK
        # falls has ended, so the clear of a frame may have begun before its CLK fall.
        clear_end = first_after(edges["rclr"][1], begin, end)
        rises = edges["rclr"][0]
        if waves["rclr"][0] >= half:
            rises = np.insert(rises, 0, time[0])
        clear_start = float(rises[rises < clear_end][-1]) if clear_end is not None and np.any(rises < clear_end) else None
        if clear_start is None or clear_end is None:
            raise MeasureError(f"frame {number}: no clear of the records around CLK falling at {begin * 1e9:.3f} ns")
        start = first_after(edges["start"][0], clear_end, end)
        stop = first_after(edges["stop"][0], clear_end, end)
        if start is None or stop is None:
            if number == len(frame_starts) - 1:
                break
            raise MeasureError(f"frame {number}: START or STOP does not rise after the clear")
        first, second = min(start, stop), max(start, stop)
        reqx = first_after(edges["reqx"][0], clear_start, end)
        reqy = first_after(edges["reqy"][0], clear_start, end)
        done = first_after(edges["done"][0], second, end)
        if reqx is None or reqy is None:
            raise MeasureError(f"frame {number}: REQX or REQY never rises")
        if done is None:
            raise MeasureError(f"frame {number}: DONE never rises after the second edge")
        interval = stop - start

        # REQX and REQY must be low when the clear ends, rise once, after their own edge, and stay
        # high until DONE, which clears them for the next frame
        order_error = reqx < first or reqy < second
        order_error |= abs(interval) * 1e9 >= SKEW_RANGE_NS[0] and reqy < reqx
        for name, rise in (("reqx", reqx), ("reqy", reqy)):
            _, standing = level_between(time, waves[name], clear_end, clear_end)
            low, _ = level_between(time, waves[name], rise + 0.2e-9, done)
            order_error |= standing > rail or low < vdd - rail

        # SIGN is cleared, follows the order before DONE, and stays put from DONE to the next clock fall
        cleared, _ = level_between(time, waves["sign"], clear_end + 0.2e-9, min(first, clear_end + 0.5e-9))
        before_done = level_between(time, waves["sign"], second + SIGN_SETTLE_NS * 1e-9, done)
        held = level_between(time, waves["sign"], done + 0.2e-9, end)
        sign_error = cleared > rail
        coincident = abs(interval) * 1e12 < COINCIDENT_PS
        for low, high in (before_done, held):
            if coincident:
                sign_error |= not (high < rail or low > vdd - rail)
            elif interval < 0:
                sign_error |= low < vdd - rail
            else:
                sign_error |= high > rail
        sign_error |= abs(held[1] - held[0]) > rail

        frames.append({"frame": number, "interval": interval, "start": start, "stop": stop, "reqx": reqx,
                       "reqy": reqy, "skew": (reqy - reqx) - abs(interval), "clear": clear_end - begin,
                       "sign_error": bool(sign_error), "order_error": bool(order_error)})

    if not frames:
        raise MeasureError("no complete frame")
    ranged = [row for row in frames if SKEW_RANGE_NS[0] <= abs(row["interval"]) * 1e9 <= SKEW_RANGE_NS[1]]
    if not any(row["interval"] > 0 for row in ranged) or not any(row["interval"] < 0 for row in ranged):
        raise MeasureError("the frames do not cover both signs of the interval")
    zero = [row for row in frames if abs(row["interval"]) * 1e12 < COINCIDENT_PS]
    figures = {
        "skew_ps": max(abs(row["skew"]) for row in ranged) * 1e12,
        "sign_errors": int(sum(row["sign_error"] for row in frames)),
        "order_errors": int(sum(row["order_error"] for row in frames)),
        "clear_ns": max(row["clear"] for row in frames) * 1e9,
    }
    for name, sign in (("start_first_skew_ps", 1), ("stop_first_skew_ps", -1)):
        figures[name] = reference_skew(frames, sign) * 1e12
    if zero:
        figures["zero_skew_ps"] = max((row["reqy"] - row["reqx"] for row in zero), key=abs) * 1e12
    return frames, figures


def reference_skew(frames, sign):
    """Mean signed error of the frames of one order at |T| = REFERENCE_NS, sign +1 for START first."""
    chosen = [row["skew"] for row in frames
              if abs(sign * row["interval"] - REFERENCE_NS * 1e-9) * 1e12 < REFERENCE_TOLERANCE_PS]
    if not chosen:
        order = "START" if sign > 0 else "STOP"
        raise MeasureError(f"no frame with {order} first at |T| = {REFERENCE_NS} ns")
    return float(np.mean(chosen))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    path = Path(folder) / WAVES_FILE
    print(f"edge_measure: reading {path}")
    waves = load_waves(path)
    frames, figures = measure(waves, float(vdd))
    for row in frames:
        print(f"edge_measure: frame {row['frame']}: T {row['interval'] * 1e9:+.3f} ns, REQY-REQX-|T| {row['skew'] * 1e12:+.2f} ps,"
              f" clear ends {row['clear'] * 1e9:.3f} ns after CLK, sign {'wrong' if row['sign_error'] else 'ok'},"
              f" order {'wrong' if row['order_error'] else 'ok'}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {round(value, 3) + 0.0:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"edge_measure: error: {error}", file=sys.stderr)
        sys.exit(1)
