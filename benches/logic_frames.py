"""Frame files of the logic testbenches"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONVERTER_FRAMES = ROOT / "tests" / "cases" / "converter_frames.txt"

sys.path.insert(0, str(ROOT))

from model.decode import (  # noqa: E402
    SPAN,
    TAPS,
    Frame,
    IdealRings,
    Output,
    decode_frame,
    decode_sequence,
    ideal_frame,
    newest_tap,
    row_top,
)


def packed(values, width):
    return sum(int(v) << (width * k) for k, v in enumerate(values))


def frame_line(frame, output, check_m=True, x_field=None, y_field=None):
    x_field = frame.x_laps if x_field is None else x_field
    y_field = frame.y_laps if y_field is None else y_field
    return (f"F {frame.sign:x} {frame.done:x} {packed(frame.q, 1):021x} "
            f"{packed(x_field, 8):018x} {packed(y_field, 8):018x} "
            f"{output.valid:x} {output.ovr:x} {output.code & 0xff:02x} {output.m:03x} "
            f"{int(check_m)}")


class Expected:
    """Outputs for events, with garbled frames handled as the decoder does."""

    def __init__(self):
        self.lines = []
        self.outputs = []
        self.frames = 0

    def reset(self):
        self.lines.append("R")

    def add(self, frames, garbled=()):
        # decode runs of clean frames with the reference and garbled ones by hand
        segment_start = 0
        for k in sorted(set(garbled)) + [len(frames)]:
            if k > segment_start:
                clean = frames[segment_start:k]
                outputs = decode_sequence(clean)
                for frame, output in zip(clean, outputs):
                    self.lines.append(frame_line(frame, output, check_m=bool(output.good)))
                    self.outputs.append(output)
            if k < len(frames):
                output = Output(code=0, valid=0, ovr=0, m=0)
                self.lines.append(frame_line(frames[k], output, check_m=False))
                self.outputs.append(output)
            segment_start = k + 1
        self.frames += len(frames)

    def extend(self, other):
        self.lines += other.lines
        self.outputs += other.outputs
        self.frames += other.frames

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")
        return path


def ring_frames(rings, intervals, windows=None, done=None):
    frames = []
    for n, interval in enumerate(intervals):
        window = None if windows is None else windows[n]
        flag = 1 if done is None else done[n]
        frames.append(rings.convert(interval, window=window, done=flag))
    return frames


def frame_with_m(target, sign=0, fraction=0.4, laps=2000):
    """Ideal frame (delta 1) whose M is target modulo 2304."""
    phi_x = -9.0 * laps - 0.25
    phi_y = phi_x + target + 4 * SPAN + fraction
    return ideal_frame(phi_x, phi_y, 50.0, 9.0, 8.0, sign=sign)


def j_max_of(frame):
    q_max = newest_tap(frame.x_laps)
    return TAPS * (int(frame.x_laps[q_max]) - 1) + q_max


def with_stale_top(frame):
    """The frame with a 1 on the tap after the newest row's top."""
    p_new = newest_tap(frame.y_laps)
    q_new = row_top(frame.rows[p_new])
    rows = frame.rows.copy()
    rows[p_new, (q_new + 1) % TAPS] = 1
    return Frame(rows=rows, x_laps=frame.x_laps, y_laps=frame.y_laps, sign=frame.sign,
                 done=frame.done)


def stale_candidate(seed=5):
    """An ideal frame whose X ring did not advance after the newest Y tap."""
    rng = np.random.default_rng(seed)
    rings = IdealRings(delta=1.0)
    for _ in range(200):
        frame = rings.convert(rng.uniform(-60.0, 60.0), window=rng.uniform(9.0, 11.0))
        decoded = decode_frame(frame)
        if (j_max_of(frame) - decoded.j_new) % SPAN == 0:
            return frame
    raise AssertionError("no frame with the X ring idle after the newest Y tap")


# Directed cases

def wrap_case(sign):
    targets = [2290, 2303, 0, 3, 2303, 5, 0]
    expected = Expected()
    expected.reset()
    expected.add([frame_with_m(t, sign=sign) for t in targets])
    return expected


