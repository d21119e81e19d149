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
