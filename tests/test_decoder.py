"""Lap counter, decoder and reference decode tests"""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import decode  # noqa: E402
from model.decode import (  # noqa: E402
    SPAN,
    TAPS,
    Frame,
    IdealRings,
    Output,
    code_of,
    decode_frame,
    decode_sequence,
    ideal_frame,
    newest_tap,
    row_top,
)
from logic_frames import (  # noqa: E402
    DIRECTED,
    Expected,
    frame_with_m,
    j_max_of,
    random_expected,
    random_sequence,
    read_converter_frames,
    ring_frames,
    stale_candidate,
    tap_edge_lines,
    with_stale_top,
)

RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "logic"
SUMMARY = re.compile(r"^(.+): (\d+) (frames|laps), (\d+) failures, (\d+) unknown$", re.M)
RANDOM_FRAMES = 100_000
ICARUS_FRAMES = 10_000
LOGIC_FRAMES = 5_000


def progress(message):
    print(f"[decoder] {message}", flush=True)


# Bench builds

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("icarus")
    sources = {
        "lap_counter": [RTL / "lap_counter.sv", BENCHES / "tb_lap_counter.sv"],
        "decoder": [RTL / "decoder.sv", BENCHES / "tb_decoder.sv"],
        "tdc_logic": [RTL / "lap_counter.sv", RTL / "decoder.sv", RTL / "tdc_logic.sv",
                      BENCHES / "tb_tdc_logic.sv"],
    }
    built = {}
    for name, files in sources.items():
        binary = folder / name
        progress(f"compiling {name} bench in Icarus")
        result = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-I", str(BENCHES), "-o", str(binary)]
            + [str(f) for f in files],
            capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"iverilog failed on {name}:\n{result.stderr}")
        built[name] = binary
    built["folder"] = folder
    return built


@pytest.fixture(scope="module")
def verilated_decoder(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("verilator")
    progress("compiling the decoder bench in Verilator")
    result = subprocess.run(
        ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "1",
         "-I" + str(BENCHES), "--top-module", "tb_decoder", "--Mdir", str(folder / "obj"),
         "-o", "tb_decoder", str(RTL / "decoder.sv"), str(BENCHES / "tb_decoder.sv")],
        capture_output=True, text=True)
    binary = folder / "obj" / "tb_decoder"
    if result.returncode != 0 or not binary.exists():
        pytest.fail(f"verilator failed on the decoder bench:\n{result.stdout[-3000:]}"
                    f"{result.stderr[-3000:]}")
    return binary


