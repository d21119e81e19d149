"""Known answers for the ring step, drift and wave-count figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring_measure as rm  # noqa: E402

VDD = 1.8
TAU1 = 162e-12
TAU2 = 144e-12
STEP = 1e-12


def ring_wave(u, rises, falls, ramp):
    """A node with linear edges of width ramp, each crossing VDD/2 at its edge time."""
    edges = sorted([(t, 1.0) for t in rises] + [(t, -1.0) for t in falls])
    level = np.zeros_like(u)
    for time, sign in edges:
        level += sign * np.clip((u - time) / ramp + 0.5, 0.0, 1.0)
    return VDD * np.clip(level, 0.0, 1.0)


def ring_columns(u, tau, start, laps, waves=1, ramp=None):
    """Nine taps of a ring with `waves` wavefronts, tap p rising p * tau after tap 0."""
    ramp = ramp or tau
    period = 9 * tau / waves
    columns = []
    for tap in range(9):
        rises = [start + tap * tau + k * period for k in range(laps * waves)]
        falls = [t + period / 2 for t in rises]
        columns.append(ring_wave(u, rises, falls, ramp))
    return columns


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def rings_file(path, tau1, tau2):
    time = np.arange(0, 8e-9, STEP)
    columns = [time, np.full_like(time, VDD)]
    columns += ring_columns(time, tau1, 0.3e-9, 6)
    columns += ring_columns(time, tau2, 0.3e-9, 7)
    names = ["time", "v(vdd)"] + [f"v(x{p})" for p in range(9)] + [f"v(y{p})" for p in range(9)]
    return write_table(path, names, columns)


def test_step_and_ratio_from_known_intervals(tmp_path):
    print("known tap intervals 162 ps and 144 ps")
    figures = rm.rings_figures(rm.read_table(rings_file(tmp_path / "rings.txt", TAU1, TAU2)))
    assert figures["tau1_ps"] == pytest.approx(162.0, abs=0.01)
    assert figures["tau2_ps"] == pytest.approx(144.0, abs=0.01)
    assert figures["delta_ps"] == pytest.approx(18.0, abs=0.01)
    assert abs(figures["rho_ppm"]) < 20


def test_ratio_error_sign_and_size(tmp_path):
    print("fast ring 500 ppm slower than 8/9 of the slow ring")
    tau2 = TAU1 * 8 / 9 * (1 + 500e-6)
    figures = rm.rings_figures(rm.read_table(rings_file(tmp_path / "rings.txt", TAU1, tau2)))
    assert figures["rho_ppm"] == pytest.approx(500, abs=20)


def test_swapped_rings_give_negative_step(tmp_path):
    print("rings swapped")
    figures = rm.rings_figures(rm.read_table(rings_file(tmp_path / "rings.txt", TAU2, TAU1)))
    assert figures["delta_ps"] == pytest.approx(-18.0, abs=0.01)


def test_crossings_pick_the_asked_edge():
    time = np.arange(0, 2e-9, STEP)
    wave = ring_wave(time, [0.5e-9], [1.2e-9], 50e-12)
    assert rm.crossings(time, wave, VDD / 2) == pytest.approx([0.5e-9], abs=1e-14)
    assert rm.crossings(time, wave, VDD / 2, rising=False) == pytest.approx([1.2e-9], abs=1e-14)


def test_dip_at_threshold_is_not_a_new_rise():
    print("node dips back across the threshold without falling")
    time = np.arange(0, 2e-9, STEP)
    wave = ring_wave(time, [0.5e-9], [], 50e-12)
    wave[(time > 0.7e-9) & (time < 0.8e-9)] = 0.85
    rises = rm.rises_with_hysteresis(time, wave, VDD / 2, 0.6 * VDD / 2)
    assert rises == pytest.approx([0.5e-9], abs=1e-14)


def test_wave_count_one_and_three(tmp_path):
    time = np.arange(0, 6e-9, STEP)
    for waves in (1, 3):
        print(f"ring with {waves} wavefronts")
        columns = ring_columns(time, TAU1, 0.2e-9, 4, waves=waves, ramp=40e-12)
        rises = [rm.rises_with_hysteresis(time, wave, VDD / 2, 0.6 * VDD / 2) for wave in columns]
        assert rm.wave_count(rises) == waves


def test_first_tap_after_release():
    rises = [np.array([2e-9]), np.array([1e-9]), np.array([3e-9])] + [np.array([]) for _ in range(6)]
    assert rm.first_tap(rises, 0.5e-9) == 1
    assert rm.first_tap(rises, 1.5e-9) == 0


def test_out_of_order_taps_fail():
    events = [(1e-9, 0), (2e-9, 1), (3e-9, 3)]
    with pytest.raises(rm.MeasureError):
        rm.check_tap_order(events)


def hold_file(path, stop, hold, drift1, drift2):
    """Both rings run, stop at `stop`, hold, restart, and come back drift1 and drift2 late."""
    time = np.arange(0, stop + hold + 3.5e-9, STEP)
    start, restart = 0.3e-9, stop + hold
    columns = [time, np.full_like(time, VDD),
               ring_wave(time, [start - 0.1e-9, restart], [stop], 40e-12)]
    for tau, drift in ((TAU1, drift1), (TAU2, drift2)):
        ring_time = np.where(time < stop, time, np.where(time < restart + drift, stop, time - hold - drift))
        columns += ring_columns(ring_time, tau, start, 12)
    names = ["time", "v(vdd)", "v(enx)"] + [f"v(x{p})" for p in range(9)] + [f"v(y{p})" for p in range(9)]
    return write_table(path, names, columns)


def hold_runs(tmp_path, drifts):
    runs = []
    for phase, (drift1, drift2) in enumerate(drifts):
        stop = 4.6e-9 + TAU1 * 0.25 + phase * 40e-12
        short = rm.read_table(hold_file(tmp_path / f"hold_{phase}_short.txt", stop, 0.2e-9, 0, 0))
        long = rm.read_table(hold_file(tmp_path / f"hold_{phase}_long.txt", stop, 20e-9, drift1, drift2))
        runs.append((short, long))
    return runs


def test_hold_drift_known_answer(tmp_path):
    print("slow ring 1.8 ps late, fast ring 0.9 ps early")
    step, drifts, caught = rm.hold_figures(hold_runs(tmp_path, [(1.8e-12, -0.9e-12), (0.0, 0.0)]))
    assert step == pytest.approx(18e-12, abs=0.01e-12)
    assert drifts[(0, "x")] == pytest.approx(0.1, abs=0.005)
    assert drifts[(0, "y")] == pytest.approx(-0.05, abs=0.005)
    assert abs(drifts[(1, "x")]) < 0.005
    assert caught["rising"] > 0 and caught["falling"] > 0


def test_hold_worst_in_both_orders(tmp_path, capsys, monkeypatch):
    for order in ([(0.9e-12, 0.0), (0.0, -2.7e-12)], [(0.0, -2.7e-12), (0.9e-12, 0.0)]):
        print(f"drifts in order {order}")
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        folder.mkdir()
        hold_runs(folder, order)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        rm.main(["ring_measure.py", "hold", "2"])
        output = capsys.readouterr().out
        worst = [line for line in output.splitlines() if line.startswith("drift_lsb = ")]
        assert worst == ["drift_lsb = 0.15"]


def test_single_phase_fails(tmp_path):
    with pytest.raises(rm.MeasureError):
        rm.hold_figures(hold_runs(tmp_path, [(0.0, 0.0)]))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(rm.MeasureError):
        rm.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd)\n0 1.8\n1e-12 x\n2e-12 1.8\n")
    with pytest.raises(rm.MeasureError):
        rm.read_table(garbled)
    short_row = tmp_path / "short_row.txt"
    short_row.write_text("time v(vdd) v(x0)\n0 1.8 0\n1e-12 1.8\n2e-12 1.8 0\n")
    with pytest.raises(rm.MeasureError):
        rm.read_table(short_row)


def test_ring_that_never_runs_fails(tmp_path):
    time = np.arange(0, 1e-9, STEP)
    names = ["time", "v(vdd)"] + [f"v(x{p})" for p in range(9)] + [f"v(y{p})" for p in range(9)]
    path = write_table(tmp_path / "rings.txt", names, [time, np.full_like(time, VDD)] + [np.zeros_like(time)] * 18)
    with pytest.raises(rm.MeasureError):
        rm.rings_figures(rm.read_table(path))


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(rm.MeasureError):
        rm.main(["ring_measure.py", "rings"])


def slip_file(path, losses_x, losses_y, run=1.3e-9, stretch=37e-12):
    """Both rings run in frames, stop, hold and lose the given time at each restart."""
    period = 2e-9
    frames = len(losses_x) + 1
    time = np.arange(0, frames * period + 0.2e-9, STEP)
    starts = np.array([0.2e-9 + k * period for k in range(frames)])
    stops = starts + run + np.arange(frames) * stretch
    columns = [time, np.full_like(time, VDD)]
    enables, rings = [], []
    for tau, losses in ((TAU1, losses_x), (TAU2, losses_y)):
        # ring time runs only while enabled, and resumes late by the loss
        ring_time = np.zeros_like(time)
        elapsed = 0.0
        for k, (start, stop) in enumerate(zip(starts, stops)):
            late = start + (losses[k - 1] if k else 0.0)
            end = starts[k + 1] if k + 1 < frames else time[-1] + STEP
            segment = (time >= start) & (time < end)
            ring_time[segment] = elapsed + np.clip(time[segment] - late, 0.0, stop - late)
            elapsed += stop - late
        rings += ring_columns(ring_time, tau, 0.05e-9, 3 * frames)
        enables.append(ring_wave(time, list(starts), list(stops), 30e-12))
    columns += enables + rings
    names = ["time", "v(vdd)", "v(enx)", "v(eny)"] + [f"v(x{p})" for p in range(9)] + [f"v(y{p})" for p in range(9)]
    return write_table(path, names, columns)


LOSSES_X = [60e-12, 64e-12, 61e-12, 60e-12, 63e-12, 62e-12, 60e-12]
LOSSES_Y = [70e-12, 70.9e-12, 70e-12, 70e-12, 70.9e-12, 70e-12, 70.9e-12]


def test_slip_known_losses(tmp_path):
    print("ring X loses 60 to 64 ps, ring Y 70 to 70.9 ps")
    step, figures, spreads = rm.slip_figures(rm.read_table(slip_file(tmp_path / "slip.txt", LOSSES_X, LOSSES_Y)))
    assert step == pytest.approx(18e-12, abs=0.05e-12)
    tau, lost, _ = figures["x"]
    assert tau == pytest.approx(TAU1, abs=0.05e-12)
    offset = np.mean(lost) - np.mean(LOSSES_X)
    assert np.array(lost) - offset == pytest.approx(LOSSES_X, abs=0.1e-12)
    assert abs(offset) < 1e-12
    assert spreads["x"] == pytest.approx(4 / 18, abs=0.01)
    assert spreads["y"] == pytest.approx(0.9 / 18, abs=0.01)


def test_slip_sign_of_loss(tmp_path):
    print("a late restart counts as lost, an early one as gained")
    losses = [10e-12, -10e-12, 0, 0, 0, 0, 0]
    _, figures, _ = rm.slip_figures(rm.read_table(slip_file(tmp_path / "slip.txt", losses, losses)))
    lost = figures["y"][1]
    assert lost[0] - lost[2] == pytest.approx(10e-12, abs=0.1e-12)
    assert lost[1] - lost[2] == pytest.approx(-10e-12, abs=0.1e-12)


def test_slip_worst_ring_in_both_orders(tmp_path, capsys, monkeypatch):
    for first, second in ((LOSSES_X, LOSSES_Y), (LOSSES_Y, LOSSES_X)):
        print(f"worst spread on ring {'x' if first is LOSSES_X else 'y'}")
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        folder.mkdir()
        slip_file(folder / "slip.txt", first, second)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        rm.main(["ring_measure.py", "slip"])
        output = capsys.readouterr().out
        worst = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("spread_steps = ")]
        assert worst == [pytest.approx(4 / 18, abs=0.01)]


def test_slip_inverted_enable_fails(tmp_path):
    print("enable column of the wrong polarity")
    table = rm.read_table(slip_file(tmp_path / "slip.txt", LOSSES_X, LOSSES_Y))
    table["v(enx)"] = VDD - table["v(enx)"]
    with pytest.raises(rm.MeasureError):
        rm.slip_figures(table)


def test_slip_missing_enable_or_too_few_runs_fail(tmp_path):
    table = rm.read_table(slip_file(tmp_path / "slip.txt", LOSSES_X, LOSSES_Y))
    del table["v(eny)"]
    with pytest.raises(rm.MeasureError):
        rm.slip_figures(table)
    short = rm.read_table(slip_file(tmp_path / "short.txt", LOSSES_X[:1], LOSSES_Y[:1]))
    with pytest.raises(rm.MeasureError):
        rm.slip_figures(short)


def test_slip_stops_in_one_stage_only_fail(tmp_path):
    print("every stop holds the ring at the same phase")
    zeros = [0.0] * 7
    table = rm.read_table(slip_file(tmp_path / "slip.txt", zeros, zeros, run=8 * TAU1, stretch=0.0))
    with pytest.raises(rm.MeasureError):
        rm.slip_figures(table)


def startup_file(path, waves_x, waves_y, first_y=0):
    """Reset released at 0.2 ns, ring X with waves_x wavefronts and ring Y with waves_y."""
    time = np.arange(0, 6e-9, STEP)
    rstb = np.where(time > 0.2e-9, VDD, 0.0)
    columns = [time, np.full_like(time, VDD), rstb]
    columns += ring_columns(time, TAU1, 0.3e-9, 4, waves=waves_x, ramp=40e-12)
    y = ring_columns(time, TAU2, 0.3e-9, 4, waves=waves_y, ramp=40e-12)
    columns += y[first_y:] + y[:first_y]
    names = ["time", "v(vdd)", "v(rstb)"] + [f"v(x{p})" for p in range(9)] + [f"v(y{p})" for p in range(9)]
    return write_table(path, names, columns)


@pytest.mark.parametrize("waves_x, waves_y", [(1, 1), (3, 1), (1, 3)])
def test_startup_counts_each_ring(tmp_path, waves_x, waves_y):
    print(f"startup with {waves_x} and {waves_y} wavefronts")
    figures = rm.startup_figures(rm.read_table(startup_file(tmp_path / "startup.txt", waves_x, waves_y)))
    assert [(ring, waves, first) for ring, waves, first in figures] == [("x", waves_x, 0), ("y", waves_y, 0)]


def test_startup_names_the_first_tap(tmp_path):
    figures = rm.startup_figures(rm.read_table(startup_file(tmp_path / "startup.txt", 1, 1, first_y=3)))
    assert figures[0][2] == 0
    assert figures[1][2] != 0
