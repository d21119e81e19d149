"""Converter response to bad input."""

import statistics
import sys

from convert_measure import MeasureError
from converter_deck import edges_deck_text, environment, interval_edges, run_all

PRIMING = interval_edges(0.3)
AFTER_NS = 0.5
AFTER = interval_edges(AFTER_NS)

# each case: the frame under test, then what its frame and the next two must show
CASES = {
    "missing_stop": ({"start": [2.5], "stop": []}, "invalid"),
    "late_stop": ({"start": [2.5], "stop": [8.0]}, "invalid"),
    "start_in_clear": ({"start": [0.2], "stop": [2.5]}, "invalid"),
    "coincident": (interval_edges(0.0), "small"),
    "extra_start": ({"start": [2.5, 2.9], "stop": [3.5]}, "first_edges"),
    "over_range": ({"start": [1.5], "stop": [4.5]}, "saturated"),
}
FIRST_EDGES_NS = 1.0


def measured_step_ps(frame_lists):
    """Step from the last frame of every case, a normal interval of AFTER_NS."""
    codes = [frames[-1]["code"] for frames in frame_lists if frames[-1]["valid"]]
    if len(codes) < 2:
        raise MeasureError("fewer than two valid frames of known interval to measure the step")
    median = statistics.median(codes)
    if median <= 0:
        raise MeasureError(f"the frames of known interval read a median code of {median}")
    return AFTER_NS * 1000 / median


def verdict(expected, frames, step_ps):
    """Compare the bad frame and the two after it with the response of the error table."""
    if len(frames) != 4:
        raise MeasureError(f"a case has {len(frames)} frames, expected 4")
    bad, next_frame, third = frames[1], frames[2], frames[3]
    if expected == "invalid":
        return not bad["valid"] and not next_frame["valid"] and third["valid"]
    if expected == "small":
        return bad["valid"] and abs(bad["code"]) <= 2 and next_frame["valid"]
    if expected == "first_edges":
        wanted = FIRST_EDGES_NS * 1000 / step_ps
        return bad["valid"] and abs(bad["code"] - wanted) <= 3 and next_frame["valid"]
    if expected == "saturated":
        return bad["valid"] and bad["code"] == 127 and bad["ovr"] and next_frame["valid"] and not next_frame["ovr"]
    raise MeasureError(f"unknown response {expected!r}")


def main():
    header, netlist, folder = environment()

    # run every case from reset, side by side
    plans = []
    for name, (edges, _) in CASES.items():
        deck = edges_deck_text([PRIMING, edges, AFTER, AFTER], header, netlist, f"bad input {name}")
        plans.append((folder / name, deck, 4))
    print(f"running {len(plans)} bad-input cases", flush=True)
    outcomes = run_all(plans, len(plans))

    # step from the frames of known interval
    step = measured_step_ps([frames for frames, _, _ in outcomes])
    print(f"step from the {AFTER_NS} ns frames: {step:.2f} ps")
    print(f"step_ps = {step:.3f}")

    # report each frame and the verdict
    differ = 0
    for (name, (_, expected)), (frames, figures, cpu) in zip(CASES.items(), outcomes):
        matches = verdict(expected, frames, step)
        differ += not matches
        print(f"{name}: {'as specified' if matches else 'DIFFERS'} ({expected}), "
              f"{cpu:.0f} s of CPU, {figures['analysis_s']:.0f} s elapsed in the transient")
        for index, frame in enumerate(frames):
            print(f"  frame {index}: code {frame['code']:+d}, valid {int(frame['valid'])}, "
                  f"ovr {int(frame['ovr'])}, done {int(frame['done'])}, sign {int(frame['sign'])}")
    print(f"cases_differ = {differ}")
    print(f"{len(CASES) - differ} passed, {differ} failed")
    return 1 if differ else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"errors: {error}")
        sys.exit(1)