def test_rtl_lint():
    progress("linting rtl/ in Verilator with -Wall")
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "tdc_cosim"]
        + [str(RTL / name) for name in
           ("lap_counter.sv", "decoder.sv", "tdc_logic.sv", "tdc_cosim.sv")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def run_bench(binary, frame_file=None):
    """Run a bench and return its summary (name, count, failures, unknown) and log."""
    if binary.suffix == "" and binary.parent.name == "obj":
        command = [str(binary)]
    else:
        command = ["vvp", "-n", str(binary)]
    if frame_file is not None:
        command.append(f"+frames={frame_file}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    found = SUMMARY.findall(log)
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"bench {binary.name} did not finish:\n{log[-3000:]}")
    name, count, _, failures, unknown = found[0]
    return (name, int(count), int(failures), int(unknown)), log


# Reference decode

def test_reference_exact_steps():
    progress("reference: intervals of exactly k steps")
    for delta, lead_x, lead_y in ((1.0, 0.5, 0.3), (18e-12, 0.9, 0.05), (26e-12, 0.13, 0.77)):
        for k in (0, 1, 2, 7, 9, 50, 126, 127):
            rings = IdealRings(delta=delta, lead_x=lead_x, lead_y=lead_y)
            outputs = decode_sequence(ring_frames(rings, [0.3 * delta, k * delta, -k * delta]))
            assert [o.valid for o in outputs] == [0, 1, 1]
            assert outputs[1].code == k, (delta, k)
            assert outputs[2].code == -k, (delta, k)
            assert outputs[1].ovr == outputs[2].ovr == 0


def test_reference_matches_closed_form():
    progress("reference: M against floor((phi_y - phi_x) / delta) for 5000 frames")
    rng = np.random.default_rng(11)
    catch_up_rows = set()
    for _ in range(5000):
        phi_x, phi_y = rng.uniform(-40000.0, -100.0, size=2)
        t_stop = max(phi_x, phi_y) + rng.uniform(80.0, 200.0)
        frame = ideal_frame(phi_x, phi_y, t_stop, 9.0, 8.0)
        decoded = decode_frame(frame)
        assert decoded.agrees
        assert decoded.m == int(np.floor(phi_y - phi_x)) % SPAN
        catch_up_rows.add((int(np.floor(phi_y - phi_x)) - 8 * int(decoded.i_new)) % TAPS)
    # the best row must have been found at every distance from the newest row
    assert catch_up_rows == set(range(TAPS))


def test_reference_wraps_near_zero():
    progress("reference: M modulo 2304 of 0, 3 and 2303")
    for target in (0, 3, 7, 2303, 2296):
        assert decode_frame(frame_with_m(target)).m == target


def test_reference_code_arithmetic():
    assert code_of(5, 2300, 0) == (9, 0)
    assert code_of(2300, 5, 0) == (-9, 0)
    assert code_of(5, 2300, 1) == (-9, 0)
    assert code_of(130, 3, 0) == (127, 0)
    assert code_of(131, 3, 0) == (127, 1)
    assert code_of(131, 3, 1) == (-127, 1)
    assert code_of(3, 131, 0) == (-127, 1)
    assert code_of(1000, 0, 0) == (127, 1)


def test_reference_row_top():
    assert row_top([0, 0, 0, 0, 0, 1, 1, 1, 1]) == 8
    assert row_top([1, 1, 0, 0, 0, 0, 1, 1, 1]) == 1
    assert row_top([1, 1, 1, 1, 1, 0, 0, 0, 0]) == 4
    assert row_top([0, 0, 1, 1, 1, 1, 0, 0, 0]) == 5


@pytest.mark.parametrize("row", [
    [0, 1, 1, 0, 1, 1, 0, 0, 0],
    [0] * 9,
    [1] * 9,
    [1, 1, 0, 0, 0, 0, 0, 0],
    [0, 0, 2, 1, 1, 0, 0, 0, 0],
])
def test_reference_rejects_garbled_row(row):
    with pytest.raises(ValueError):
        row_top(row)


def test_reference_rejects_garbled_frames():
    good = frame_with_m(100)
    with pytest.raises(ValueError):
        Frame(rows=good.rows[:8], x_laps=good.x_laps, y_laps=good.y_laps)
    with pytest.raises(ValueError):
        Frame(rows=good.rows, x_laps=good.x_laps[:8], y_laps=good.y_laps)
    with pytest.raises(ValueError):
        Frame(rows=good.rows, x_laps=good.x_laps, y_laps=np.full(9, 256))
    with pytest.raises(ValueError):
        Frame(rows=good.rows, x_laps=good.x_laps, y_laps=good.y_laps, sign=2)
    with pytest.raises(ValueError):
        Frame(rows=good.rows, x_laps=good.x_laps, y_laps=good.y_laps.astype(float))
    rows = good.rows.copy()
    rows[4] = [1, 0, 1, 0, 1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        decode_frame(Frame(rows=rows, x_laps=good.x_laps, y_laps=good.y_laps))
    laps = good.y_laps.copy()
    laps[3] = (laps[0] + 5) % 256
    with pytest.raises(ValueError):
        decode_frame(Frame(rows=good.rows, x_laps=good.x_laps, y_laps=laps))
    with pytest.raises(ValueError):
        newest_tap([4, 4, 3, 4, 3, 3, 3, 3, 3])


def test_reference_flags_stale_top_bit():
    frame = stale_candidate()
    assert decode_frame(frame).agrees
    assert not decode_frame(with_stale_top(frame)).agrees


STALE_AFTER_STAY = ("a stale 1 after a stay into the newest row reads as the steps 0 and 2 that "
                    "the SAFF spread gives real frames at the catch-up (offset sample 2, frame 1), "
                    "so the checks allow it; 19.4 % of random frames stay blind to a stale 1")


def last_steps(frame):
    p_new = newest_tap(frame.y_laps)
    tops = [row_top(frame.rows[(p_new + k) % TAPS]) for k in range(1, TAPS + 1)]
    return [(b - a) % TAPS for a, b in zip(tops, tops[1:])][-2:]


def test_reference_flags_stale_top_bit_unless_the_step_before_stays():
    frames = [f for segment in random_sequence(2_000, seed=7) for f in segment]
    advanced = [f for f in frames if (j_max_of(f) - decode_frame(f).j_new) % SPAN == 1]
    caught = [f for f in advanced if last_steps(f) == [1, 1]]
    after_stay = [f for f in advanced if last_steps(f) == [0, 1]]
    progress(f"{len(caught)} frames advance on both last steps, {len(after_stay)} after a stay")
    assert len(caught) > 100 and len(after_stay) > 20
    assert not any(decode_frame(with_stale_top(f)).consistent for f in caught)
    assert all(decode_frame(with_stale_top(f)).consistent for f in after_stay)


@pytest.mark.xfail(strict=True, reason=STALE_AFTER_STAY)
def test_reference_flags_stale_top_bit_after_an_advance():
    # X tap 7 rose after the newest Y tap, so its counter agrees with the stale 1
    frame = frame_with_m(3)
    p_new = newest_tap(frame.y_laps)
    assert (p_new, row_top(frame.rows[p_new])) == (5, 6)
    assert (j_max_of(frame) - decode_frame(frame).j_new) % SPAN == 1
    stale = with_stale_top(frame)
    assert stale.rows[5].tolist() == [0, 0, 0, 1, 1, 1, 1, 1, 0]
    decoded = decode_frame(stale)
    assert decoded.agrees and not decoded.consistent
    outputs = decode_sequence([frame_with_m(2290), stale])
    assert (outputs[1].valid, outputs[1].code) == (0, 0)
    outputs = decode_sequence([frame_with_m(2290), frame])
    assert (outputs[1].valid, outputs[1].code, outputs[1].m) == (1, 17, 3)


def test_reference_stale_top_bits_left_blind():
    """Stale 1s that pass every check read M one or two steps high."""
    progress("reference: stale 1 on every frame of 20000 whose X ring advanced one tap")
    frames = [f for segment in random_sequence(20_000, seed=2304) for f in segment]
    advanced = blind = 0
    for frame in frames:
        decoded = decode_frame(frame)
        assert decoded.consistent
        if (j_max_of(frame) - decoded.j_new) % SPAN != 1:
            continue
        advanced += 1
        stale = decode_frame(with_stale_top(frame))
        if stale.agrees and stale.consistent:
            blind += 1
            assert (stale.m - decoded.m) % SPAN in (1, 2)
    progress(f"{advanced} advanced one tap, {blind} stale 1s undetected "
             f"({100 * blind / len(frames):.1f} % of all frames)")
    assert 0.40 < advanced / len(frames) < 0.50
    assert 0.17 < blind / len(frames) < 0.22


def test_reference_rows_a_tap_ahead_left_blind():
    """Older rows moved one tap forward, as a late Y tap line would: how many pass every check."""
    progress("reference: each older row of 4000 random frames moved one tap forward")
    frames = [f for segment in random_sequence(4_000, seed=11) for f in segment]
    moved = passed = far = 0
    for frame in frames:
        decoded = decode_frame(frame)
        p_new = newest_tap(frame.y_laps)
        for k in range(1, TAPS):
            rows = frame.rows.copy()
            rows[(p_new + k) % TAPS] = np.roll(rows[(p_new + k) % TAPS], 1)
            ahead = decode_frame(Frame(rows=rows, x_laps=frame.x_laps, y_laps=frame.y_laps))
            moved += 1
            if ahead.agrees and ahead.consistent:
                passed += 1
                step = (ahead.m - decoded.m) % SPAN
                assert 1 <= step <= 8
                far += step > 3
    progress(f"{moved} rows moved, {passed} pass ({100 * passed / moved:.1f} %), "
             f"{far} of them with M more than 3 steps high")
    assert 0.40 < passed / moved < 0.52
    assert 0.10 < far / moved < 0.17


def test_reference_flags_rows_out_of_step():
    expected = DIRECTED["long_run"]()
    assert [o.valid for o in expected.outputs] == [0, 1, 0, 0, 1, 0, 0, 1]


# Frames of the transistor-level converter

def converter_run(name="convert_tt_run1"):
    runs = read_converter_frames()
    assert list(runs) == ["convert_tt_run1", "offset_tt_sample_1", "offset_tt_sample_2",
                          "offset_late_start_tt_sample_1", "offset_late_start_tt_sample_2",
                          "offset_late_start_tt_sample_5"]
    return runs[name]


def test_reference_accepts_converter_frames():
    frames = converter_run()
    for frame in frames:
        decoded = decode_frame(frame)
        assert decoded.agrees and decoded.consistent
    outputs = decode_sequence(frames)
    assert [o.valid for o in outputs] == [0, 1, 1, 1, 1, 1, 1]
    assert [o.code for o in outputs[1:]] == [-34, -19, -4, 11, 27, 43]


@pytest.mark.parametrize("name, codes", [
    ("offset_tt_sample_1", [1, 1, 0, 2, 0, 2, 1, 0]),
    ("offset_tt_sample_2", [2, 1, 1, 1, 1, 1, 2, 2]),
    ("offset_late_start_tt_sample_1", [1, -1, 1, 3, 1, -1, 3, 1]),
    ("offset_late_start_tt_sample_2", [0, 2, 1, 3, -1, 1, 3, 0]),
    ("offset_late_start_tt_sample_5", [1, 4, 1, 1, 0, 1, 1, 3]),
])
def test_reference_accepts_offset_frames(name, codes):
    frames = converter_run(name)
    for frame in frames:
        decoded = decode_frame(frame)
        assert decoded.agrees and decoded.consistent
    outputs = decode_sequence(frames)
    assert [o.valid for o in outputs] == [0] + [1] * 8
    assert [o.code for o in outputs[1:]] == codes


def test_first_offset_frame_of_sample_2_reads_two_taps_at_the_catch_up():
    # both rows beside the catch-up are off by one tap, in opposite directions
    frame = converter_run("offset_tt_sample_2")[1]
    p_new = newest_tap(frame.y_laps)
    tops = [row_top(frame.rows[(p_new + k) % TAPS]) for k in range(1, TAPS + 1)]
    assert [(b - a) % TAPS for a, b in zip(tops, tops[1:])] == [1, 1, 0, 2, 0, 1, 1, 1]


@pytest.mark.parametrize("name, frame", [
    ("offset_late_start_tt_sample_1", 4),
    ("offset_late_start_tt_sample_2", 7),
    ("offset_late_start_tt_sample_5", 2),
])
def test_late_y_row_reads_two_taps_then_a_stay(name, frame):
    # the fourth row from the oldest counts one X tap more than its neighbours
    captured = converter_run(name)[frame]
    p_new = newest_tap(captured.y_laps)
    tops = [row_top(captured.rows[(p_new + k) % TAPS]) for k in range(1, TAPS + 1)]
    assert [(b - a) % TAPS for a, b in zip(tops, tops[1:])] == [0, 1, 2, 0, 1, 1, 1, 1]


def test_last_converter_frame_stays_at_both_ends():
    # T = +1.000 ns: the oldest row counts X tap 8 and the newest Y tap comes late
    frame = converter_run()[6]
    p_new = newest_tap(frame.y_laps)
    tops = [row_top(frame.rows[(p_new + k) % TAPS]) for k in range(1, TAPS + 1)]
    steps = [(b - a) % TAPS for a, b in zip(tops, tops[1:])]
    assert p_new == 6
    assert steps == [0, 1, 1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    "run 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 100000111\n",
    "run 0 0 1" + " 1" * 18 + " 10000011x" * 9 + "\n",
    "run 0 0 1" + " 1" * 18 + " 10000011" * 9 + "\n",
])
def test_converter_frames_reject_garbled_files(tmp_path, text):
    path = tmp_path / "frames.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_converter_frames(path)


def test_converter_frames_need_their_file(tmp_path):
    with pytest.raises(OSError):
        read_converter_frames(tmp_path / "absent.txt")


def test_decoder_converter_frames(benches):
    expected = DIRECTED["converter_frames"]()
    assert [o.valid for o in expected.outputs] == [0] + [1] * 6 + ([0] + [1] * 8) * 5
    check_decoder(benches, expected, "converter_frames")


# Lap counter

def test_lap_counter_300_laps(benches):
    progress("lap counter: 300 laps in Icarus")
    (name, laps, failures, unknown), log = run_bench(benches["lap_counter"])
    print(log, flush=True)
    assert (laps, failures, unknown) == (300, 0, 0)


# Decoder, directed cases

def check_decoder(benches, expected, label):
    path = expected.write(benches["folder"] / f"{label}.frames")
    (name, frames, failures, unknown), log = run_bench(benches["decoder"], path)
    progress(f"{label}: {frames} frames, {failures} failures, {unknown} unknown")
    assert frames == expected.frames, log
    assert failures == 0 and unknown == 0, log
    return log


@pytest.mark.parametrize("sign", [0, 1])
def test_decoder_wrap_of_m(benches, sign):
    targets = [2290, 2303, 0, 3, 2303, 5, 0]
    expected = DIRECTED[f"wrap_sign{sign}"]()
    assert [o.m for o in expected.outputs] == targets
    steps = [(b - a) % SPAN for a, b in zip(targets, targets[1:])]
    steps = [s - SPAN if s >= SPAN // 2 else s for s in steps]
    assert [o.code for o in expected.outputs[1:]] == [-s if sign else s for s in steps]
    check_decoder(benches, expected, f"wrap_sign{sign}")


def test_decoder_both_signs(benches):
    expected = DIRECTED["both_signs"]()
    codes = [o.code for o in expected.outputs[1:]]
    assert codes[:9] == [5, -5, 0, 31, -64, 1, -1, 100, -100]
    assert codes[9] in (17, 18) and codes[10] in (-17, -18)
    check_decoder(benches, expected, "both_signs")


def test_decoder_saturation(benches):
    expected = DIRECTED["saturation"]()
    got = [(o.code, o.ovr) for o in expected.outputs[1:]]
    assert got == [(127, 0), (127, 1), (-127, 0), (-127, 1), (127, 1), (-127, 1), (0, 0)]
    check_decoder(benches, expected, "saturation")


def test_decoder_stale_top_bit(benches):
    expected = DIRECTED["stale_idle"]()
    assert [o.valid for o in expected.outputs] == [0, 1, 1, 0, 0, 1, 1]
    check_decoder(benches, expected, "stale_top_bit")


@pytest.mark.xfail(strict=True, reason=STALE_AFTER_STAY)
def test_decoder_stale_top_bit_after_an_advance(benches):
    expected = DIRECTED["stale_advanced"]()
    assert [(o.valid, o.m) for o in expected.outputs] == [(0, 2290), (0, 5), (0, 5), (1, 20)]
    assert expected.outputs[3].code == 15
    check_decoder(benches, expected, "stale_advanced")


def test_decoder_rows_out_of_step(benches):
    expected = DIRECTED["long_run"]()
    assert [o.valid for o in expected.outputs] == [0, 1, 0, 0, 1, 0, 0, 1]
    check_decoder(benches, expected, "long_run")


def test_decoder_frame_without_done(benches):
    expected = DIRECTED["without_done"]()
    assert [o.valid for o in expected.outputs] == [0, 1, 1, 0, 0, 1, 1]
    assert [o.code for o in expected.outputs] == [0, 10, 20, 0, 0, 50, 60]
    check_decoder(benches, expected, "without_done")


def test_decoder_first_frame_after_reset(benches):
    expected = DIRECTED["after_reset"]()
    assert [o.valid for o in expected.outputs] == [0, 1, 1, 0, 1, 1]
    assert [o.code for o in expected.outputs] == [0, 12, -7, 0, 9, -2]
    check_decoder(benches, expected, "after_reset")


def test_decoder_garbled_rows_and_counts(benches):
    expected = DIRECTED["garbled"]()
    assert [o.valid for o in expected.outputs] == [0, 1, 1, 0, 0, 1, 0, 0]
    check_decoder(benches, expected, "garbled")


def test_decoder_bench_catches_a_wrong_code(benches):
    expected = Expected()
    expected.reset()
    expected.add(ring_frames(IdealRings(delta=1.0), [0.5, 12, -7]))
    expected.lines[2] = expected.lines[2].replace(" 0c ", " 0d ")
    path = expected.write(benches["folder"] / "wrong.frames")
    (name, frames, failures, unknown), log = run_bench(benches["decoder"], path)
    assert (frames, failures) == (3, 1), log

    # count a frame wrong in VALID and CODE once
    fields = expected.lines[2].split()
    fields[6] = "0"
    expected.lines[2] = " ".join(fields)
    path = expected.write(benches["folder"] / "wrong_twice.frames")
    (name, frames, failures, unknown), log = run_bench(benches["decoder"], path)
    assert "VALID 1, expected 0" in log and "CODE 12, expected 13" in log, log
    assert (frames, failures) == (3, 1), log


def test_decoder_bench_counts_unknown_outputs(benches):
    expected = Expected()
    expected.reset()
    expected.add(ring_frames(IdealRings(delta=1.0), [0.5, 12]))
    # Drive SIGN unknown, because Icarus resolves an unknown matrix to a known
    # VALID low through the if statements of the top search.
    fields = expected.lines[2].split()
    fields[1] = "x"
    expected.lines[2] = " ".join(fields)
    path = expected.write(benches["folder"] / "unknown.frames")
    (name, frames, failures, unknown), log = run_bench(benches["decoder"], path)
    assert (frames, unknown) == (2, 1), log


def test_decoder_bench_rejects_a_short_line(benches):
    path = benches["folder"] / "short.frames"
    path.write_text("R\nF 0 1 0 0\n")
    with pytest.raises(RuntimeError):
        run_bench(benches["decoder"], path)


# Random frames

def test_decoder_random_frames(benches, verilated_decoder):
    progress(f"generating {RANDOM_FRAMES} random frames of ideal rings")
    started = time.perf_counter()
    expected = random_expected(RANDOM_FRAMES, seed=2304)
    progress(f"frames and reference decode took {time.perf_counter() - started:.1f} s")

    outputs = expected.outputs
    valid = [o for o in outputs if o.valid]
    near_zero = sum(1 for o in outputs if o.m < 8)
    positive = sum(1 for o in valid if o.code > 0)
    negative = sum(1 for o in valid if o.code < 0)
    saturated = sum(1 for o in valid if o.ovr)
    progress(f"{len(valid)} valid, {near_zero} with M mod 2304 below 8, "
             f"{positive} positive, {negative} negative, {saturated} saturated")
    assert len(outputs) == RANDOM_FRAMES
    assert near_zero > 50 and positive > 1000 and negative > 1000 and saturated > 100
    assert len(valid) < RANDOM_FRAMES - 1000

    # run every frame in Verilator
    path = expected.write(benches["folder"] / "random.frames")
    started = time.perf_counter()
    (name, frames, failures, unknown), log = run_bench(verilated_decoder, path)
    progress(f"Verilator: {frames} frames, {failures} failures "
             f"in {time.perf_counter() - started:.1f} s")
    assert (frames, failures) == (RANDOM_FRAMES, 0), log

    # run the first frames in Icarus, which also sees unknown values
    head = []
    frames_kept = 0
    for line in expected.lines:
        if line.startswith("F"):
            if frames_kept == ICARUS_FRAMES:
                break
            frames_kept += 1
        head.append(line)
    path = benches["folder"] / "random_head.frames"
    path.write_text("\n".join(head) + "\n")
    started = time.perf_counter()
    (name, frames, failures, unknown), log = run_bench(benches["decoder"], path)
    progress(f"Icarus: {frames} frames, {failures} failures, {unknown} unknown "
             f"in {time.perf_counter() - started:.1f} s")
    assert (frames, failures, unknown) == (ICARUS_FRAMES, 0, 0), log


# Counters and decoder together

def test_tdc_logic_from_tap_edges(benches):
    progress(f"converter logic: {LOGIC_FRAMES} frames driven by tap edges")
    lines, expected = tap_edge_lines(LOGIC_FRAMES, seed=81)
    assert len(lines) == len(expected.lines)
    path = benches["folder"] / "logic.frames"
    path.write_text("\n".join(lines) + "\n")
    (name, frames, failures, unknown), log = run_bench(benches["tdc_logic"], path)
    progress(f"{name}: {frames} frames, {failures} failures, {unknown} unknown")
    assert frames == LOGIC_FRAMES, log
    assert failures == 0 and unknown == 0, log


# Row rule, one case a clause

def _rows_with_steps(steps, first_top=3, run=4):
    tops = [first_top]
    for step in steps:
        tops.append((tops[-1] + step) % 9)
    rows = [[1 if (top - c) % 9 < run else 0 for c in range(9)] for top in tops]
    return rows, tops


@pytest.mark.parametrize("steps, accepted", [
    ([1, 1, 1, 0, 1, 1, 1, 1], True),
    ([2, 0, 1, 1, 1, 1, 1, 1], True),
    ([0, 1, 1, 1, 1, 1, 1, 0], True),
    ([1, 0, 2, 0, 1, 1, 1, 1], True),
    ([0, 1, 2, 0, 1, 1, 1, 1], True),
    ([1, 1, 1, 0, 1, 2, 0, 1], True),
    ([1, 2, 0, 1, 1, 1, 1, 1], True),
    ([1, 1, 1, 1, 1, 2, 0, 1], False),
    ([0, 1, 1, 2, 0, 1, 1, 1], False),
    ([0, 1, 2, 1, 1, 1, 1, 1], False),
    ([1, 2, 1, 1, 1, 1, 1, 1], False),
    ([1, 1, 1, 1, 1, 1, 1, 2], False),
    ([1, 1, 1, 1, 1, 1, 0, 2], True),
    ([1, 2, 0, 1, 1, 2, 1, 1], False),
    ([1, 0, 1, 1, 0, 1, 1, 1], False),
    ([1, 1, 3, 0, 1, 1, 1, 1], False),
])
def test_row_rule_clause(steps, accepted):
    print(f"steps {steps}: expected {'accepted' if accepted else 'rejected'}")
    rows, tops = _rows_with_steps(steps)
    assert [decode.row_top(row) for row in rows] == tops
    assert decode.rows_consistent(rows, tops, 8) is accepted


@pytest.mark.parametrize("run", [3, 6])
def test_row_rule_run_length(run):
    print(f"every row a run of {run}: rejected")
    rows, tops = _rows_with_steps([1, 1, 1, 0, 1, 1, 1, 1], run=run)
    assert decode.rows_consistent(rows, tops, 8) is False
