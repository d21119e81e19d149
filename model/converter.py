"""Converter error and noise model"""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from model.decode import LAPS, TAPS, Frame, decode_sequence

EVENTS = 2 * TAPS
RING_FIELDS = ("x_rise", "x_fall", "y_rise", "y_fall")
SLIP_FIELDS = ("slip_x", "slip_y")
SCALAR_FIELDS = ("start_skew", "stop_skew", "droop_x", "droop_y",
                 "jitter_estimate", "rho", "sign_offset", "window_taps",
                 "edge_start_first", "edge_stop_first")


class ModelError(ValueError):
    pass


@dataclass
class BlockParameters:
    """Block figures in seconds; a stage delay is indexed by the node that the stage drives.

    Each slip table is a pair (held phase as a fraction of a tap, time lost at restart).
    The jitter is an estimate from .noise on one ring stage, given as the rms error of
    the measured interval per conversion and shared equally by the two rings.
    rho scales every Y stage on top of the delays given, so that a mismatch draw or a
    fault can set the ratio error alone. The edge skews are REQY - REQX - |T| of the
    edge-order detector with START first and with STOP first. window_taps counts the Y taps
    from the first that rises after ring Y starts, that one included, to the stop.
    """

    x_rise: np.ndarray
    x_fall: np.ndarray
    y_rise: np.ndarray
    y_fall: np.ndarray
    slip_x: tuple
    slip_y: tuple
    start_skew: float
    stop_skew: float
    droop_x: float
    droop_y: float
    jitter_estimate: float
    rho: float
    sign_offset: float = 0.0
    window_taps: float = 10.0
    edge_start_first: float = 0.0
    edge_stop_first: float = 0.0

    def __post_init__(self):
        for name in RING_FIELDS:
            setattr(self, name, _delays(getattr(self, name), name))
        for name in SLIP_FIELDS:
            setattr(self, name, _slip_table(getattr(self, name), name))
        for name in SCALAR_FIELDS:
            setattr(self, name, _scalar(getattr(self, name), name))
        if self.jitter_estimate < 0:
            raise ModelError("block parameter jitter_estimate is negative")
        if not -0.1 < self.rho < 0.1:
            raise ModelError(f"block parameter rho = {self.rho} is outside +-10 %")
        if self.window_taps < TAPS + 0.5:
            raise ModelError(f"window_taps = {self.window_taps} leaves fewer than nine fresh rows")

    @classmethod
    def from_dict(cls, values):
        names = [f.name for f in dataclasses.fields(cls)]
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown block parameters: {', '.join(unknown)}")
        required = [f.name for f in dataclasses.fields(cls)
                    if f.default is dataclasses.MISSING]
        missing = [name for name in required if name not in values]
        if missing:
            raise ModelError(f"block parameters missing: {', '.join(missing)}")
        return cls(**values)

    @property
    def step(self):
        """Mean step tau1 - tau2, with rho applied."""
        tau1 = (self.x_rise.sum() + self.x_fall.sum()) / TAPS
        tau2 = (self.y_rise.sum() + self.y_fall.sum()) / TAPS * (1 + self.rho)
        return tau1 - tau2


def _delays(value, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"block parameter {name} is not a list of numbers") from None
    if array.shape != (TAPS,):
        raise ModelError(f"block parameter {name} has shape {array.shape}, expected ({TAPS},)")
    if not np.all(np.isfinite(array)) or array.min() <= 0:
        raise ModelError(f"block parameter {name} holds a delay that is not positive and finite")
    return array


def _slip_table(value, name):
    try:
        phases, lost = (np.asarray(column, dtype=float) for column in value)
    except (TypeError, ValueError):
        raise ModelError(f"block parameter {name} is not a pair (phases, time lost)") from None
    if phases.ndim != 1 or phases.shape != lost.shape or phases.size == 0:
        raise ModelError(f"block parameter {name} needs equal, non-empty phase and loss columns")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(lost))):
        raise ModelError(f"block parameter {name} holds a value that is not finite")
    if phases.min() < 0 or phases.max() >= 1 or np.any(np.diff(phases) <= 0):
        raise ModelError(f"block parameter {name} needs rising phases within [0, 1)")
    return phases, lost


