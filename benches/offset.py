"""Zero-interval offset, START and STOP coincident."""

import sys

from converter_deck import deck_text, environment, run_all

CONVERSIONS = 8
RUNS = 2
PRIMING_NS = 0.3


def main():
    header, netlist, folder = environment()

    # split the eight conversions over two runs of one mismatch draw
    per_run = CONVERSIONS // RUNS
    plans = []
    for run in range(RUNS):
        intervals = [PRIMING_NS] + [0.0] * per_run
        deck = deck_text(intervals, header, netlist, f"offset run {run}")
        plans.append((folder / f"run{run}", deck, len(intervals)))
    print(f"running {RUNS} offset runs of {per_run} conversions", flush=True)
    outcomes = run_all(plans, RUNS)

    # mean code of the valid conversions
    codes = []
    invalid = 0
    for run, (frames, _, cpu) in enumerate(outcomes):
        print(f"run {run}: {cpu:.0f} s of CPU", flush=True)
        print(f"cpu_s_run{run} = {cpu:.1f}")
        for frame in frames[1:]:
            print(f"code {frame['code']:+d}, valid {int(frame['valid'])}, sign {int(frame['sign'])}", flush=True)
            if frame["valid"]:
                codes.append(frame["code"])
            else:
                invalid += 1
    if invalid:
        print(f"failure: {invalid} of {CONVERSIONS} conversions not valid, offset withheld")
        return 0
    print(f"offset_lsb = {sum(codes) / len(codes):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
