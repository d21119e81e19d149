"""Whole-converter transient runs with the logic in d_cosim."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convert_measure import (MeasureError, last_tap_after_done, parse_figures, quiet_before_capture,
                             rising_crossings, stop_leads)

ROOT = Path(__file__).resolve().parents[1]
COSIM_LIBRARY = ROOT / "build" / "cosim" / "tdc_cosim.so"
BIAS_FILE = ROOT / "benches" / "bias.spice"

PERIOD_NS = 20.0
FIRST_FALL_NS = 5.0
START_DELAY_NS = 2.5
READ_DELAY_NS = 3.0
EDGE_PS = 50
SOURCE_OHMS = 50
PULSE_NS = 4.0
LATENCY_FRAMES = 1

# The latest placement that the datasheet's Timing section allows: the later edge's ramp ends
# 4.5 ns before CLK rises. Its START and STOP pulses are 3 ns wide, so both fall while CLK is low.
LATE_MARGIN_NS = 4.5
LATE_PULSE_NS = 3.0

# Logic pins on the core outputs, sky130_fd_sc_hd__dfrtp_1 at tt (liberty)
CLOCK_PIN_FF = 1.788
DATA_PIN_FF = 1.977
COUNTER_CLOCK_PINS = 4

# Wire from the core to the logic, metal 2 at 0.12 fF/um
# A tap line runs about 125 um to its lap counter, any other output about 80 um
# to its capture flop.
TAP_WIRE_FF = 15.0
OUTPUT_WIRE_FF = 10.0

LOG_FAILURES = ["error", "cannot open", "failed", "mismatched", "timestep too small",
                "aborted", "no such vector"]


def clock_fall_ns(frame):
    return FIRST_FALL_NS + PERIOD_NS * frame


def read_time_ns(frame):
    return clock_fall_ns(frame) + PERIOD_NS / 2 + READ_DELAY_NS


def output_time_ns(frame):
    """The logic registers a frame's CODE, VALID, OVR and M at the CLK after the one that reads it."""
    return read_time_ns(frame + LATENCY_FRAMES)


def end_time_ns(frames):
    """The run ends once the outputs of the last frame are read, in a frame without edges."""
    return output_time_ns(frames - 1) + 0.5


def charge_window_ns(frames):
    """Supply charge is taken over the measured frames, the priming frame left out."""
    return clock_fall_ns(1) - 1.0, clock_fall_ns(frames) - 1.0


def _edge_source(name, node, rises_ns, pulse_ns=PULSE_NS):
    """Pulses that rise at the given times and fall pulse_ns later or just before the next rise."""
    points = ["0 0"]
    rises = sorted(rises_ns)
    for index, rise in enumerate(rises):
        fall = rise + pulse_ns
        if index + 1 < len(rises):
            fall = min(fall, rises[index + 1] - 0.1)
        points += [f"{rise:.4f}n 0", f"{rise + EDGE_PS / 1000:.4f}n {{vdd}}",
                   f"{fall:.4f}n {{vdd}}", f"{fall + EDGE_PS / 1000:.4f}n 0"]
    return [f"v{name} {node}_source 0 pwl({' '.join(points)})",
            f"r{name} {node}_source {node} {SOURCE_OHMS}"]


def interval_edges(interval_ns, start_ns=START_DELAY_NS):
    """START start_ns after CLK falls and STOP the interval later, relative to CLK falling."""
    return {"start": [start_ns], "stop": [start_ns + interval_ns]}


def late_interval_edges(interval_ns):
    """The later edge's ramp ends LATE_MARGIN_NS before CLK rises, the earlier edge |T| before it."""
    later = PERIOD_NS / 2 - LATE_MARGIN_NS - EDGE_PS / 1000
    earlier = later - abs(interval_ns)
    if interval_ns >= 0:
        return {"start": [earlier], "stop": [later]}
    return {"start": [later], "stop": [earlier]}


