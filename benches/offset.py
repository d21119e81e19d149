"""Zero-interval offset, START and STOP coincident, at one placement in the frame.

    python3 benches/offset.py            START 2.5 ns after CLK falls, priming frame at T = +0.3 ns
    python3 benches/offset.py late_start START 3.0 ns after CLK falls, priming frame at T = 0

Each run judges first that every conversion reads VALID, then gives the mean code. A lost
conversion's frame is printed as the logic captured it, in the form of
tests/cases/converter_frames.txt, and every frame of the run is kept in frames.txt.
"""

import os
import sys

from converter_deck import captured_frames, deck_text, environment, run_all

CONVERSIONS = 8

# figure prefix, priming interval and START after CLK falls, in ns
PLACEMENTS = {
    "present": ("", 0.3, 2.5),
    "late_start": ("late_start_", 0.0, 3.0),
}


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in PLACEMENTS):
        sys.exit(f"usage: offset.py [{'|'.join(PLACEMENTS)}]")
    placement = arguments[0] if arguments else "present"
    prefix, priming_ns, start_ns = PLACEMENTS[placement]
    header, netlist, folder = environment()
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    # one priming frame, then eight coincident conversions in one run
    intervals = [priming_ns] + [0.0] * CONVERSIONS
    deck = deck_text(intervals, header, netlist, f"offset run, START {start_ns} ns after CLK falls",
                     start_ns=start_ns, record_matrix=True)
    print(f"running one offset run of {CONVERSIONS} conversions, START {start_ns} ns after CLK falls",
          flush=True)
    (frames, figures, cpu), = run_all([(folder / "run", deck, len(intervals))], 1, matrix=True)
    print(f"run: {cpu:.0f} s of CPU, {figures['analysis_s']:.0f} s elapsed in the transient", flush=True)
    print(f"{prefix}cpu_s = {cpu:.1f}")

    # the frames as the logic captured them
    lines = captured_frames(folder / "run", figures, len(intervals), level)
    (folder / "run" / "frames.txt").write_text("\n".join(lines) + "\n")

    # every conversion must read valid before the mean code means anything
    codes = []
    for number, frame in enumerate(frames[1:], 1):
        print(f"conversion {number}: code {frame['code']:+d}, valid {int(frame['valid'])}, "
              f"sign {int(frame['sign'])}", flush=True)
        if frame["valid"]:
            codes.append(frame["code"])
        else:
            print(f"lost frame: {lines[number]}")
    print(f"{prefix}invalid_conversions = {CONVERSIONS - len(codes)}")
    if len(codes) < CONVERSIONS:
        print(f"failure: {CONVERSIONS - len(codes)} of {CONVERSIONS} conversions not valid, offset withheld")
        return 0
    print(f"{prefix}offset_lsb = {sum(codes) / len(codes):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
