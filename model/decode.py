"""Reference decode and ideal ring frames"""

import math
from dataclasses import dataclass, field

import numpy as np

TAPS = 9
LAPS = 256
SPAN = TAPS * LAPS
CODE_LIMIT = 127
HIGH_TAPS = 4.5
RUN_LENGTHS = (4, 5)


@dataclass
class Frame:
    rows: np.ndarray
    x_laps: np.ndarray
    y_laps: np.ndarray
    sign: int = 0
    done: int = 1

    def __post_init__(self):
        self.rows = _bits(self.rows, (TAPS, TAPS), "rows")
        self.x_laps = _counts(self.x_laps, "x_laps")
        self.y_laps = _counts(self.y_laps, "y_laps")
        self.sign = _flag(self.sign, "sign")
        self.done = _flag(self.done, "done")

    @property
    def q(self):
        """Matrix outputs Q0..Q80, Q[9r + c] = rows[r, c]."""
        return self.rows.reshape(-1)


@dataclass
class Output:
    code: int
    valid: int
    ovr: int
    m: int
    good: int = 0


@dataclass
class Decoded:
    m: int
    agrees: bool
    consistent: bool = True
    j_new: int = field(repr=False, default=0)
    i_new: int = field(repr=False, default=0)


def _bits(value, shape, name):
    array = np.asarray(value)
    if array.shape != shape:
        raise ValueError(f"{name} has shape {array.shape}, expected {shape}")
    if array.dtype.kind not in "iub" or array.min() < 0 or array.max() > 1:
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def _counts(value, name):
    array = np.asarray(value)
    if array.shape != (TAPS,):
        raise ValueError(f"{name} has shape {array.shape}, expected ({TAPS},)")
    if array.dtype.kind not in "iu":
        raise ValueError(f"{name} is not integer")
    if array.min() < 0 or array.max() >= LAPS:
        raise ValueError(f"{name} holds counts outside 0..{LAPS - 1}")
    return array.astype(np.int64)


def _flag(value, name):
    if value not in (0, 1):
        raise ValueError(f"{name} must be 0 or 1, got {value!r}")
    return int(value)


def row_top(row):
    """Last 1 of the one cyclic run of ones in a row, in tap order."""
    return _top(_bits(row, (TAPS,), "row").tolist())


def _top(row):
    ends = [c for c in range(TAPS) if row[c] and not row[(c + 1) % TAPS]]
    if len(ends) != 1:
        raise ValueError(f"row {row} is not one cyclic run of ones")
    return ends[0]


def newest_tap(laps):
    """Last tap whose lap count equals that of tap 0."""
    return _newest(_counts(laps, "laps").tolist())


def _newest(laps):
    newest = max(p for p in range(TAPS) if laps[p] == laps[0])
    behind = (laps[0] - 1) % LAPS
    if any(laps[p] != laps[0] for p in range(newest)) or any(
            laps[p] != behind for p in range(newest + 1, TAPS)):
        raise ValueError(f"lap counts {laps} are not one lap staircase")
    return newest


def decode_frame(frame):
    """M = max over the nine rows of (9J - 8I), modulo 2304.

    I of the newest row comes from the Y counters and J from the X counter of
    its top tap. Older rows step back from the newest row by their patterns,
    and the maximum is taken over plain integers before the modulus.
    """
    x_laps = frame.x_laps.tolist()
    y_laps = frame.y_laps.tolist()
    p_new = _newest(y_laps)
    i_new = TAPS * (y_laps[p_new] - 1) + p_new

    tops = [_top(row) for row in frame.rows.tolist()]
    q_new = tops[p_new]
    j_new = TAPS * (x_laps[q_new] - 1) + q_new

    values = []
    for r in range(TAPS):
        i_row = i_new - (p_new - r) % TAPS
        j_row = j_new - (q_new - tops[r]) % TAPS
        values.append(9 * j_row - 8 * i_row)
    m = max(values) % SPAN

    # check the newest row against the newest X tap of the counters
    q_max = _newest(x_laps)
    j_max = TAPS * (x_laps[q_max] - 1) + q_max
    agrees = (j_max - j_new) % SPAN in (0, 1)
    consistent = rows_consistent(frame.rows.tolist(), tops, p_new)
    return Decoded(m=m, agrees=agrees, consistent=consistent, j_new=j_new % SPAN,
                   i_new=i_new % SPAN)