def _scalar(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"block parameter {name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"block parameter {name} is not finite")
    return float(value)


def ideal_parameters(delta=18e-12):
    """Rings of exactly 4.5 and 4 steps per inverter, with no error of any kind."""
    no_slip = ([0.0], [0.0])
    return BlockParameters(
        x_rise=[4.5 * delta] * TAPS, x_fall=[4.5 * delta] * TAPS,
        y_rise=[4.0 * delta] * TAPS, y_fall=[4.0 * delta] * TAPS,
        slip_x=no_slip, slip_y=no_slip, start_skew=0.0, stop_skew=0.0,
        droop_x=0.0, droop_y=0.0, jitter_estimate=0.0, rho=0.0)


class Ring:
    """Gated ring whose held state is its own running time since the reset.

    Event e is the transition of node e mod 9, rising for even e, so tap J rises at
    event 2J. The reset wavefront sits lead taps ahead of tap 0.
    """

    def __init__(self, rise, fall, slip, lead):
        delays = [rise[e % TAPS] if e % 2 == 0 else fall[e % TAPS] for e in range(1, EVENTS + 1)]
        self.edges = np.concatenate(([0.0], np.cumsum(delays)))
        self.lap = self.edges[-1]
        self.tap = self.lap / TAPS
        self.slip = slip
        self.held = -lead * self.tap

    def event_time(self, event):
        return (event // EVENTS) * self.lap + self.edges[event % EVENTS]

    def last_event(self, ring_time):
        lap = math.floor(ring_time / self.lap)
        within = int(np.searchsorted(self.edges, ring_time - lap * self.lap, side="right")) - 1
        return EVENTS * lap + within

    def held_phase(self):
        last_tap = self.last_event(self.held) // 2
        return ((self.held - self.event_time(2 * last_tap)) / self.tap) % 1.0

    def restart_loss(self):
        phases, lost = self.slip
        return float(np.interp(self.held_phase(), phases, lost, period=1.0))

    def taps_high(self, ring_time):
        """Row of the matrix: tap p is high while its node's last transition was a rise."""
        last = self.last_event(ring_time)
        row = []
        for p in range(TAPS):
            node = (2 * p) % TAPS
            row.append(1 if (last - (last - node) % TAPS) % 2 == 0 else 0)
        return row

    def lap_counts(self, ring_time):
        newest = self.last_event(ring_time) // 2
        return [max(0, (newest - p) // TAPS + 1) % LAPS for p in range(TAPS)]


class Converter:
    """Both rings from reset, converting one interval (STOP minus START) per frame."""

    def __init__(self, parameters, seed=0, lead_x=0.5, lead_y=0.3):
        p = parameters
        self.parameters = p
        self.ring_x = Ring(p.x_rise, p.x_fall, p.slip_x, lead_x)
        self.ring_y = Ring(p.y_rise * (1 + p.rho), p.y_fall * (1 + p.rho), p.slip_y, lead_y)
        self.window = (p.window_taps - 1) * self.ring_y.tap
        self.random = np.random.default_rng(seed)

    def convert(self, interval):
        p = self.parameters
        x, y = self.ring_x, self.ring_y

        # route the first edge to X as the arbiter decides
        sign = 1 if interval < p.sign_offset else 0
        magnitude = -interval if sign else interval

        # enable and gate times; the window timer runs from the first Y tap that rises once
        # ring Y runs, which the tap that ring Y was held closest to gives
        jitter = p.jitter_estimate / math.sqrt(2)
        x_go = x.restart_loss() + jitter * self.random.standard_normal()
        edge = p.edge_stop_first if sign else p.edge_start_first
        y_go = (magnitude + edge + p.start_skew + y.restart_loss()
                + jitter * self.random.standard_normal())
        first = y.last_event(y.held) // 2
        while y.event_time(2 * first) <= y.held:
            first += 1
        y_first = y_go + y.event_time(2 * first) - y.held
        y_stop = y_first + self.window
        x_stop = y_stop - p.stop_skew
        if x_go >= x_stop or y_go >= y_stop:
            raise ModelError(f"a ring does not run for the interval {interval}")

        def x_time(t):
            return x.held + min(max(t - x_go, 0.0), x_stop - x_go)

        # record the X pattern at the last nine Y taps
        y_end = y.held + (y_stop - y_go)
        newest = y.last_event(y_end) // 2
        rows = [None] * TAPS
        for tap in range(newest - TAPS + 1, newest + 1):
            ring_time = y.event_time(2 * tap)
            if ring_time <= y.held:
                raise ModelError(f"the window holds fewer than nine Y taps at interval {interval}")
            rows[tap % TAPS] = x.taps_high(x_time(y_go + ring_time - y.held))

        frame = Frame(rows=rows, x_laps=x.lap_counts(x_time(x_stop)),
                      y_laps=y.lap_counts(y_end), sign=sign)

        # hold both rings until the next frame
        x.held = x_time(x_stop) + p.droop_x
        y.held = y_end + p.droop_y
        return frame


def convert_sequence(parameters, intervals, seed=0):
    """Codes and VALID flags of a sequence of intervals, after one priming frame at zero."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.ndim != 1 or intervals.size == 0 or not np.all(np.isfinite(intervals)):
        raise ModelError("intervals must be a non-empty list of finite numbers")
    converter = Converter(parameters, seed=seed)
    frames = [converter.convert(0.0)] + [converter.convert(t) for t in intervals]
    outputs = decode_sequence(frames)[1:]
    codes = np.array([o.code for o in outputs])
    valid = np.array([o.valid for o in outputs], dtype=bool)
    return codes, valid
