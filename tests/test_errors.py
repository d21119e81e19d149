"""Verdicts of the bad-input bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from convert_measure import MeasureError  # noqa: E402
from errors import measured_step_ps, verdict  # noqa: E402


def frame(code=0, valid=True, ovr=False):
    return {"code": code, "valid": valid, "ovr": ovr, "done": True, "sign": code < 0}


def case(bad, next_frame, third):
    return [frame(valid=False), bad, next_frame, third]


def test_step_from_the_known_frames():
    lists = [case(frame(), frame(28), frame(code)) for code in (27, 28, 28)]
    assert measured_step_ps(lists) == pytest.approx(500 / 28)
    slow = [case(frame(), frame(18), frame(code)) for code in (18, 18, 19)]
    assert measured_step_ps(slow) == pytest.approx(500 / 18)


def test_step_ignores_invalid_known_frames():
    lists = [case(frame(), frame(28), frame(28)), case(frame(), frame(28), frame(28)),
             case(frame(), frame(28), frame(3, valid=False))]
    assert measured_step_ps(lists) == pytest.approx(500 / 28)


@pytest.mark.parametrize("codes", [[], [28], [-28, -27]])
def test_step_needs_rising_known_frames(codes):
    with pytest.raises(MeasureError):
        measured_step_ps([case(frame(), frame(28), frame(code)) for code in codes])


def test_extra_start_follows_the_measured_step():
    # at ss the step is near 27.5 ps, so a 1 ns interval reads about 36
    at_ss = case(frame(36), frame(18), frame(18))
    assert verdict("first_edges", at_ss, 27.5)
    assert not verdict("first_edges", at_ss, 18.2)
    at_tt = case(frame(55), frame(27), frame(28))
    assert verdict("first_edges", at_tt, 18.2)
    assert not verdict("first_edges", at_tt, 27.5)
    # the second START taken as the first edge gives 0.6 ns
    assert not verdict("first_edges", case(frame(33), frame(27), frame(28)), 18.2)


def test_invalid_response_needs_both_frames_low():
    assert verdict("invalid", case(frame(valid=False), frame(valid=False), frame(27)), 18.0)
    assert not verdict("invalid", case(frame(valid=False), frame(27), frame(27)), 18.0)
    assert not verdict("invalid", case(frame(27), frame(valid=False), frame(27)), 18.0)
    assert not verdict("invalid", case(frame(valid=False), frame(valid=False), frame(valid=False)), 18.0)


def test_small_and_saturated_responses():
    assert verdict("small", case(frame(-1), frame(27), frame(27)), 18.0)
    assert verdict("small", case(frame(2), frame(27), frame(27)), 18.0)
    assert not verdict("small", case(frame(3), frame(27), frame(27)), 18.0)
    assert not verdict("small", case(frame(-3), frame(27), frame(27)), 18.0)
    assert verdict("saturated", case(frame(127, ovr=True), frame(27), frame(27)), 18.0)
    assert not verdict("saturated", case(frame(127), frame(27), frame(27)), 18.0)
    assert not verdict("saturated", case(frame(-127, ovr=True), frame(27), frame(27)), 18.0)


def test_garbled_case_fails():
    with pytest.raises(MeasureError):
        verdict("invalid", [frame(), frame()], 18.0)
    with pytest.raises(MeasureError):
        verdict("unknown", case(frame(), frame(), frame()), 18.0)
