"""Twelve fixed intervals through the whole converter.

Two runs of six interleaved intervals give the codes of the locked rows and the supply current.
A third run takes the twelve in one ascending sweep, so that each frame starts from the phase
that the frame before, one step of T shorter, left in the rings; it has rows of its own.
"""

import os
import sys

import convert_model
from convert_measure import MeasureError, average_current, fit_error, fitted_step_ps, min_step
from converter_deck import charge_window_ns, deck_text, environment, ring_x_leads, run_all, tap_lags, tap_quiet

INTERVALS_NS = [-1.000, -0.818, -0.636, -0.455, -0.273, -0.091,
                0.091, 0.273, 0.455, 0.636, 0.818, 1.000]
PRIMING_NS = 0.3
RUNS = 2
WORKERS = 2


def run_plan(run):
    """Interleave the intervals so that every run holds both signs."""
    return [INTERVALS_NS[index] for index in range(run, len(INTERVALS_NS), RUNS)]


def ascending_plan():
    """All twelve intervals from -1.0 to +1.0 ns in one run."""
    return sorted(INTERVALS_NS)


def sweep_figures(prefix, name, intervals, codes, valid):
    """Lost frames, and the transfer-curve figures when every frame reads valid."""
    print(f"{prefix}invalid_frames = {sum(1 for flag in valid if not flag)}")
    if not all(valid):
        print(f"{name}: transfer-curve figures withheld, a measured frame is not valid")
        return
    print(f"{prefix}min_step_codes = {min_step(intervals, codes):g}")
    print(f"{prefix}fit_error_lsb = {fit_error(intervals, codes):.3f}")


def main():
    header, netlist, folder = environment()

    # write and run the decks, the later edge of every frame at its latest
    # the long ascending run goes first, and the two short runs follow each other on the other worker
    plans = [(folder / "ascending", deck_text([PRIMING_NS] + ascending_plan(), header, netlist,
                                              "converter ascending run", late=True),
              1 + len(ascending_plan()))]
    for run in range(RUNS):
        intervals = [PRIMING_NS] + run_plan(run)
        deck = deck_text(intervals, header, netlist, f"converter run {run}", late=True)
        plans.append((folder / f"run{run}", deck, len(intervals)))
    print(f"running {len(plans)} converter runs, {WORKERS} at a time", flush=True)
    ascending, *outcomes = run_all(plans, WORKERS)

    # collect codes of the measured frames
    codes = {}
    valid = {}
    leads = []
    failures = []
    charges, durations = [], []
    for run, (frames, figures, cpu) in enumerate(outcomes):
        print(f"run {run}: {cpu:.0f} s of CPU, {figures['analysis_s']:.0f} s elapsed in the transient", flush=True)
        print(f"cpu_s_run{run} = {cpu:.1f}")
        charges.append(-figures["idd_charge"])
        window = charge_window_ns(len(frames))
        durations.append((window[1] - window[0]) * 1e-9)
        if frames[0]["valid"]:
            failures.append(f"run {run}: the priming frame reads valid")
        leads += ring_x_leads(folder / f"run{run}")[1:]
        for interval, frame in zip(run_plan(run), frames[1:]):
            codes[interval] = frame["code"]
            valid[interval] = frame["valid"]
            label = f"{'m' if interval < 0 else 'p'}{abs(round(interval * 1000)):04d}"
            print(f"T {interval:+.3f} ns: code {frame['code']:+d}, valid {int(frame['valid'])}, "
                  f"done {int(frame['done'])}, sign {int(frame['sign'])}, M {frame['m']}", flush=True)
            print(f"code_{label} = {frame['code']}")
            if not frame["valid"]:
                failures.append(f"T {interval:+.3f} ns: VALID low")

    # keep the codes for the table of the convert job
    with open(folder / "codes.txt", "w") as table:
        for interval in sorted(codes):
            table.write(f"{interval:+.3f} {codes[interval]:+d} {int(valid[interval])}\n")

    # the ascending sweep
    frames, figures, cpu = ascending
    print(f"ascending run: {cpu:.0f} s of CPU, {figures['analysis_s']:.0f} s elapsed in the transient", flush=True)
    print(f"cpu_s_ascending = {cpu:.1f}")
    if frames[0]["valid"]:
        failures.append("ascending run: the priming frame reads valid")
    for interval, frame in zip(ascending_plan(), frames[1:]):
        print(f"ascending T {interval:+.3f} ns: code {frame['code']:+d}, valid {int(frame['valid'])}, "
              f"done {int(frame['done'])}, sign {int(frame['sign'])}, M {frame['m']}", flush=True)
    sweep_figures("asc_", "ascending run", ascending_plan(), [frame["code"] for frame in frames[1:]],
                  [frame["valid"] for frame in frames[1:]])

    # supply, lost frames, and how long before each capture the taps stood still
    print(f"idd_ua = {average_current(charges, durations) * 1e6:.1f}")
    print(f"invalid_frames = {sum(1 for interval in valid if not valid[interval])}")
    lags, quiet = [], []
    runs = [(folder / f"run{run}", len(frames)) for run, (frames, _, _) in enumerate(outcomes)]
    for run_folder, count in runs + [(folder / "ascending", 1 + len(ascending_plan()))]:
        lags += tap_lags(run_folder, count)
        quiet += tap_quiet(run_folder, count)
    print("last tap edge after DONE, ps: " + " ".join(f"{lag * 1e12:+.0f}" for lag in lags))
    print("last tap edge before CLK rises, ps: " + " ".join(f"{q * 1e12:.0f}" for q in quiet))
    print(f"tap_quiet_ns = {min(quiet) * 1e9:.3f}")

    # transfer-curve figures, only from frames that all read valid
    for failure in failures:
        print(f"failure: {failure}")
    if failures:
        print("transfer-curve figures withheld: a measured frame is not valid")
        return 0
    intervals = sorted(codes)
    values = [codes[interval] for interval in intervals]
    print(f"min_step_codes = {min_step(intervals, values):g}")
    print(f"fit_error_lsb = {fit_error(intervals, values):.3f}")
    try:
        step = fitted_step_ps(intervals, values)
    except MeasureError as error:
        print(f"fitted step: {error}")
        return 0
    print(f"step_ps = {step:.3f}")

    # frames whose stop came 1 to 7 steps before the next X tap
    in_steps = [lead * 1e12 / step for lead in leads]
    print("stop lead over the next X tap, in steps: " + " ".join(f"{lead:.1f}" for lead in in_steps))
    print(f"stops_before_tap = {sum(1 for lead in in_steps if 1 <= lead <= 7)}")

    # model codes of the same runs, from this corner's block runs
    convert_model.agreement(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]),
                            [[PRIMING_NS] + run_plan(run) for run in range(RUNS)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
