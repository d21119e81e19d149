"""Known answers for the edge-order skew and sign figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import edge_measure  # noqa: E402

VDD = 1.8
RAMP = 20e-12
FRAME = 20e-9
FIRST_FALL = 2e-9
DELAY = 0.4e-9


class Signal:
    def __init__(self, high):
        self.points = [(0.0, VDD if high else 0.0)]

    def to(self, time, high):
        level = VDD if high else 0.0
        if self.points[-1][1] != level:
            self.points += [(time, self.points[-1][1]), (time + RAMP, level)]

    def at(self, times):
        known = np.array(self.points)
        return np.interp(times, known[:, 0], known[:, 1])


def build(frames, clear_from_done=False):
    """Waveforms of the edge bench for frames given as dicts, with all edges crossing mid-ramp.

    With clear_from_done the records' clear rises with DONE and lasts until the clear pulse of
    the next frame ends, as in the detector; otherwise it is a pulse after each CLK fall.
    """
    names = edge_measure.COLUMNS
    signals = {name: Signal(name == "clk" or (clear_from_done and name == "rclr")) for name in names}
    for number, frame in enumerate(frames):
        fall = FIRST_FALL + number * FRAME
        signals["clk"].to(fall, False)
        signals["rclr"].to(fall + 0.2e-9, True)
        signals["rclr"].to(fall + frame.get("clear", 0.45e-9), False)
        signals["done"].to(fall + 0.3e-9, False)
        signals["sign"].to(fall + 0.3e-9, False)
        start = fall + 2.5e-9
        stop = start + frame["interval"]
        for rise, width in frame.get("start_pulses", [(start, 4e-9)]):
            signals["start"].to(rise, True)
            signals["start"].to(rise + width, False)
        signals["stop"].to(stop, True)
        signals["stop"].to(stop + 4e-9, False)
        first, second = sorted((start, stop))
        reqx, reqy = first + DELAY, second + DELAY + frame.get("error", 0.0)
        if frame.get("swap"):
            reqx, reqy = reqy, reqx
        for name, rise in sorted((("reqx", reqx), ("reqy", reqy)), key=lambda pair: pair[1]):
            signals[name].to(rise, True)
        signals["sign"].to(first + 0.3e-9, frame.get("sign", frame["interval"] < 0))
        signals["done"].to(second + 3e-9, True)
        if clear_from_done:
            signals["rclr"].to(second + 3e-9, True)
        for name in ("reqx", "reqy"):
            signals[name].to(second + 3e-9 + frame.get("request_clear", 0.5e-9), False)
        signals["clk"].to(fall + 10e-9, True)
    end = FIRST_FALL + len(frames) * FRAME
    breaks = {0.0, end, *(time for signal in signals.values() for time, _ in signal.points if time < end)}
    times = np.array(sorted(breaks | set(np.arange(0.0, end, 50e-12))))
    return {"time": times} | {name: signal.at(times) for name, signal in signals.items()}


def write(waves, path):
    columns = []
    for name in edge_measure.COLUMNS:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns))


def frames(intervals_ns, errors_ps=None):
    errors_ps = errors_ps or [0.0] * len(intervals_ns)
    return [{"interval": interval * 1e-9, "error": error * 1e-12} for interval, error in zip(intervals_ns, errors_ps)]


def test_skew_is_worst_absolute_error_in_both_orders():
    print("edge_measure: worst skew, negative error larger")
    _, figures = edge_measure.measure(build(frames([-0.5, 0.2, 1.0, -0.05, 0.5], [0.7, -1.3, 0.0, 0.2, 0.0])), VDD)
    assert figures["skew_ps"] == pytest.approx(1.3, abs=0.01)
    print("edge_measure: worst skew, positive error larger")
    _, figures = edge_measure.measure(build(frames([-0.5, 0.2, 1.0, -0.05, 0.5], [-1.3, 0.7, 2.6, 0.0, 0.0])), VDD)
    assert figures["skew_ps"] == pytest.approx(2.6, abs=0.01)
    print("edge_measure: worst skew on a negative interval")
    _, figures = edge_measure.measure(build(frames([-0.5, 0.2, 1.0, -0.05, 0.5], [0.1, 0.2, 0.0, -0.9, 0.0])), VDD)
    assert figures["skew_ps"] == pytest.approx(0.9, abs=0.01)
    assert figures["sign_errors"] == 0 and figures["order_errors"] == 0


def test_known_times_per_frame():
    rows, figures = edge_measure.measure(build(frames([-1.0, 0.0, 0.5, -0.5], [0.0, 0.0, 2.0, 0.0])), VDD)
    assert [round(row["interval"] * 1e9, 6) for row in rows] == [-1.0, 0.0, 0.5, -0.5]
    assert rows[2]["skew"] * 1e12 == pytest.approx(2.0, abs=0.01)
    assert figures["clear_ns"] == pytest.approx(0.45, abs=0.001)
    assert figures["zero_skew_ps"] == pytest.approx(0.0, abs=0.01)


def test_clear_that_begins_at_done_of_the_frame_before():
    rows, figures = edge_measure.measure(build(frames([-1.0, 0.0, 0.5, -0.5], [0.0, 0.0, 2.0, 0.0]), True), VDD)
    assert [round(row["interval"] * 1e9, 6) for row in rows] == [-1.0, 0.0, 0.5, -0.5]
    assert rows[2]["skew"] * 1e12 == pytest.approx(2.0, abs=0.01)
    assert figures["clear_ns"] == pytest.approx(0.45, abs=0.001)
    assert figures["order_errors"] == 0 and figures["sign_errors"] == 0


def test_swapped_requests_are_caught():
    cases = frames([-0.5, 0.3, 1.0, 0.5])
    cases[1]["swap"] = True
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["skew_ps"] == pytest.approx(600.0, abs=0.1)
    assert figures["order_errors"] == 1


def test_wrong_sign_is_counted():
    cases = frames([-0.5, 0.3, 1.0, -1.0, 0.5])
    cases[2]["sign"] = True
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["sign_errors"] == 1
    print("edge_measure: inverted sign convention")
    inverted = [dict(case, sign=case["interval"] > 0) for case in frames([-0.5, 0.3, 1.0, -1.0, 0.5])]
    _, figures = edge_measure.measure(build(inverted), VDD)
    assert figures["sign_errors"] == 5


def test_sign_that_moves_after_done_is_counted():
    waves = build(frames([-0.5, 0.3, 1.0, 0.5]))
    late = (waves["time"] > FIRST_FALL + FRAME + 9e-9) & (waves["time"] < FIRST_FALL + FRAME + 9.5e-9)
    waves["sign"][late] = VDD
    _, figures = edge_measure.measure(waves, VDD)
    assert figures["sign_errors"] == 1


def test_edge_during_clear_is_skipped_and_early_request_counted():
    cases = frames([-0.5, 0.4, 1.0, 0.5])
    fall = FIRST_FALL + FRAME
    cases[1]["start_pulses"] = [(fall + 0.3e-9, 1.0e-9), (fall + 2.5e-9, 4e-9)]
    rows, figures = edge_measure.measure(build(cases), VDD)
    assert rows[1]["interval"] * 1e9 == pytest.approx(0.4, abs=1e-6)
    assert figures["order_errors"] == 0
    waves = build(cases)
    early = (waves["time"] > fall + 0.6e-9) & (waves["time"] < fall + 1.0e-9)
    waves["reqx"][early] = VDD
    _, figures = edge_measure.measure(waves, VDD)
    assert figures["order_errors"] == 1


def test_request_cleared_before_done_is_counted():
    cases = frames([-0.5, 0.3, 1.0, 0.5])
    cases[2]["request_clear"] = -1.0e-9
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["order_errors"] == 1


def test_request_standing_at_the_end_of_the_clear_is_counted():
    cases = frames([-0.5, 0.3, 1.0, 0.5])
    cases[1]["request_clear"] = 15.0e-9
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["order_errors"] == 1


def test_file_round_trip(tmp_path):
    path = tmp_path / edge_measure.WAVES_FILE
    write(build(frames([-0.2, 0.2, -0.5, 0.5], [0.5, -0.25, 0.0, 0.0])), path)
    _, figures = edge_measure.measure(edge_measure.load_waves(path), VDD)
    assert figures["skew_ps"] == pytest.approx(0.5, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.load_waves(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e-9 0.5 1e-9 garbage\n")
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.load_waves(path)
    path.write_text("\n".join(" ".join(["1e-9"] * 6) for _ in range(20)))
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.load_waves(path)


def test_request_that_never_rises_fails():
    waves = build(frames([-0.5, 0.3]))
    waves["reqy"][:] = 0.0
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.measure(waves, VDD)


def test_one_sign_only_fails():
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.measure(build(frames([0.2, 0.5, 1.0])), VDD)


def test_main_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.main()


def test_coincident_edges_take_either_rail_but_not_mid_rail():
    cases = frames([-0.5, 0.3, 1.0, 0.5])
    cases.insert(1, {"interval": 3e-16, "sign": True})
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["sign_errors"] == 0
    waves = build(cases)
    held = (waves["time"] > FIRST_FALL + FRAME + 7e-9) & (waves["time"] < FIRST_FALL + FRAME + 8e-9)
    waves["sign"][held] = VDD / 2
    _, figures = edge_measure.measure(waves, VDD)
    assert figures["sign_errors"] == 1


def test_signed_error_of_each_order_at_half_a_nanosecond():
    print("edge_measure: signed errors, STOP first larger")
    cases = frames([-0.5, 0.5, -0.2, 0.2, 1.0], [2.4, -0.8, 5.0, -5.0, 3.0])
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["stop_first_skew_ps"] == pytest.approx(2.4, abs=0.01)
    assert figures["start_first_skew_ps"] == pytest.approx(-0.8, abs=0.01)
    print("edge_measure: signed errors, START first larger")
    cases = frames([-0.5, 0.5, -1.0], [-0.6, 1.9, 0.0])
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["stop_first_skew_ps"] == pytest.approx(-0.6, abs=0.01)
    assert figures["start_first_skew_ps"] == pytest.approx(1.9, abs=0.01)


def test_signed_error_averages_repeated_frames():
    cases = frames([0.5, -0.5, 0.5], [1.0, 0.0, 2.0])
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["start_first_skew_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["stop_first_skew_ps"] == pytest.approx(0.0, abs=0.01)


def test_swapped_requests_flip_the_signed_error():
    cases = frames([0.5, -0.5, 1.0])
    cases[0]["swap"] = True
    _, figures = edge_measure.measure(build(cases), VDD)
    assert figures["start_first_skew_ps"] == pytest.approx(-1000.0, abs=0.1)
    assert figures["stop_first_skew_ps"] == pytest.approx(0.0, abs=0.01)


def test_missing_order_at_half_a_nanosecond_fails():
    print("edge_measure: no STOP-first frame at 0.5 ns")
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.measure(build(frames([-0.2, 0.5, -1.0])), VDD)
    print("edge_measure: no START-first frame at 0.5 ns")
    with pytest.raises(edge_measure.MeasureError):
        edge_measure.measure(build(frames([-0.5, 0.2, 1.0])), VDD)
