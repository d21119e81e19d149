"""Error and noise model tests"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.converter import (  # noqa: E402
    BlockParameters,
    ModelError,
    Ring,
    convert_sequence,
    ideal_parameters,
)
from model.resolution import (  # noqa: E402
    Mismatch,
    equivalent_resolution,
    error_spectrum,
    resolution,
    sine_intervals,
    worst,
    worst_of_draws,
)

DELTA = 18e-12


def progress(message):
    print(f"[model] {message}", flush=True)


def parameters(**changes):
    return dataclasses.replace(ideal_parameters(DELTA), **changes)


def figures(**values):
    """Block figures of ideal rings as a dictionary, as block runs will hand them over."""
    ideal = ideal_parameters(DELTA)
    result = {field.name: getattr(ideal, field.name) for field in dataclasses.fields(ideal)}
    result.update(values)
    return result


@pytest.fixture(scope="module")
def quantization():
    progress("ideal rings: resolution of the test sine")
    return resolution(ideal_parameters(DELTA))


# Figure of merit

def test_resolution_of_a_known_error():
    progress("figure: third harmonic in band, a tone out of band")
    intervals = sine_intervals()
    phase = 2 * np.pi * 41 * np.arange(intervals.size) / intervals.size
    harmonic = 2e-12 * np.sin(3 * phase)
    outside = 5e-12 * np.sin(2 * np.pi * 1000 * np.arange(intervals.size) / intervals.size)
    codes = (intervals + harmonic + outside) / DELTA
    figure = equivalent_resolution(intervals, codes)
    progress(f"figure = {figure * 1e12:.4f} ps, expected {2 * math.sqrt(6):.4f} ps")
    assert figure == pytest.approx(2e-12 * math.sqrt(6), rel=1e-3)


def test_error_spectrum_of_a_known_tone():
    progress("spectrum: a 0.5 LSB tone at bin 1000 beside a 0.1 LSB tone at bin 3")
    intervals = sine_intervals()
    index = np.arange(intervals.size)
    tones = 0.5 * np.sin(2 * np.pi * 1000 * index / intervals.size) \
        + 0.1 * np.sin(2 * np.pi * 3 * index / intervals.size)
    frequencies, power = error_spectrum(intervals, intervals / DELTA + tones)
    progress(f"bin 1000: {power[1000]:.5f}, bin 3: {power[3]:.5f} LSB^2")
    assert frequencies[1000] == pytest.approx(1000 / intervals.size)
    assert power[1000] == pytest.approx(0.125, rel=1e-3)
    assert power[3] == pytest.approx(0.005, rel=1e-3)
    assert np.sum(power) == pytest.approx(0.125 + 0.005, rel=1e-3)


def test_resolution_rejects_bad_codes():
    progress("figure: unequal lengths, a NaN and falling codes fail")
    intervals = sine_intervals()
    codes = intervals / DELTA
    with pytest.raises(ModelError, match="equal"):
        equivalent_resolution(intervals, codes[:-1])
    with pytest.raises(ModelError, match="finite"):
        equivalent_resolution(intervals, np.where(np.arange(codes.size) == 7, np.nan, codes))
    with pytest.raises(ModelError, match="fall"):
        equivalent_resolution(intervals, -codes)


# Conversions

def test_ideal_rings_convert_whole_steps():
    progress("ideal rings: -20 to +20 whole steps")
    steps = np.arange(-20, 21)
    codes, valid = convert_sequence(ideal_parameters(DELTA), steps * DELTA)
    assert valid.all()
    assert codes.tolist() == steps.tolist()


def test_ideal_rings_give_quantization_alone(quantization):
    ratio = quantization / DELTA
    progress(f"ideal rings: {quantization * 1e12:.3f} ps, {ratio:.4f} step (about 0.085 expected)")
    assert 0.06 < ratio < 0.12


def test_skew_is_a_step_times_sign(quantization):
    size = 10e-12
    for name, sign in (("start_skew", 1), ("stop_skew", -1)):
        changed = parameters(**{name: size})
        codes, _ = convert_sequence(changed, [5 * DELTA] * 50 + [-5 * DELTA] * 50)
        positive, negative = codes[:50].mean(), codes[50:].mean()
        progress(f"{name} {size * 1e12:g} ps: mean codes {positive:.3f} and {negative:.3f}")
        assert positive == pytest.approx(5 + sign * size / DELTA, abs=0.05)
        assert negative == pytest.approx(-5 - sign * size / DELTA, abs=0.05)

        figure = resolution(changed)
        step_part = math.sqrt(figure ** 2 - quantization ** 2) / size
        progress(f"{name} {size * 1e12:g} ps: resolution {figure * 1e12:.3f} ps, "
                 f"{step_part:.3f} ps for each ps of step (about 1.04 expected)")
        assert 0.97 < step_part < 1.11


def test_ratio_error_adds_8_rho_steps_a_tap_of_the_window():
    """Both rings run together from ring Y's start to the stop: the first fresh Y tap comes up to
    one tap after the start, and window_taps - 1 taps follow it, so 9 to 10 taps at window_taps 10."""
    for rho in (0.01, -0.005):
        errors = {}
        for window in (10.0, 11.0):
            codes, _ = convert_sequence(parameters(rho=rho, window_taps=window),
                                        [100e-12] * 200 + [-100e-12] * 200)
            positive = codes[:200].mean() - 100e-12 / DELTA
            negative = codes[200:].mean() + 100e-12 / DELTA
            progress(f"rho {rho:+.3f}, window {window:g} taps: step {positive:+.4f} and {negative:+.4f}, "
                     f"expected {8 * rho * (window - 1):+.3f} to {8 * rho * window:+.3f}")
            assert negative == pytest.approx(-positive, abs=0.02)
            low, high = sorted((8 * rho * (window - 1), 8 * rho * window))
            assert low - 0.02 < positive < high + 0.02
            errors[window] = positive
        assert errors[11.0] - errors[10.0] == pytest.approx(8 * rho, abs=0.02)


def test_jitter_estimate_is_white_and_unshaped(quantization):
    figure = resolution(parameters(jitter_estimate=2e-12))
    jitter_part = math.sqrt(figure ** 2 - quantization ** 2)
    progress(f"jitter estimate 2 ps rms: {jitter_part * 1e12:.3f} ps in band "
             "(about 1.73 expected)")
    assert 1.3e-12 < jitter_part < 2.3e-12


def test_droop_of_x_is_a_step_times_sign():
    codes, _ = convert_sequence(parameters(droop_x=0.2 * DELTA), [50e-12] * 100 + [-50e-12] * 100)
    positive = codes[:100].mean() - 50e-12 / DELTA
    negative = codes[100:].mean() + 50e-12 / DELTA
    progress(f"droop of X 0.2 step per gap: {positive:+.3f} and {negative:+.3f}")
    assert positive == pytest.approx(0.2, abs=0.02)
    assert negative == pytest.approx(-0.2, abs=0.02)


def test_slip_of_each_ring():
    for name, expected in (("slip_x", -0.3), ("slip_y", 0.3)):
        table = ([0.0, 0.5], [0.3 * DELTA, 0.3 * DELTA])
        codes, _ = convert_sequence(parameters(**{name: table}), [50e-12] * 100 + [-50e-12] * 100)
        positive = codes[:100].mean() - 50e-12 / DELTA
        negative = codes[100:].mean() + 50e-12 / DELTA
        progress(f"{name} 0.3 step at every phase: {positive:+.3f} and {negative:+.3f}, "
                 f"expected {expected:+.1f}")
        assert positive == pytest.approx(expected, abs=0.02)
        assert negative == pytest.approx(-expected, abs=0.02)


def test_slip_follows_the_held_phase():
    table = ([0.2, 0.7], [0.0, 0.3 * DELTA])
    ring = Ring([4 * DELTA] * 9, [4 * DELTA] * 9, table, lead=0.3)
    losses = []
    for step in (0.0, 0.45, 0.5, 3.0):
        ring.held += step * ring.tap
        losses.append(ring.restart_loss() / DELTA)
        progress(f"slip: held at {ring.held_phase():.3f} of a tap, loses {losses[-1]:.3f} step")
    assert losses == pytest.approx([0.3, 0.03, 0.27, 0.27], abs=1e-9)


# Worst of draws

def test_worst_in_both_orders():
    progress("worst: unequal figures in both orders")
    assert worst({1: 2.0, 2: 3.0}) == (2, 3.0)
    assert worst({1: 3.0, 2: 2.0}) == (1, 3.0)
    with pytest.raises(ModelError):
        worst({1: 2.0, 2: float("nan")})
    with pytest.raises(ModelError):
        worst({})


def test_worst_of_mismatch_draws_in_both_orders():
    base = ideal_parameters(26e-12)
    mismatch = Mismatch(transition=0.003, start_skew=1e-12, stop_skew=1e-12)
    forward = worst_of_draws(base, mismatch, seeds=(3, 6), report=progress)
    backward = worst_of_draws(base, mismatch, seeds=(6, 3), report=progress)
    single = {seed: worst_of_draws(base, mismatch, seeds=(seed,), report=progress)[1]
              for seed in (3, 6)}
    progress(f"worst of draws 3 and 6: seed {forward[0]}, {forward[1] * 1e12:.3f} ps")
    assert single[3] != single[6]
    assert forward == backward
    assert forward[1] == max(single.values())


# Block parameters

def test_block_parameters_from_figures():
    progress("parameters: a complete set of figures is read")
    read = BlockParameters.from_dict(figures())
    assert read.step == pytest.approx(DELTA)


@pytest.mark.parametrize("name", ["x_rise", "y_fall", "slip_y", "start_skew", "droop_x",
                                  "jitter_estimate", "rho"])
def test_missing_parameter_fails(name):
    progress(f"parameters: {name} missing")
    values = figures()
    del values[name]
    with pytest.raises(ModelError, match=name):
        BlockParameters.from_dict(values)


@pytest.mark.parametrize("name, value, message", [
    ("x_rise", [81e-12] * 8, "shape"),
    ("x_fall", [81e-12] * 8 + [float("nan")], "positive and finite"),
    ("y_rise", [72e-12] * 8 + [-1e-12], "positive and finite"),
    ("y_fall", "72 ps", "not a list of numbers"),
    ("slip_x", ([0.2, 0.1], [0.0, 0.0]), "rising phases"),
    ("slip_y", ([0.0, 1.2], [0.0, 0.0]), "rising phases"),
    ("slip_x", ([0.0, 0.5], [0.0]), "equal"),
    ("stop_skew", "1 ps", "not a number"),
    ("droop_y", float("inf"), "not finite"),
    ("jitter_estimate", -1e-12, "negative"),
    ("rho", 0.3, "outside"),
    ("window_taps", 8, "nine fresh rows"),
])
def test_garbled_parameter_fails(name, value, message):
    progress(f"parameters: {name} = {value!r}")
    with pytest.raises(ModelError, match=message):
        BlockParameters.from_dict(figures(**{name: value}))


def test_unknown_parameter_fails():
    progress("parameters: an unknown name")
    with pytest.raises(ModelError, match="unknown"):
        BlockParameters.from_dict(figures(ratio=0.001))


def test_edge_skews_by_order():
    for start_first, stop_first, expected in ((0.2, 0.2, (0.2, -0.2)), (0.3, -0.1, (0.3, 0.1))):
        changed = parameters(edge_start_first=start_first * DELTA, edge_stop_first=stop_first * DELTA)
        codes, _ = convert_sequence(changed, [50e-12] * 100 + [-50e-12] * 100)
        positive = codes[:100].mean() - 50e-12 / DELTA
        negative = codes[100:].mean() + 50e-12 / DELTA
        progress(f"edge skews {start_first:+.1f} and {stop_first:+.1f} step: {positive:+.3f} and "
                 f"{negative:+.3f}, expected {expected[0]:+.1f} and {expected[1]:+.1f}")
        assert positive == pytest.approx(expected[0], abs=0.02)
        assert negative == pytest.approx(expected[1], abs=0.02)