def both_signs_case():
    rings = IdealRings(delta=1.0)
    intervals = [0.2, 5, -5, 0, 31, -64, 1, -1, 100, -100, 17.5, -17.5]
    expected = Expected()
    expected.reset()
    expected.add(ring_frames(rings, intervals))
    return expected


def saturation_case():
    rings = IdealRings(delta=1.0)
    intervals = [0.5, 127, 128, -127, -128, 300, -300, 0]
    expected = Expected()
    expected.reset()
    expected.add(ring_frames(rings, intervals))
    return expected


def stale_idle_case():
    stale = with_stale_top(stale_candidate())
    frames = ring_frames(IdealRings(delta=1.0, lead_x=0.2, lead_y=0.6), [1, 2, 3])
    after = ring_frames(IdealRings(delta=1.0, lead_x=0.7, lead_y=0.1), [4, 5, 6])
    expected = Expected()
    expected.reset()
    expected.add(frames + [stale] + after)
    return expected


def stale_advanced_case():
    """Stale 1 on X tap 7 of the newest row, where tap 7 rose after the newest Y tap."""
    frames = [frame_with_m(2290), with_stale_top(frame_with_m(3)), frame_with_m(5),
              frame_with_m(20)]
    expected = Expected()
    expected.reset()
    expected.add(frames)
    return expected


def without_done_case():
    rings = IdealRings(delta=1.0)
    intervals = [0.5, 10, 20, 30, 40, 50, 60]
    done = [1, 1, 1, 0, 1, 1, 1]
    expected = Expected()
    expected.reset()
    expected.add(ring_frames(rings, intervals, done=done))
    return expected


def after_reset_case():
    expected = Expected()
    expected.reset()
    expected.add(ring_frames(IdealRings(delta=1.0), [0.5, 12, -7]))
    expected.reset()
    expected.add(ring_frames(IdealRings(delta=1.0, lead_x=0.8, lead_y=0.4), [3, 9, -2]))
    return expected


def garbled_case():
    rings = IdealRings(delta=1.0)
    frames = ring_frames(rings, [0.5, 8, 9, 10, 11, 12, 13, 14])

    # split the run of row 2 in two, and skew one Y count
    rows = frames[3].rows.copy()
    rows[2] = [1, 0, 1, 0, 1, 0, 0, 0, 0]
    frames[3] = Frame(rows=rows, x_laps=frames[3].x_laps, y_laps=frames[3].y_laps)
    laps = frames[6].y_laps.copy()
    laps[5] = (laps[5] + 2) % 256
    frames[6] = Frame(rows=frames[6].rows, x_laps=frames[6].x_laps, y_laps=laps)

    expected = Expected()
    expected.reset()
    expected.add(frames, garbled=[3, 6])
    return expected


def long_run_case():
    """One row with a run of 6 and one whose top leaps two taps."""
    rings = IdealRings(delta=1.0)
    frames = ring_frames(rings, [0.5, 8, 9, 10, 11, 12, 13, 14])
    for k, extra in ((2, 0), (5, 1)):
        frame = frames[k]
        p_new = newest_tap(frame.y_laps)
        row = (p_new + 4) % TAPS
        rows = frame.rows.copy()
        top = row_top(rows[row])
        rows[row, (top + 1) % TAPS] = 1
        if extra:
            bottom = [c for c in range(TAPS) if rows[row, c] and not rows[row, c - 1]][0]
            rows[row, bottom] = 0
        frames[k] = Frame(rows=rows, x_laps=frame.x_laps, y_laps=frame.y_laps)
    expected = Expected()
    expected.reset()
    expected.add(frames)
    return expected


