"""Equivalent resolution and mismatch draws"""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from model.converter import ModelError, convert_sequence
from model.decode import TAPS

SAMPLES = 4096
CYCLES = 41
AMPLITUDE = 0.8e-9
OSR = 16


@dataclass
class Mismatch:
    """Sigmas of one draw: relative, per inverter transition, and of each skew in seconds."""

    transition: float
    start_skew: float
    stop_skew: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"mismatch sigma {field.name} = {value!r} is not a number >= 0")


def sine_intervals(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    """Coherent test sine, 41 cycles in 4096 conversions (near fs/100)."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def code_error(intervals, codes, osr=OSR):
    """Code error after a least-squares gain and offset fit, in LSB, with the gain per second."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.ndim != 1 or intervals.shape != codes.shape or intervals.size < 4 * osr:
        raise ModelError("intervals and codes must be equal lists of at least 4 OSR samples")
    if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(codes))):
        raise ModelError("intervals and codes must be finite")

    # fit gain and offset
    basis = np.column_stack([intervals, np.ones_like(intervals)])
    (gain, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    if not gain > 0:
        raise ModelError(f"codes fall as the interval grows (gain {gain:.4g} per second)")
    return codes - gain * intervals - offset, gain


def error_spectrum(intervals, codes, osr=OSR):
    """One-sided power of the code error in LSB squared per bin, against frequency over fs."""
    error, _ = code_error(intervals, codes, osr)
    size = error.size
    power = 2 * abs(np.fft.rfft(error)) ** 2 / size ** 2
    power[0] /= 2
    return np.arange(power.size) / size, power


def equivalent_resolution(intervals, codes, osr=OSR):
    """In-band rms of the code error after a gain and offset fit, times sqrt(12), in seconds."""
    error, gain = code_error(intervals, codes, osr)

    # sum the band up to fs / (2 OSR)
    spectrum = np.fft.rfft(error / gain)
    band = error.size // (2 * osr)
    power = abs(spectrum[0]) ** 2 + 2 * np.sum(abs(spectrum[1:band + 1]) ** 2)
    return math.sqrt(12 * power) / error.size


def resolution(parameters, seed=0):
    """Equivalent resolution of the test sine, in seconds; every code must be valid."""
    intervals = sine_intervals()
    codes, valid = convert_sequence(parameters, intervals, seed=seed)
    if not valid.all():
        raise ModelError(f"{np.count_nonzero(~valid)} of {valid.size} conversions are not valid")
    return equivalent_resolution(intervals, codes)


def draw(parameters, mismatch, seed):
    """Parameters of one fixed-seed mismatch draw around the block figures."""
    random = np.random.default_rng(seed)
    delays = {}
    for name in ("x_rise", "x_fall", "y_rise", "y_fall"):
        spread = 1 + mismatch.transition * random.standard_normal(TAPS)
        delays[name] = getattr(parameters, name) * spread
    return dataclasses.replace(
        parameters, **delays,
        start_skew=parameters.start_skew + mismatch.start_skew * random.standard_normal(),
        stop_skew=parameters.stop_skew + mismatch.stop_skew * random.standard_normal())


def worst(figures):
    """Largest figure of a mapping from seed to figure, with its seed."""
    if not figures:
        raise ModelError("no draws to take the worst of")
    for seed, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"draw {seed} gave {value!r}, not a figure")
    seed = max(figures, key=figures.get)
    return seed, figures[seed]


def worst_of_draws(parameters, mismatch, seeds=range(1, 9), report=print):
    """Worst resolution over fixed-seed mismatch draws, as (seed, seconds)."""
    figures = {}
    for seed in seeds:
        figures[seed] = resolution(draw(parameters, mismatch, seed), seed=seed)
        report(f"draw {seed}: resolution {figures[seed] * 1e12:.3f} ps")
    return worst(figures)
