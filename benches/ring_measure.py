"""Ring figures from the waveforms written by the rings, hold and startup testbenches."""

import os
import sys
from pathlib import Path

import numpy as np

TAPS = 9
RINGS = ("x", "y")


class MeasureError(Exception):
    """A waveform file is missing, garbled or does not show what the figure needs."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)

    # read names, then numbers
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None

    # reject ragged, non-finite or unordered data
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name}")


def crossings(time, values, level, rising=True):
    """Times at which values cross level upwards (or downwards), linearly interpolated."""
    sign = 1.0 if rising else -1.0
    above = sign * (values - level) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def half_supply(table):
    vdd = column(table, "vdd")
    level = float(np.median(vdd[len(vdd) // 2:])) / 2
    if level <= 0.1:
        raise MeasureError("the supply column never rises")
    return level


def rises_with_hysteresis(time, values, level, low):
    """Rising crossings of level, each after the first counted only if values fell below low.

    A node held right at the threshold can dip back across it while gated off, and a
    tap buffer with hysteresis does not count that dip as a new tap.
    """
    times = crossings(time, values, level)
    above = values - level > 0
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    lows_so_far = np.cumsum(values < low)
    kept, last = [], None
    for start, crossing in zip(starts, times):
        if last is None or lows_so_far[start] > lows_so_far[last]:
            kept.append(crossing)
            last = start
    return np.array(kept)


def tap_rises(table, ring, level):
    """Rising crossing times of taps 0 to 8 of one ring."""
    time = column(table, "time")
    return [rises_with_hysteresis(time, column(table, f"{ring}{tap}"), level, 0.6 * level)
            for tap in range(TAPS)]


def merged(rises, start=-np.inf, stop=np.inf):
    """All tap rises in [start, stop) as (time, tap) in time order."""
    events = [(t, tap) for tap, times in enumerate(rises) for t in times if start <= t < stop]
    return sorted(events)


def check_tap_order(events):
    """Successive rises must step through the taps as 0, 1, ..., 8, 0 (one wavefront)."""
    for (_, tap), (time, following) in zip(events, events[1:]):
        if following != (tap + 1) % TAPS:
            raise MeasureError(f"tap {following} rose after tap {tap} at {time * 1e9:.4f} ns")


def tap_interval(rises, start=-np.inf, stop=np.inf):
    """Mean tap interval from the whole laps that each tap completes inside [start, stop)."""
    window = [times[(times >= start) & (times < stop)] for times in rises]
    if min(len(times) for times in window) < 2:
        raise MeasureError("a tap completes no whole lap in the window")
    check_tap_order(merged(rises, start, stop))
    return float(np.mean([(times[-1] - times[0]) / (TAPS * (len(times) - 1)) for times in window]))


def settled_start(rises):
    """Second rise of tap 0, so the lap that starts the ring is left out."""
    if len(rises[0]) < 2:
        raise MeasureError("tap 0 rose fewer than twice")
    return rises[0][1]


def step_figures(tau1, tau2):
    """Step and ratio error from the slow and fast tap intervals."""
    if tau1 <= 0 or tau2 <= 0:
        raise MeasureError("tap intervals must be positive")
    return {"tau1_ps": tau1 * 1e12, "tau2_ps": tau2 * 1e12,
            "delta_ps": (tau1 - tau2) * 1e12,
            "rho_ppm": ((tau2 / tau1) * TAPS / (TAPS - 1) - 1) * 1e6}


def rings_figures(table):
    level = half_supply(table)
    taus = []
    for ring in RINGS:
        rises = tap_rises(table, ring, level)
        taus.append(tap_interval(rises, settled_start(rises)))
    return step_figures(*taus)


def next_rise(times, after):
    later = times[times > after]
    if len(later) == 0:
        raise MeasureError("a tap stopped rising")
    return later[0]


def wave_count(rises, lap=1):
    """Wavefronts circulating in a ring.

    One wavefront is followed from rise `lap` of tap 0 through taps 1 to 8 and back to tap 0.
    That revolution over the period of tap 0 is the number of wavefronts (three wavefronts
    make tap 0 rise three times per revolution).
    """
    if len(rises[0]) < lap + 2:
        raise MeasureError(f"tap 0 rose {len(rises[0])} times, fewer than {lap + 2}")
    # follow one wavefront once around
    start = time = rises[0][lap]
    for tap in list(range(1, TAPS)) + [0]:
        time = next_rise(rises[tap], time)

    # compare with the period of tap 0
    period = rises[0][lap + 1] - start
    waves = (time - start) / period
    if abs(waves - round(waves)) > 0.1:
        raise MeasureError(f"revolution over period {waves:.3f} is not a whole number")
    return int(round(waves))


def first_tap(rises, after):
    events = merged(rises, after)
    if not events:
        raise MeasureError("no tap rose after the release")
    return events[0][1]


def startup_figures(table):
    level = half_supply(table)
    time = column(table, "time")
    released = crossings(time, column(table, "rstb"), level)
    if len(released) != 1:
        raise MeasureError(f"reset released {len(released)} times, expected once")
    figures = []
    for ring in RINGS:
        rises = tap_rises(table, ring, level)
        figures.append((ring, wave_count(rises), first_tap(rises, released[0])))
    return figures


def gate_times(table, level):
    """Stop and restart of a hold run, from the falling and rising edges of ENX."""
    time, enable = column(table, "time"), column(table, "enx")
    stops = crossings(time, enable, level, rising=False)
    starts = crossings(time, enable, level)
    if len(stops) != 1 or len(starts) != 2:
        raise MeasureError("a hold run must enable, stop and restart the rings once each")
    return stops[0], starts[1]


def mid_transitions(table, ring, stop, level):
    """Taps caught between 20 % and 80 % of the supply at the stop, rising and falling."""
    time = column(table, "time")
    index = int(np.searchsorted(time, stop))
    if index < 2 or index >= len(time):
        raise MeasureError("the stop lies outside the waveform")
    rising, falling = [], []
    for tap in range(TAPS):
        values = column(table, f"{ring}{tap}")
        now = np.interp(stop, time, values)
        before = np.interp(stop - 10e-12, time, values)
        if 0.4 * level < now < 1.6 * level:
            (rising if now > before else falling).append(tap)
    return rising, falling


def held_drift(short, long, ring):
    """Phase lost or gained over the hold, long run against short run, in seconds.

    Rises are counted from the stop, so a node that crosses during the hold keeps its place,
    and the second lap after the stop is compared once both runs have settled.
    """
    # collect the second lap after the stop in each run
    results = []
    for table in (short, long):
        level = half_supply(table)
        stop, restart = gate_times(table, level)
        events = merged(tap_rises(table, ring, level), stop)
        if len(events) < 2 * TAPS:
            raise MeasureError(f"ring {ring} rose {len(events)} times after the stop, fewer than two laps")
        results.append((restart, events[TAPS:2 * TAPS]))

    # compare tap by tap, each from its own restart
    (restart_short, lap_short), (restart_long, lap_long) = results
    if [tap for _, tap in lap_short] != [tap for _, tap in lap_long]:
        raise MeasureError(f"ring {ring}: the two runs restart on different taps")
    shifts = [(t_long - restart_long) - (t_short - restart_short)
              for (t_short, _), (t_long, _) in zip(lap_short, lap_long)]
    return float(np.mean(shifts))


def running_step(table):
    """Step of a run, from whole laps between the start lap and the stop."""
    level = half_supply(table)
    stop, _ = gate_times(table, level)
    taus = []
    for ring in RINGS:
        rises = tap_rises(table, ring, level)
        taus.append(tap_interval(rises, settled_start(rises), stop))
    return taus[0] - taus[1]


def hold_figures(runs):
    """runs: one (short, long) pair of tables per stop phase."""
    if len(runs) < 2:
        raise MeasureError("the drift needs several stop phases")
    # measure the step while running, before the stops
    step = float(np.mean([running_step(short) for short, _ in runs]))
    if step <= 0:
        raise MeasureError("the slow ring is not slower than the fast ring")

    # find the drift of each ring at each stop phase
    drifts, caught = {}, {"rising": 0, "falling": 0}
    for phase, (short, long) in enumerate(runs):
        level = half_supply(short)
        stop, _ = gate_times(short, level)
        for ring in RINGS:
            rising, falling = mid_transitions(short, ring, stop, level)
            caught["rising"] += len(rising)
            caught["falling"] += len(falling)
            drifts[(phase, ring)] = held_drift(short, long, ring) / step

    # insist on nodes caught in both directions
    if caught["rising"] == 0 or caught["falling"] == 0:
        raise MeasureError("no stop phase caught a node mid rising and one mid falling")
    return step, drifts, caught


def enable_runs(table, ring, level):
    """Start and stop times of every run of one ring, from the edges of its enable."""
    time, enable = column(table, "time"), column(table, f"en{ring}")
    starts = crossings(time, enable, level)
    stops = crossings(time, enable, level, rising=False)
    if len(starts) < 3 or len(starts) != len(stops):
        raise MeasureError(f"ring {ring}: {len(starts)} starts and {len(stops)} stops, expected at least three runs")
    if np.any(stops <= starts) or np.any(starts[1:] <= stops[:-1]):
        raise MeasureError(f"ring {ring}: enable edges out of order")
    return starts, stops


def running_interval(times, starts, stops):
    """Tap interval while running, leaving out the first tap after each start."""
    span, count = 0.0, 0
    for start, stop in zip(starts, stops):
        inside = times[(times >= start) & (times < stop)][1:]
        if len(inside) >= 2:
            span += inside[-1] - inside[0]
            count += len(inside) - 1
    if count < TAPS:
        raise MeasureError("too few tap intervals while running")
    return span / count


def lost_times(table, ring, level):
    """Time lost over each stop and restart, and the held phase as a fraction of a tap.

    The ring runs from the last tap before the stop to the stop, and from the restart to the
    first tap after it. Without a loss those two add up to the tap intervals between the taps.
    """
    starts, stops = enable_runs(table, ring, level)
    events = merged(tap_rises(table, ring, level), starts[0])
    check_tap_order(events)
    times = np.array([time for time, _ in events])
    tau = running_interval(times, starts, stops)

    # one loss for each stop that is followed by a restart
    lost, phases = [], []
    for stop, restart in zip(stops[:-1], starts[1:]):
        before = np.nonzero(times < stop)[0]
        after = np.nonzero(times >= restart)[0]
        if len(before) == 0 or len(after) == 0:
            raise MeasureError(f"ring {ring}: no tap before the stop at {stop * 1e9:.3f} ns or after the restart")
        last, first = before[-1], after[0]
        lost.append((stop - times[last]) + (times[first] - restart) - (first - last) * tau)

        # a tap that rises on the falling enable already belongs to the next interval
        phases.append(((stop - times[last]) / tau) % 1.0)
    return tau, lost, phases


def slip_figures(table):
    """Peak-to-peak lost time of each ring in steps, and the taus of the bench."""
    level = half_supply(table)
    figures, spreads = {}, {}
    for ring in RINGS:
        tau, lost, phases = lost_times(table, ring, level)

        # the stops must hold the ring in both stages of a tap interval
        if min(phases) >= 0.5 or max(phases) < 0.5:
            raise MeasureError(f"ring {ring}: every stop held the same stage of the tap interval")
        figures[ring] = (tau, lost, phases)
        spreads[ring] = max(lost) - min(lost)
    step = figures["x"][0] - figures["y"][0]
    if step <= 0:
        raise MeasureError("the slow ring is not slower than the fast ring")
    return step, figures, {ring: spread / step for ring, spread in spreads.items()}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(argv):
    if len(argv) < 2 or argv[1] not in ("rings", "hold", "startup", "slip"):
        raise MeasureError("usage: ring_measure.py rings | hold PHASES | startup | slip")
    folder = run_folder()
    bench = argv[1]
    if bench == "rings":
        print("measuring tap intervals", file=sys.stderr)
        for name, value in rings_figures(read_table(folder / "rings.txt")).items():
            print(f"{name} = {value:.6g}")
    elif bench == "slip":
        print("measuring the time lost at each stop", file=sys.stderr)
        step, figures, spreads = slip_figures(read_table(folder / "slip.txt"))
        for ring, (tau, lost, phases) in figures.items():
            for number, (loss, phase) in enumerate(zip(lost, phases)):
                print(f"ring {ring} stop {number}: held at {phase:.3f} of a tap, lost {loss * 1e12:.2f} ps",
                      file=sys.stderr)
            print(f"slip_tau_{ring}_ps = {tau * 1e12:.6g}")
            print(f"spread_{ring}_steps = {spreads[ring]:.4g}")
        print(f"slip_delta_ps = {step * 1e12:.6g}")
        print(f"spread_steps = {max(spreads.values()):.4g}")
    elif bench == "startup":
        print("counting wavefronts", file=sys.stderr)
        for ring, waves, first in startup_figures(read_table(folder / "startup.txt")):
            print(f"ring {ring}: {waves} wavefronts, tap {first} rose first", file=sys.stderr)
            print(f"waves = {waves}")
            print(f"first_node = {first}")
    else:
        if len(argv) != 3:
            raise MeasureError("usage: ring_measure.py hold PHASES")
        runs = []
        for phase in range(int(argv[2])):
            print(f"reading stop phase {phase}", file=sys.stderr)
            runs.append((read_table(folder / f"hold_{phase}_short.txt"),
                         read_table(folder / f"hold_{phase}_long.txt")))
        step, drifts, caught = hold_figures(runs)
        print(f"hold_delta_ps = {step * 1e12:.6g}")
        print(f"hold_mid_rising = {caught['rising']}")
        print(f"hold_mid_falling = {caught['falling']}")
        for (phase, ring), drift in sorted(drifts.items()):
            print(f"drift_{ring}{phase}_lsb = {drift:.4g}")
        print(f"drift_lsb = {max(abs(drift) for drift in drifts.values()):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"ring_measure: {error}", file=sys.stderr)
        sys.exit(1)