def rows_consistent(rows, tops, p_new):
    """Vernier checks of the nine rows, oldest (p_new + 1) to newest (p_new).

    A node is high for 4 to 5 tap intervals, so every row holds a run of 4 or
    5 ones. Ring X gains 8/9 of a tap at each Y tap, so from one row to the
    next the top steps 0 or 1 tap forward, and stays put at most once in the
    eight steps. The SAFFs sample a few ps apart and the tap lines are not
    evenly spaced under mismatch, so a row can be off by one tap. A row that
    reads one tap less (an early Y tap or a late X tap) gives the steps 0 and
    2, so a step of 2 may follow a stay. A Y tap that comes late by up to
    about three steps reads one tap more only in the first rows after the
    catch-up, where the next X tap is near, and gives the steps 2 and 0 there:
    a step of 2 two steps after a stay may also be followed by a stay. Each
    step of 2 allows one more stay among the six inner steps. The first and
    the last step may stay in addition: the oldest row can count an X tap that
    rose just after its Y tap, and the newest Y tap can come late while ring X
    is already held by the gating. The first step may be 2, and a step of 2
    as the second step counts the lap of ring Y before the oldest row as its
    stay.
    """
    if any(sum(row) not in RUN_LENGTHS for row in rows):
        return False
    steps = [(tops[(p_new + k + 1) % TAPS] - tops[(p_new + k) % TAPS]) % TAPS
             for k in range(1, TAPS)]
    if any(step > 2 for step in steps):
        return False
    if any(step == 2 and k > 0 and not _two_fits(steps, k) for k, step in enumerate(steps)):
        return False
    inner = steps[1:-1]
    return inner.count(0) <= 1 + inner.count(2)


def _two_fits(steps, k):
    """A step of 2 right after a stay, or two steps after one and followed by a stay."""
    if steps[k - 1] == 0:
        return True
    followed = k + 1 < len(steps) and steps[k + 1] == 0
    return followed and (k < 2 or steps[k - 2] == 0)


def code_of(m, m_previous, sign):
    """CODE = SIGN x (M(n) - M(n-1)), signed modulo 2304, saturated."""
    step = (m - m_previous) % SPAN
    if step >= SPAN // 2:
        step -= SPAN
    value = -step if sign else step
    if value > CODE_LIMIT:
        return CODE_LIMIT, 1
    if value < -CODE_LIMIT:
        return -CODE_LIMIT, 1
    return value, 0


def decode_sequence(frames):
    """Outputs of the decoder for frames read after one RSTB, in frame order.

    M is defined only for a frame that passes every check (good), because the
    decoder never takes a code from the M of any other frame.
    """
    outputs = []
    m_previous = 0
    primed = False
    for frame in frames:
        decoded = decode_frame(frame)
        good = bool(frame.done) and decoded.agrees and decoded.consistent
        if good and primed:
            code, ovr = code_of(decoded.m, m_previous, frame.sign)
            outputs.append(Output(code=code, valid=1, ovr=ovr, m=decoded.m, good=1))
        else:
            outputs.append(Output(code=0, valid=0, ovr=0, m=decoded.m, good=int(good)))
        m_previous = decoded.m
        primed = good
    return outputs


def ideal_frame(phi_x, phi_y, t_stop, tau1, tau2, sign=0, done=1):
    """Frame of ideal rings whose tap J (I) rises at phi_x + J tau1 (phi_y + I tau2).

    Indices count from the reset, so only taps with J >= 0 are counted; taps
    before it stand for the reset state, which is one wavefront just ahead of
    tap 0. A node is high for 4.5 tap intervals after it rises.
    """
    if not (tau1 > 0 and tau2 > 0):
        raise ValueError("tap intervals must be positive")
    j_max = math.floor((t_stop - phi_x) / tau1)
    i_max = math.floor((t_stop - phi_y) / tau2)

    # count rising taps since the reset
    x_laps = [max(0, (j_max - p) // TAPS + 1) % LAPS for p in range(TAPS)]
    y_laps = [max(0, (i_max - p) // TAPS + 1) % LAPS for p in range(TAPS)]

    # record the X pattern at the newest Y tap of each row
    rows = [None] * TAPS
    for i in range(i_max - TAPS + 1, i_max + 1):
        x_taps = (phi_y + i * tau2 - phi_x) / tau1
        row = [0] * TAPS
        for j in range(math.floor(x_taps - HIGH_TAPS) + 1, math.floor(x_taps) + 1):
            row[j % TAPS] = 1
        rows[i % TAPS] = row

    return Frame(rows=rows, x_laps=x_laps, y_laps=y_laps, sign=sign, done=done)


class IdealRings:
    """Two ideal gated rings converting a sequence of intervals from reset.

    The first edge starts X and the second Y; both stop together a window
    after Y starts and hold their phase until the next conversion.
    """

    def __init__(self, delta=18e-12, window=10.0, lead_x=0.5, lead_y=0.3):
        self.delta = delta
        self.tau1 = 9 * delta
        self.tau2 = 8 * delta
        self.window = window
        self.ring_x = 0.0
        self.ring_y = 0.0
        self.lead_x = lead_x * self.tau1
        self.lead_y = lead_y * self.tau2

    def convert(self, interval, window=None, done=1):
        """Frame of one conversion of a signed interval (STOP minus START)."""
        window = self.window if window is None else window
        if window < TAPS:
            raise ValueError("the window must hold nine Y taps")
        magnitude = abs(interval)
        sign = 1 if interval < 0 else 0
        t_stop = magnitude + window * self.tau2
        phi_x = self.lead_x - self.ring_x
        phi_y = self.lead_y - self.ring_y + magnitude
        frame = ideal_frame(phi_x, phi_y, t_stop, self.tau1, self.tau2, sign=sign, done=done)
        self.ring_x += t_stop
        self.ring_y += t_stop - magnitude
        return frame
