"""Known answers for the transfer-curve figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from convert_measure import (  # noqa: E402
    MeasureError,
    average_current,
    fit_error,
    fitted_step_ps,
    line_fit,
    min_step,
    parse_figures,
)

INTERVALS = [-1.000, -0.818, -0.636, -0.455, -0.273, -0.091, 0.091, 0.273, 0.455, 0.636, 0.818, 1.000]


def ideal_codes(step_ps, offset=0.0):
    return [round(1000.0 * t / step_ps + offset) for t in INTERVALS]


def test_line_of_known_step():
    codes = [1000.0 * t / 20.0 for t in INTERVALS]
    slope, intercept = line_fit(INTERVALS, codes)
    assert slope == pytest.approx(50.0)
    assert intercept == pytest.approx(0.0, abs=1e-9)
    assert fitted_step_ps(INTERVALS, codes) == pytest.approx(20.0)


def test_step_catches_factor_of_two():
    assert fitted_step_ps(INTERVALS, ideal_codes(18.0)) == pytest.approx(18.0, rel=0.01)
    assert fitted_step_ps(INTERVALS, ideal_codes(36.0)) == pytest.approx(36.0, rel=0.02)


def test_swapped_sign_does_not_rise():
    codes = [-c for c in ideal_codes(18.0)]
    assert min_step(INTERVALS, codes) < 0
    with pytest.raises(MeasureError):
        fitted_step_ps(INTERVALS, codes)


def test_min_step_sorts_by_interval():
    codes = ideal_codes(18.0)
    shuffled = list(zip(INTERVALS, codes))[::-1]
    assert min_step([s[0] for s in shuffled], [s[1] for s in shuffled]) == min_step(INTERVALS, codes)
    assert min_step(INTERVALS, codes) >= 9


def test_min_step_finds_a_flat_pair_in_either_place():
    codes = ideal_codes(18.0)
    first = list(codes)
    first[1] = first[0]
    last = list(codes)
    last[-2] = last[-1]
    assert min_step(INTERVALS, first) == 0
    assert min_step(INTERVALS, last) == 0


def test_fit_error_of_one_outlier():
    codes = np.array([1000.0 * t / 20.0 for t in INTERVALS])
    early = codes.copy()
    early[2] += 3.0
    late = codes.copy()
    late[9] -= 5.0
    assert 2.0 < fit_error(INTERVALS, early) < 3.0
    assert 4.0 < fit_error(INTERVALS, late) < 5.0


def test_fit_error_of_step_at_zero():
    codes = np.array([1000.0 * t / 20.0 + (1.0 if t > 0 else -1.0) for t in INTERVALS])
    assert fit_error(INTERVALS, codes) == pytest.approx(1.0, abs=0.6)


def test_average_current_weights_by_time():
    assert average_current([1e-12, 3e-12], [1e-9, 1e-9]) == pytest.approx(2e-3)
    assert average_current([3e-12, 1e-12], [3e-9, 1e-9]) == pytest.approx(1e-3)


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], ["x", "y"]])
def test_garbled_charges_fail(bad):
    with pytest.raises(MeasureError):
        average_current(bad, [1e-9] * max(len(bad), 1))


def test_garbled_codes_fail():
    with pytest.raises(MeasureError):
        fit_error(INTERVALS, ideal_codes(18.0)[:-1])
    with pytest.raises(MeasureError):
        fit_error(INTERVALS, [None] * 12)
    with pytest.raises(MeasureError):
        min_step([0.1, 0.1, 0.2], [1, 2, 3])


def test_parse_figures():
    text = "progress line\ncode = 12\nidd_charge = 3.5e-12\n"
    assert parse_figures(text, ["code", "idd_charge"]) == {"code": 12.0, "idd_charge": 3.5e-12}
    with pytest.raises(MeasureError):
        parse_figures(text, ["code", "missing"])
    with pytest.raises(MeasureError):
        parse_figures("code = abc\n", ["code"])
    with pytest.raises(MeasureError):
        parse_figures("code = 1\ncode = 2\n", ["code"])


def test_log_failure_signs():
    from converter_deck import log_failure

    clean = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nf0_code0 = 0\n"
    assert log_failure(clean) is None
    assert log_failure("Cannot open shared library x.so\n") == "cannot open"
    assert log_failure("doAnalyses: TRAN:  Timestep too small; time = 2.5e-08\n") == "timestep too small"
    assert log_failure("Error: measure  idd_time  :\n") == "error"
    assert log_failure("Warning: source stepping failed\n") == "failed"


def _ring_waves(tap_times, stop, period=1e-12):
    from convert_measure import rising_crossings  # noqa: F401

    time = np.arange(0.0, stop + 1e-9, period)
    enable = np.where((time > 0.1e-9) & (time < stop), 1.8, 0.0)
    nodes = []
    for node in range(9):
        wave = np.zeros_like(time)
        for tap in tap_times[node::9]:
            wave = np.where((time >= tap) & (time < tap + 0.3e-9), 1.8, wave)
        nodes.append(wave)
    return time, enable, nodes


def test_stop_lead_of_known_ring():
    from convert_measure import stop_leads

    taps = [0.2e-9 + k * 160e-12 for k in range(12)]
    stop = taps[-1] + 50e-12
    time, enable, nodes = _ring_waves(taps, stop)
    leads = stop_leads(time, enable, nodes, 0.9)
    assert len(leads) == 1
    assert leads[0] == pytest.approx(110e-12, abs=3e-12)


def test_stop_lead_ignores_falling_edges():
    from convert_measure import stop_leads

    taps = [0.2e-9 + k * 160e-12 for k in range(12)]
    stop = taps[-1] + 130e-12
    time, enable, nodes = _ring_waves(taps, stop)
    inverted = [1.8 - node for node in nodes]
    assert stop_leads(time, enable, nodes, 0.9)[0] == pytest.approx(30e-12, abs=3e-12)
    assert stop_leads(time, enable, inverted, 0.9)[0] != pytest.approx(30e-12, abs=3e-12)


def test_stop_lead_needs_input():
    from convert_measure import stop_leads

    with pytest.raises(MeasureError):
        stop_leads([0.0, 1.0], [0.0, 1.8], [], 0.9)
    with pytest.raises(MeasureError):
        stop_leads([0.0, 1.0, 2.0], [1.8, 0.0, 0.0], [[0, 0, 0]], 0.9)


def test_average_current_is_charge_weighted_in_both_orders():
    # a mean of the two ratios (1 mA and 3 mA) would read 2 mA
    assert average_current([1e-12, 6e-12], [1e-9, 2e-9]) == pytest.approx(7e-12 / 3e-9)
    assert average_current([6e-12, 1e-12], [2e-9, 1e-9]) == pytest.approx(7e-12 / 3e-9)


def _frame_figures(code, frame=0, valid=1.8, m=0):
    figures = {f"f{frame}_code{bit}": 1.8 * ((code & 0xFF) >> bit & 1) for bit in range(8)}
    figures.update({f"f{frame}_valid": valid, f"f{frame}_ovr": 0.0, f"f{frame}_done": 1.8,
                    f"f{frame}_sign": 0.0})
    figures.update({f"f{frame}_m{bit}": 1.8 * (m >> bit & 1) for bit in range(12)})
    return figures


@pytest.mark.parametrize("code", [0, 1, 5, -1, -5, 127, -127, -128])
def test_frame_code_is_twos_complement(code):
    from converter_deck import frame_results

    assert frame_results(_frame_figures(code, m=2290), 1)[0]["code"] == code
    assert frame_results(_frame_figures(code, m=2290), 1)[0]["m"] == 2290


def test_frame_results_of_several_frames_keep_their_order():
    from converter_deck import frame_results

    figures = {**_frame_figures(-7, frame=0), **_frame_figures(12, frame=1, valid=0.0)}
    results = frame_results(figures, 2)
    assert [(r["code"], r["valid"]) for r in results] == [(-7, True), (12, False)]


def test_frame_results_need_every_bit():
    from converter_deck import frame_results

    figures = _frame_figures(3)
    del figures["f0_code7"]
    with pytest.raises(KeyError):
        frame_results(figures, 1)


def test_analysis_seconds():
    from converter_deck import analysis_seconds

    log = "Using KLU as Direct Linear Solver\nTotal analysis time (seconds) = 212.5\nf0_code0 = 0\n"
    assert analysis_seconds(log) == pytest.approx(212.5)
    with pytest.raises(MeasureError):
        analysis_seconds("no time here\n")
    with pytest.raises(MeasureError):
        analysis_seconds("Total analysis time (seconds) = soon\n")
    with pytest.raises(MeasureError):
        analysis_seconds(log + log)


def _measure_times(deck):
    """Times of the 'meas tran NAME find v(SIGNAL) at=T' lines of a deck, in ns."""
    times = {}
    for line in deck.splitlines():
        words = line.split()
        if words[:2] == ["meas", "tran"] and words[-1].startswith("at="):
            times[words[2]] = float(words[-1][3:].rstrip("n"))
    return times


def test_deck_reads_outputs_one_frame_after_the_frame():
    from converter_deck import PERIOD_NS, deck_text, read_time_ns

    deck = deck_text([0.3, 0.5, -0.5], "header.spice", "netlist.spice", "latency")
    times = _measure_times(deck)
    for frame in range(3):
        assert times[f"f{frame}_done"] == pytest.approx(read_time_ns(frame))
        assert times[f"f{frame}_sign"] == pytest.approx(read_time_ns(frame))
        for signal in ("code0", "code7", "valid", "ovr", "m0", "m11"):
            assert times[f"f{frame}_{signal}"] == pytest.approx(read_time_ns(frame) + PERIOD_NS)

    # the run lasts past the outputs of the last frame, and no longer than a frame more
    stop = [float(line.split()[2].rstrip("n")) for line in deck.splitlines() if line.startswith("tran ")]
    assert len(stop) == 1
    assert read_time_ns(3) < stop[0] < read_time_ns(3) + 1.0


def test_deck_puts_no_edge_in_the_frame_that_reads_out():
    from converter_deck import clock_fall_ns, deck_text

    deck = deck_text([0.3, 0.5, -0.5], "header.spice", "netlist.spice", "latency")
    for source in ("vstart", "vstop"):
        line = next(line for line in deck.splitlines() if line.startswith(source + " "))
        points = line[line.index("pwl(") + 4:line.rindex(")")].split()
        rises = [float(t.rstrip("n")) for t, v in zip(points[::2], points[1::2]) if v == "{vdd}"]
        assert max(rises) < clock_fall_ns(3)


def _rises(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(t.rstrip("n")) for t in points[::2]]
    levels = points[1::2]
    return [times[index - 1] for index in range(1, len(levels)) if levels[index] == "{vdd}" and levels[index - 1] == "0"]


@pytest.mark.parametrize("interval, first, second", [(0.5, "vstart", "vstop"), (-0.5, "vstop", "vstart")])
def test_late_deck_puts_the_later_edge_at_its_limit(interval, first, second):
    from converter_deck import EDGE_PS, PERIOD_NS, clock_fall_ns, deck_text

    print(f"late placement of T = {interval:+.1f} ns")
    deck = deck_text([0.3, interval], "header.spice", "netlist.spice", "late", late=True)
    clock_rise = clock_fall_ns(1) + PERIOD_NS / 2
    later = _rises(deck, second)[1]
    earlier = _rises(deck, first)[1]
    assert clock_rise - (later + EDGE_PS / 1000) == pytest.approx(4.5)
    assert later - earlier == pytest.approx(abs(interval))
    assert "wrdata taps.txt v(done)" in deck


def test_late_deck_pulses_fall_while_clk_is_low():
    from converter_deck import PERIOD_NS, clock_fall_ns, deck_text

    print("START and STOP pulses of the late placement")
    deck = deck_text([0.3, 1.0, -1.0], "header.spice", "netlist.spice", "late", late=True)
    for source in ("vstart", "vstop"):
        line = next(line for line in deck.splitlines() if line.startswith(source + " "))
        points = line[line.index("pwl(") + 4:line.rindex(")")].split()
        times = [float(t.rstrip("n")) for t in points[::2]]
        for frame in range(3):
            inside = [t for t in times if clock_fall_ns(frame) < t < clock_fall_ns(frame + 1)]
            assert inside and max(inside) < clock_fall_ns(frame) + PERIOD_NS / 2


def _frames_of_taps(lags_ns, done_ns=(6.0, 26.0)):
    """DONE rising in each 20 ns frame and one tap whose last edge comes lag ns after it."""
    from convert_measure import last_tap_after_done

    time = np.linspace(0.0, 40e-9, 40001)
    done = np.zeros_like(time)
    tap = np.zeros_like(time)
    other = np.zeros_like(time)
    for rise, lag in zip(done_ns, lags_ns):
        done[(time >= rise * 1e-9) & (time < (rise + 8) * 1e-9)] = 1.8
        tap[(time >= (rise - 3) * 1e-9) & (time < (rise + lag) * 1e-9)] = 1.8
        other[(time >= (rise - 2) * 1e-9) & (time < (rise - 1) * 1e-9)] = 1.8
    return last_tap_after_done(time, done, [other, tap], [0.0, 20e-9, 40e-9], 0.9)


def test_tap_lag_of_known_frames():
    print("a tap that falls 0.4 ns after DONE, then one that falls 1 ns before it")
    lags = _frames_of_taps([0.4, -1.0])
    assert lags[0] == pytest.approx(0.4e-9, abs=3e-12)
    assert lags[1] == pytest.approx(-1.0e-9, abs=3e-12)


@pytest.mark.parametrize("order", [[0.7, 0.2], [0.2, 0.7]])
def test_tap_lag_worst_in_either_order(order):
    print(f"lags {order} ns, the worst is the larger in either place")
    assert max(_frames_of_taps(order)) == pytest.approx(0.7e-9, abs=3e-12)


def test_tap_lag_counts_rising_edges_too():
    from convert_measure import last_tap_after_done

    print("a tap that rises 0.3 ns after DONE")
    time = np.linspace(0.0, 20e-9, 20001)
    done = np.where(time >= 6e-9, 1.8, 0.0)
    tap = np.where(time >= 6.3e-9, 1.8, 0.0)
    lags = last_tap_after_done(time, done, [tap], [0.0, 20e-9], 0.9)
    assert lags == [pytest.approx(0.3e-9, abs=3e-12)]


def test_tap_lag_needs_done_and_finite_waves():
    from convert_measure import last_tap_after_done

    print("a frame without DONE, and a garbled wave, must fail")
    time = np.linspace(0.0, 20e-9, 2001)
    tap = np.where(time >= 5e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        last_tap_after_done(time, np.zeros_like(time), [tap], [0.0, 20e-9], 0.9)
    done = np.where(time >= 6e-9, 1.8, 0.0)
    bad = tap.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        last_tap_after_done(time, done, [bad], [0.0, 20e-9], 0.9)
    with pytest.raises(MeasureError):
        last_tap_after_done(time, done, [], [0.0, 20e-9], 0.9)


def test_quiet_time_of_known_frames():
    from convert_measure import quiet_before_capture

    print("taps last move 9.2 and 7.0 ns into frames captured at 10 ns")
    time = np.linspace(0.0, 40e-9, 40001)
    tap = np.zeros_like(time)
    tap[(time >= 3e-9) & (time < 9.2e-9)] = 1.8
    tap[(time >= 24e-9) & (time < 27e-9)] = 1.8
    quiet = quiet_before_capture(time, [tap], [(0.0, 10e-9), (20e-9, 30e-9)], 0.9)
    assert quiet[0] == pytest.approx(0.8e-9, abs=3e-12)
    assert quiet[1] == pytest.approx(3.0e-9, abs=3e-12)


@pytest.mark.parametrize("order", [(9.5, 8.0), (8.0, 9.5)])
def test_quiet_time_worst_in_either_order(order):
    from convert_measure import quiet_before_capture

    print(f"last edges {order} ns into two frames, the shortest quiet time is 0.5 ns in either place")
    time = np.linspace(0.0, 40e-9, 40001)
    tap = np.zeros_like(time)
    for frame, last in enumerate(order):
        tap[(time >= (20 * frame + 2) * 1e-9) & (time < (20 * frame + last) * 1e-9)] = 1.8
    quiet = quiet_before_capture(time, [tap], [(0.0, 10e-9), (20e-9, 30e-9)], 0.9)
    assert min(quiet) == pytest.approx(0.5e-9, abs=3e-12)


def test_quiet_time_ignores_edges_after_the_capture():
    from convert_measure import quiet_before_capture

    print("an edge after CLK rises belongs to no capture window")
    time = np.linspace(0.0, 20e-9, 20001)
    tap = np.where((time >= 4e-9) & (time < 12e-9), 1.8, 0.0)
    assert quiet_before_capture(time, [tap], [(0.0, 10e-9)], 0.9) == [pytest.approx(6e-9, abs=3e-12)]


def test_quiet_time_needs_edges_and_finite_waves():
    from convert_measure import quiet_before_capture

    print("a window without edges, a garbled wave and no taps must fail")
    time = np.linspace(0.0, 20e-9, 2001)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        quiet_before_capture(time, [flat], [(0.0, 10e-9)], 0.9)
    tap = np.where(time >= 5e-9, 1.8, 0.0)
    tap[50] = np.nan
    with pytest.raises(MeasureError):
        quiet_before_capture(time, [tap], [(0.0, 10e-9)], 0.9)
    with pytest.raises(MeasureError):
        quiet_before_capture(time, [], [(0.0, 10e-9)], 0.9)


# Frames as the logic captures them, for the offset bench's record of lost frames

def _capture_table(folder, rises_ns, times_ns=np.linspace(0.0, 60.0, 60001)):
    """taps.txt of a two-frame run: DONE low, then 18 taps with the given rising edges in ns.

    Each tap rises at each of its times and falls 0.3 ns later.
    """
    columns = [times_ns * 1e-9, np.zeros_like(times_ns)]
    for rises in rises_ns:
        wave = np.zeros_like(times_ns)
        for rise in rises:
            wave[(times_ns >= rise) & (times_ns < rise + 0.3)] = 1.8
        columns.append(wave)
    np.savetxt(folder / "taps.txt", np.column_stack(columns))


def _capture_figures(frames, rows, sign=0, done=1):
    figures = {}
    for frame in range(frames):
        bits = "".join(rows)
        for index in range(81):
            figures[f"f{frame}_q{index}"] = 1.8 if bits[index] == "1" else 0.0
        figures[f"f{frame}_sign"] = 1.8 * sign
        figures[f"f{frame}_done"] = 1.8 * done
    return figures


ROWS = ["111100000", "011110000", "001111000", "000111100", "000011110",
        "000001111", "100000111", "110000011", "111000001"]


def test_captured_frames_count_laps_until_each_capture(tmp_path):
    from converter_deck import capture_time_ns, captured_frames

    # X tap 0 rises twice before the first capture and once more before the second;
    # Y tap 8 rises only after the first capture; every other tap once in frame 0
    first, second = capture_time_ns(0), capture_time_ns(1)
    rises = [[first - 3.0, first - 1.0, second - 2.0]] + [[first - 2.0]] * 16 + [[first + 1.0]]
    _capture_table(tmp_path, rises)
    lines = captured_frames(tmp_path, _capture_figures(2, ROWS, sign=1), 2, 0.9)
    print("\n".join(lines))
    assert lines[0] == "0 1 1 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 " + " ".join(ROWS)
    assert lines[1] == "1 1 1 3 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 " + " ".join(ROWS)


def test_captured_frames_keep_the_matrix_order(tmp_path):
    from converter_deck import captured_frames

    # Q[9r + c] is row r, X tap c: a lone 1 at Q10 is row 1, tap 1
    _capture_table(tmp_path, [[1.0]] * 18)
    figures = _capture_figures(1, ["0" * 9] * 9)
    figures["f0_q10"] = 1.8
    rows = captured_frames(tmp_path, figures, 1, 0.9)[0].split()[21:]
    assert rows[1] == "010000000" and all(row == "0" * 9 for index, row in enumerate(rows) if index != 1)


def test_captured_frames_need_their_table(tmp_path):
    from converter_deck import captured_frames

    with pytest.raises(MeasureError):
        captured_frames(tmp_path, _capture_figures(1, ROWS), 1, 0.9)
    np.savetxt(tmp_path / "taps.txt", np.zeros((10, 12)))
    with pytest.raises(MeasureError):
        captured_frames(tmp_path, _capture_figures(1, ROWS), 1, 0.9)
    _capture_table(tmp_path, [[1.0]] * 18)
    with pytest.raises(KeyError):
        captured_frames(tmp_path, {}, 1, 0.9)


@pytest.mark.parametrize("start_ns", [2.5, 3.0])
def test_offset_deck_places_start_and_stop_together(start_ns):
    from converter_deck import PERIOD_NS, capture_time_ns, clock_fall_ns, deck_text

    print(f"coincident edges {start_ns} ns after CLK falls")
    deck = deck_text([0.0, 0.0, 0.0], "header.spice", "netlist.spice", "offset", start_ns=start_ns,
                     record_matrix=True)
    starts, stops = _rises(deck, "vstart"), _rises(deck, "vstop")
    assert starts == stops
    assert starts == pytest.approx([clock_fall_ns(frame) + start_ns for frame in range(3)])
    times = _measure_times(deck)
    assert times["f2_q80"] == pytest.approx(capture_time_ns(2)) == pytest.approx(clock_fall_ns(2) + PERIOD_NS / 2)
    assert "v(q80)" in next(line for line in deck.splitlines() if line.startswith("save "))
