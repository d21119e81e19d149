"""Zero-interval offset, START and STOP coincident."""

import sys

from converter_deck import deck_text, environment, run_all

CONVERSIONS = 8
PRIMING_NS = 0.3


def main():
    header, netlist, folder = environment()

    # one priming frame, then eight coincident conversions in one run
    intervals = [PRIMING_NS] + [0.0] * CONVERSIONS
    deck = deck_text(intervals, header, netlist, "offset run")
    print(f"running one offset run of {CONVERSIONS} conversions", flush=True)
    (frames, figures, cpu), = run_all([(folder / "run", deck, len(intervals))], 1)
    print(f"run: {cpu:.0f} s of CPU, {figures['analysis_s']:.0f} s elapsed in the transient", flush=True)
    print(f"cpu_s = {cpu:.1f}")

    # mean code of the valid conversions
    codes = []
    for frame in frames[1:]:
        print(f"code {frame['code']:+d}, valid {int(frame['valid'])}, sign {int(frame['sign'])}", flush=True)
        if frame["valid"]:
            codes.append(frame["code"])
    if len(codes) < CONVERSIONS:
        print(f"failure: {CONVERSIONS - len(codes)} of {CONVERSIONS} conversions not valid, offset withheld")
        return 0
    print(f"offset_lsb = {sum(codes) / len(codes):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
