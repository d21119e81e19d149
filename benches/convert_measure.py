"""Transfer-curve figures of the converter."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _paired(intervals_ns, codes):
    intervals = _finite_array(intervals_ns, "intervals")
    values = _finite_array(codes, "codes")
    if intervals.size != values.size:
        raise MeasureError(f"{intervals.size} intervals against {values.size} codes")
    if intervals.size < 3:
        raise MeasureError("a line fit needs at least three points")
    if np.unique(intervals).size != intervals.size:
        raise MeasureError("an interval is given twice")
    order = np.argsort(intervals)
    return intervals[order], values[order]


def min_step(intervals_ns, codes):
    """Smallest code increase between neighbouring intervals, in ascending interval order."""
    _, values = _paired(intervals_ns, codes)
    return float(np.min(np.diff(values)))


def line_fit(intervals_ns, codes):
    """Least-squares line code = slope * T + intercept; returns (slope per ns, intercept)."""
    intervals, values = _paired(intervals_ns, codes)
    slope, intercept = np.polyfit(intervals, values, 1)
    return float(slope), float(intercept)


def fit_error(intervals_ns, codes):
    """Largest distance of a code from the straight-line fit, in LSB."""
    intervals, values = _paired(intervals_ns, codes)
    slope, intercept = line_fit(intervals, values)
    return float(np.max(np.abs(values - (slope * intervals + intercept))))


def fitted_step_ps(intervals_ns, codes):
    """Step of the fitted line in ps per code."""
    slope, _ = line_fit(intervals_ns, codes)
    if slope <= 0:
        raise MeasureError("the fitted line does not rise")
    return 1000.0 / slope


def average_current(charges_c, durations_s):
    """Average supply current of several runs from their charge and measured time, in A."""
    charges = _finite_array(charges_c, "charges")
    durations = _finite_array(durations_s, "durations")
    if charges.size != durations.size:
        raise MeasureError("charges and durations differ in number")
    if np.any(durations <= 0):
        raise MeasureError("a measured duration is not positive")
    return float(np.sum(charges) / np.sum(durations))


def parse_figures(text, names):
    """Read 'name = number ...' lines for the given names; every name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        if key not in names:
            continue
        if key in found:
            raise MeasureError(f"{key} appears twice")
        words = value.split()
        try:
            number = float(words[0])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{key} has no number: {value.strip()!r}") from error
        if not math.isfinite(number):
            raise MeasureError(f"{key} is not finite")
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing: " + ", ".join(missing))
    return found


def rising_crossings(time, wave, level):
    """Times at which a sampled wave rises through a level, linearly interpolated."""
    time = _finite_array(time, "time")
    wave = _finite_array(wave, "wave")
    if time.size != wave.size or time.size < 2:
        raise MeasureError("time and wave differ in length or are too short")
    index = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def stop_leads(time, enable, nodes, level):
    """For each fall of the ring enable, the time from the stop to the next tap the ring would have made.

    The next tap is the newest node rise before the stop plus the mean tap interval of that run.
    """
    time = _finite_array(time, "time")
    enable = _finite_array(enable, "enable")
    if len(nodes) == 0:
        raise MeasureError("no ring nodes")
    stops = rising_crossings(time, -enable, -level)
    rises = np.sort(np.concatenate([rising_crossings(time, node, level) for node in nodes]))
    starts = rising_crossings(time, enable, level)
    leads = []
    for stop in stops:
        begun = starts[starts < stop]
        if begun.size == 0:
            raise MeasureError("an enable falls before it ever rose")
        run = rises[(rises > begun[-1]) & (rises < stop)]
        if run.size < 3:
            raise MeasureError("too few taps in a run to know its interval")
        interval = float(np.mean(np.diff(run)))
        leads.append(float(run[-1] + interval - stop))
    return leads


def _tap_edges(time, taps, level):
    """Sorted times at which any tap crosses a level, rising or falling."""
    if len(taps) == 0:
        raise MeasureError("no taps")
    return np.sort(np.concatenate([np.concatenate([rising_crossings(time, tap, level),
                                                   rising_crossings(time, -np.asarray(tap), -level)])
                                   for tap in taps]))


def last_tap_after_done(time, done, taps, frame_starts, level):
    """For each frame, the time from DONE rising to the last edge of any tap, in either direction.

    Frame n runs from frame_starts[n] to frame_starts[n + 1]. A negative value means that every
    tap had stopped before DONE rose. A frame without a DONE rise or without a tap edge fails.
    """
    time = _finite_array(time, "time")
    done = _finite_array(done, "done")
    edges = _tap_edges(time, taps, level)
    dones = rising_crossings(time, done, level)
    if len(frame_starts) < 2 or np.any(np.diff(frame_starts) <= 0):
        raise MeasureError("frame bounds must rise and hold at least one frame")
    lags = []
    for frame, (begin, end) in enumerate(zip(frame_starts[:-1], frame_starts[1:])):
        rise = dones[(dones >= begin) & (dones < end)]
        if rise.size != 1:
            raise MeasureError(f"frame {frame}: DONE rises {rise.size} times, expected once")
        moved = edges[(edges >= begin) & (edges < end)]
        if moved.size == 0:
            raise MeasureError(f"frame {frame}: no tap moved")
        lags.append(float(moved[-1] - rise[0]))
    return lags


def quiet_before_capture(time, taps, windows, level):
    """For each (begin, capture) window, the time from the last edge of any tap to the capture.

    A window without a tap edge fails, and so does a garbled wave.
    """
    time = _finite_array(time, "time")
    edges = _tap_edges(time, taps, level)
    quiet = []
    for index, (begin, capture) in enumerate(windows):
        if capture <= begin:
            raise MeasureError(f"window {index} ends before it begins")
        moved = edges[(edges >= begin) & (edges < capture)]
        if moved.size == 0:
            raise MeasureError(f"window {index}: no tap moved")
        quiet.append(float(capture - moved[-1]))
    return quiet