def _bus(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def deck_text(intervals_ns, header, netlist, title, late=False, start_ns=START_DELAY_NS,
              record_matrix=False):
    """A deck that resets the converter and converts one interval per frame.

    By default START comes start_ns after CLK falls; late=True puts the later edge at the latest
    time that the timing allows, with 3 ns pulses. record_matrix keeps what the logic captures.
    """
    if late:
        return edges_deck_text([late_interval_edges(interval) for interval in intervals_ns],
                               header, netlist, title, LATE_PULSE_NS, record_taps=True,
                               record_matrix=record_matrix)
    return edges_deck_text([interval_edges(interval, start_ns) for interval in intervals_ns],
                           header, netlist, title, record_matrix=record_matrix)


def capture_time_ns(frame):
    """The rising CLK at which the logic captures a frame's matrix, SIGN, DONE and lap counts."""
    return clock_fall_ns(frame) + PERIOD_NS / 2


def edges_deck_text(frame_edges, header, netlist, title, pulse_ns=PULSE_NS, record_taps=False,
                    record_matrix=False):
    """A deck that resets the converter and applies the given START and STOP edges in each frame.

    record_taps writes DONE and the eighteen tap lines to taps.txt. record_matrix does so too,
    and measures the 81 matrix outputs of every frame at the rising CLK that captures them.
    """
    record_taps = record_taps or record_matrix
    frames = len(frame_edges)
    start_times = [clock_fall_ns(n) + t for n, edges in enumerate(frame_edges) for t in edges["start"]]
    stop_times = [clock_fall_ns(n) + t for n, edges in enumerate(frame_edges) for t in edges["stop"]]
    end_ns = end_time_ns(frames)
    charge_from_ns, charge_to_ns = charge_window_ns(frames)

    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'saff_matrix.spice'}",
             f".include {ROOT / 'spice' / 'tdc_core.spice'}",
             f".include {BIAS_FILE}",
             "",
             "* supplies and bias",
             "vdda vdda 0 {vdd}",
             "vctrl vctrl_source 0 {vctrl_bias}",
             "rctrl vctrl_source vctrl 10",
             "",
             "* clock, reset and the two edges"]
    lines += [f"vclk clk_source 0 pulse({{vdd}} 0 {FIRST_FALL_NS}n {EDGE_PS}p {EDGE_PS}p "
              f"{PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)",
              f"rclk clk_source clk {SOURCE_OHMS}",
              f"vrst rstb_source 0 pwl(0 0 2n 0 {2 + EDGE_PS / 1000}n {{vdd}})",
              f"rrst rstb_source rstb {SOURCE_OHMS}"]
    lines += _edge_source("start", "start", start_times, pulse_ns)
    lines += _edge_source("stop", "stop", stop_times, pulse_ns)
    lines += ["",
              "* converter core",
              f"xcore start stop clk rstb vctrl {_bus('q', 81)}",
              f"+ {_bus('xt', 9)} {_bus('yt', 9)} sign done vdda 0 tdc_core",
              ""]
    lines += cosim_lines()
    taps = [f"v(xt{p})" for p in range(9)] + [f"v(yt{p})" for p in range(9)]
    lines += ["",
              ".control",
              "set num_threads=1",
              "option klu",
              "save " + " ".join(["v(done)", "v(sign)", "i(vdda)", "v(xcore.enx)"]
                                 + [f"v(code{bit})" for bit in range(8)]
                                 + ["v(valid)", "v(ovr)"] + [f"v(m{bit})" for bit in range(12)]
                                 + [f"v(xcore.xn{node})" for node in range(9)]
                                 + (taps if record_taps else [])
                                 + ([f"v(q{index})" for index in range(81)] if record_matrix else [])),
              f"tran 5p {end_ns:.3f}n 0 0.5n",
              "rusage time",
              "set wr_singlescale",
              "wrdata ring_x.txt v(xcore.enx) " + " ".join(f"v(xcore.xn{node})" for node in range(9))]
    if record_taps:
        lines.append("wrdata taps.txt v(done) " + " ".join(taps))
    lines.append(f"meas tran idd_charge integ i(vdda) from={charge_from_ns:.3f}n to={charge_to_ns:.3f}n")
    for frame in range(frames):
        outputs = [f"code{bit}" for bit in range(8)] + ["valid", "ovr"] + [f"m{bit}" for bit in range(12)]
        for signal in outputs:
            lines.append(f"meas tran f{frame}_{signal} find v({signal}) at={output_time_ns(frame):.3f}n")
        for signal in ["done", "sign"]:
            lines.append(f"meas tran f{frame}_{signal} find v({signal}) at={read_time_ns(frame):.3f}n")
        if record_matrix:
            for index in range(81):
                lines.append(f"meas tran f{frame}_q{index} find v(q{index}) at={capture_time_ns(frame):.3f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def logic_load_ff(name):
    """Capacitance that the logic and its wire hang on one core output."""
    if name[:2] in ("xt", "yt"):
        return COUNTER_CLOCK_PINS * CLOCK_PIN_FF + TAP_WIRE_FF
    if name in ("sign", "done") or name.startswith("q"):
        return DATA_PIN_FF + OUTPUT_WIRE_FF
    raise ValueError(f"{name} is not a core output")


def _continued(names, per_line=12):
    return ["+ " + " ".join(names[index:index + per_line]) for index in range(0, len(names), per_line)]


def cosim_lines():
    """Bridges and the d_cosim instance of the lap counters and decoder."""
    analog_in = (["rstb", "clk", "sign", "done"] + [f"xt{p}" for p in range(9)]
                 + [f"yt{p}" for p in range(9)] + [f"q{index}" for index in range(81)])
    digital_in = [f"d_{name}" for name in analog_in]
    digital_out = ([f"d_code{bit}" for bit in range(8)] + ["d_valid", "d_ovr"]
                   + [f"d_m{bit}" for bit in range(12)])
    analog_out = [name[2:] for name in digital_out]

    # the wrapper takes its input vector and gives its output vector MSB first
    lines = ["* logic in d_cosim, every delay set",
             ".model tdc_to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} "
             "rise_delay=10p fall_delay=10p",
             "Alogic_in ["]
    lines += _continued(analog_in) + ["+ ] ["] + _continued(digital_in) + ["+ ] tdc_to_logic"]
    lines += [f'.model tdc_logic d_cosim simulation="{COSIM_LIBRARY}" delay=100p', "Alogic ["]
    lines += _continued(digital_in[::-1]) + ["+ ] ["] + _continued(digital_out[::-1]) + ["+ ] tdc_logic"]
    lines += [".model tdc_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
              "t_rise=50p t_fall=50p",
              "Alogic_out ["]
    lines += _continued(digital_out) + ["+ ] ["] + _continued(analog_out) + ["+ ] tdc_to_analog"]

    # load every core output with the logic's own input pins and its wire
    lines += ["", "* logic input loads"]
    lines += [f"cload_{name} {name} 0 {logic_load_ff(name):.3f}f" for name in analog_in[2:]]
    return lines


def _bits(figures, frame, prefix, count):
    value = 0
    for bit in range(count):
        level = figures[f"f{frame}_{prefix}{bit}"]
        value |= (1 if level > 0.9 else 0) << bit
    return value


def frame_results(figures, frames):
    """Decode the sampled logic outputs of every frame."""
    results = []
    for frame in range(frames):
        code = _bits(figures, frame, "code", 8)
        if code >= 128:
            code -= 256
        results.append({
            "code": code,
            "valid": figures[f"f{frame}_valid"] > 0.9,
            "ovr": figures[f"f{frame}_ovr"] > 0.9,
            "done": figures[f"f{frame}_done"] > 0.9,
            "sign": figures[f"f{frame}_sign"] > 0.9,
            "m": _bits(figures, frame, "m", 12),
        })
    return results


def figure_names(frames, matrix=False):
    names = ["idd_charge"]
    for frame in range(frames):
        names += [f"f{frame}_{signal}" for signal in
                  [f"code{bit}" for bit in range(8)] + ["valid", "ovr", "done", "sign"]
                  + [f"m{bit}" for bit in range(12)]]
        if matrix:
            names += [f"f{frame}_q{index}" for index in range(81)]
    return names


def log_failure(text, signs=LOG_FAILURES):
    """The first sign of a failed simulation in an ngspice log, or None."""
    # the first operating-point method may fail while a later one converges
    lowered = text.lower().replace("warning: dynamic gmin stepping failed", "")
    for sign in signs:
        if sign in lowered:
            return sign
    return None


def run_one(folder, deck):
    """Run one deck with ngspice in its own folder; returns (log text, CPU seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "run.sp"
    deck_path.write_text(deck)
    log_path = folder / "run.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    failure = log_failure(text)
    if failure:
        raise MeasureError(f"ngspice in {folder} reports: {failure}")
    if os.waitstatus_to_exitcode(status) != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {os.waitstatus_to_exitcode(status)})")
    return text, usage.ru_utime + usage.ru_stime


def analysis_seconds(text):
    """Elapsed time of the transient, from the 'rusage time' line that follows it in the log."""
    values = []
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == "Total analysis time (seconds)":
            try:
                values.append(float(value.split()[0]))
            except (IndexError, ValueError) as error:
                raise MeasureError(f"unreadable analysis time: {line.strip()!r}") from error
    if len(values) != 1:
        raise MeasureError(f"expected one analysis time in the log, found {len(values)}")
    return values[0]


def run_all(plans, workers, matrix=False):
    """Run several (folder, deck, frames) plans side by side, one thread each.

    matrix=True reads the matrix outputs that decks with record_matrix measure.
    """
    def task(plan):
        folder, deck, frames = plan
        text, cpu = run_one(folder, deck)
        figures = parse_figures(text, figure_names(frames, matrix))
        figures["analysis_s"] = analysis_seconds(text)
        return frame_results(figures, frames), figures, cpu

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(task, plans))


def environment():
    """The sign-off run's header, netlist and folder; every one must exist."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("missing environment: " + ", ".join(missing))
    for path in [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], COSIM_LIBRARY, BIAS_FILE]:
        if not Path(path).is_file():
            sys.exit(f"missing file: {path} (run make first)")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def _table(folder, name, columns):
    """Time, first wave and the other waves of a table that a run wrote with wrdata."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {columns}")
    return data[:, 0], data[:, 1], [data[:, column] for column in range(2, columns)]


def tap_lags(folder, frames):
    """Time from DONE to the last tap edge of every frame of a run, from its taps.txt, in seconds."""
    time, done, taps = _table(folder, "taps.txt", 20)
    return last_tap_after_done(time, done, taps, [clock_fall_ns(n) * 1e-9 for n in range(frames + 1)], 0.9)


def tap_quiet(folder, frames):
    """Time from the last tap edge of every frame to the rising CLK that captures it, in seconds."""
    time, _, taps = _table(folder, "taps.txt", 20)
    windows = [(clock_fall_ns(n) * 1e-9, (clock_fall_ns(n) + PERIOD_NS / 2) * 1e-9) for n in range(frames)]
    return quiet_before_capture(time, taps, windows, 0.9)


def ring_x_leads(folder):
    """Lead of every stop of ring X over its next tap, from the run's ring_x.txt, in seconds."""
    time, enable, nodes = _table(folder, "ring_x.txt", 11)
    return stop_leads(time, enable, nodes, 0.9)


def captured_frames(folder, figures, frames, level):
    """Every frame of a run with record_matrix as the logic captures it at the rising CLK.

    Each frame is a line of tests/cases/converter_frames.txt without its run name: the frame,
    SIGN, DONE, the lap counts of X taps 0 to 8 and Y taps 0 to 8 (rising edges since the reset,
    modulo 256), then matrix rows 0 to 8, each from X tap 0 to X tap 8.
    """
    time, _, taps = _table(folder, "taps.txt", 20)
    rises = [rising_crossings(time, tap, level) for tap in taps]
    lines = []
    for frame in range(frames):
        capture = capture_time_ns(frame) * 1e-9
        laps = [int(np.sum(edges < capture)) % 256 for edges in rises]
        bits = ["1" if figures[f"f{frame}_q{index}"] > level else "0" for index in range(81)]
        rows = ["".join(bits[9 * row:9 * row + 9]) for row in range(9)]
        flags = [int(figures[f"f{frame}_{name}"] > level) for name in ("sign", "done")]
        lines.append(" ".join(str(value) for value in [frame] + flags + laps) + " " + " ".join(rows))
    return lines
