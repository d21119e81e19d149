"""Converter response to bad input."""

import sys

from converter_deck import edges_deck_text, environment, interval_edges, run_all

PRIMING = interval_edges(0.3)
AFTER = interval_edges(0.5)

# each case: the frame under test, then what its frame and the next two must show
CASES = {
    "missing_stop": ({"start": [2.5], "stop": []}, "invalid"),
    "late_stop": ({"start": [2.5], "stop": [8.0]}, "invalid"),
    "start_in_clear": ({"start": [0.2], "stop": [2.5]}, "invalid"),
    "coincident": (interval_edges(0.0), "small"),
    "extra_start": ({"start": [2.5, 2.9], "stop": [3.5]}, "first_edges"),
    "over_range": ({"start": [1.5], "stop": [4.5]}, "saturated"),
}
STEP_PS = 18.2


def verdict(expected, frames):
    """Compare the bad frame and the two after it with the response of the error table."""
    bad, next_frame, third = frames[1], frames[2], frames[3]
    if expected == "invalid":
        return not bad["valid"] and not next_frame["valid"] and third["valid"]
    if expected == "small":
        return bad["valid"] and abs(bad["code"]) <= 2 and next_frame["valid"]
    if expected == "first_edges":
        return bad["valid"] and abs(bad["code"] - 1000 / STEP_PS) <= 3 and next_frame["valid"]
    if expected == "saturated":
        return bad["valid"] and bad["code"] == 127 and bad["ovr"] and next_frame["valid"] and not next_frame["ovr"]
    raise ValueError(expected)


def main():
    header, netlist, folder = environment()

    # run every case from reset, side by side
    plans = []
    for name, (edges, _) in CASES.items():
        deck = edges_deck_text([PRIMING, edges, AFTER, AFTER], header, netlist, f"bad input {name}")
        plans.append((folder / name, deck, 4))
    print(f"running {len(plans)} bad-input cases", flush=True)
    outcomes = run_all(plans, len(plans))

    # report each frame and the verdict
    differ = 0
    for (name, (_, expected)), (frames, _, cpu) in zip(CASES.items(), outcomes):
        matches = verdict(expected, frames)
        differ += not matches
        print(f"{name}: {'as specified' if matches else 'DIFFERS'} ({expected}), {cpu:.0f} s of CPU")
        for index, frame in enumerate(frames):
            print(f"  frame {index}: code {frame['code']:+d}, valid {int(frame['valid'])}, "
                  f"ovr {int(frame['ovr'])}, done {int(frame['done'])}, sign {int(frame['sign'])}")
    print(f"{len(CASES) - differ} passed, {differ} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