def shifted_rows_case(count=3000, seed=3):
    """Frames of ideal rings with one or two older rows moved or resized by a tap."""
    rng = np.random.default_rng(seed)
    rings = IdealRings(delta=1.0)
    frames = []
    for _ in range(count):
        frame = rings.convert(rng.uniform(-60.0, 60.0), window=rng.uniform(9.0, 11.0))
        p_new = newest_tap(frame.y_laps)
        rows = frame.rows.copy()
        for offset in rng.choice(np.arange(1, TAPS), size=rng.integers(1, 3), replace=False):
            row = (p_new + offset) % TAPS
            change = rng.integers(0, 4)
            if change < 2:
                rows[row] = np.roll(rows[row], (1, 2)[change] * rng.choice((-1, 1)))
            else:
                bottom = [c for c in range(TAPS) if rows[row, c] and not rows[row, c - 1]][0]
                rows[row, (bottom - 1) % TAPS if change == 2 else bottom] = change == 2
        frames.append(Frame(rows=rows, x_laps=frame.x_laps, y_laps=frame.y_laps,
                            sign=frame.sign, done=frame.done))
    expected = Expected()
    expected.reset()
    expected.add(frames)
    return expected


def read_converter_frames(path=CONVERTER_FRAMES):
    """Frames of a transistor-level converter run, grouped by run in file order."""
    runs = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 31 or any(len(row) != TAPS for row in words[22:]):
            raise ValueError(f"{path}:{number}: expected 31 fields with rows of 9 bits")
        try:
            numbers = [int(word) for word in words[2:22]]
            rows = [[int(bit) for bit in row] for row in words[22:]]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        frame = Frame(rows=np.array(rows), x_laps=np.array(numbers[2:11]),
                      y_laps=np.array(numbers[11:20]), sign=numbers[0], done=numbers[1])
        runs.setdefault(words[0], []).append(frame)
    if not runs:
        raise ValueError(f"{path} holds no frame")
    return runs


def converter_frames_case():
    expected = Expected()
    for frames in read_converter_frames().values():
        expected.reset()
        expected.add(frames)
    return expected


DIRECTED = {
    "wrap_sign0": lambda: wrap_case(0),
    "wrap_sign1": lambda: wrap_case(1),
    "both_signs": both_signs_case,
    "saturation": saturation_case,
    "stale_idle": stale_idle_case,
    "stale_advanced": stale_advanced_case,
    "without_done": without_done_case,
    "after_reset": after_reset_case,
    "garbled": garbled_case,
    "long_run": long_run_case,
    "shifted_rows": shifted_rows_case,
    "converter_frames": converter_frames_case,
}


# Random frames

def random_sequence(count, seed, delta=18e-12):
    """Frames of ideal rings with random intervals, windows, missed DONEs and resets."""
    rng = np.random.default_rng(seed)
    events = []
    rings = None
    segment = []
    for n in range(count):
        if rings is None or rng.random() < 2e-4:
            if segment:
                events.append(segment)
            segment = []
            rings = IdealRings(delta=delta, lead_x=rng.uniform(0.01, 0.99),
                               lead_y=rng.uniform(0.01, 0.99))
        choice = rng.random()
        if choice < 0.85:
            interval = rng.uniform(-1e-9, 1e-9)
        elif choice < 0.95:
            interval = rng.uniform(-3e-9, 3e-9)
        else:
            interval = rng.uniform(-3 * delta, 3 * delta)
        window = rng.uniform(9.05, 11.0)
        done = 0 if rng.random() < 0.01 else 1
        segment.append(rings.convert(interval, window=window, done=done))
    events.append(segment)
    return events


def random_expected(count, seed):
    expected = Expected()
    for segment in random_sequence(count, seed):
        expected.reset()
        expected.add(segment)
    return expected


def tap_edge_lines(count, seed):
    """Lines for the converter logic bench, whose counts are pulses since the last frame."""
    expected = Expected()
    lines = []
    for segment in random_sequence(count, seed):
        expected.reset()
        lines.append("R")
        start = len(expected.outputs)
        expected.add(segment)
        x_before = np.zeros(TAPS, dtype=np.int64)
        y_before = np.zeros(TAPS, dtype=np.int64)
        for frame, output in zip(segment, expected.outputs[start:]):
            x_pulses = (frame.x_laps - x_before) % 256
            y_pulses = (frame.y_laps - y_before) % 256
            lines.append(frame_line(frame, output, check_m=bool(output.good), x_field=x_pulses,
                                    y_field=y_pulses))
            x_before, y_before = frame.x_laps, frame.y_laps
    return lines, expected
