"""Block runs that set the model's parameters"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from converter_deck import log_failure as deck_log_failure  # noqa: E402
from edge_measure import load_waves, measure as edge_figures  # noqa: E402
from ring_measure import MeasureError, column, crossings, half_supply, lost_times, read_table  # noqa: E402

SCHEMATIC = ROOT / "spice" / "gro_pair.spice"
BIAS_FILE = ROOT / "benches" / "bias.spice"
TAPS = 9
RINGS = ("x", "y")
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)
SEED_OPTION = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$\n?", re.IGNORECASE | re.MULTILINE)
LOG_FAILURES = ("error", "cannot open", "failed", "timestep too small", "aborted",
                "no such vector", "singular matrix")

# Frames of the slip bench that the model runs; the bench has eight, 20 ns apart from 12.5 ns.
SLIP_FRAMES = 5
MIN_PHASE_SPAN = 0.25
RING_END_NS = 3.9
NOISE_STOP_HZ = 1e12


# Headers

def mismatch_header(text, seed):
    """A corner header with the kit's mismatch switched on and a fixed seed."""
    if not MISMATCH_SWITCH.search(text):
        raise MeasureError("the header does not set MC_MM_SWITCH=0, so mismatch cannot be switched on")
    text = MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=1", text)
    text = SEED_OPTION.sub("", text)
    return text.rstrip("\n") + f"\n.option seed={int(seed)}\n"


# Simulation

def log_failure(text):
    return deck_log_failure(text, LOG_FAILURES)


def run_deck(folder, deck):
    """Run one deck in its own folder; returns the log text and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    log_path = folder / "run.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {code})")
    failure = log_failure(text)
    if failure:
        raise MeasureError(f"ngspice in {folder} reports: {failure}")
    return text, usage.ru_utime + usage.ru_stime


def run_all(jobs, workers):
    """Run (folder, deck) jobs side by side; results in the order given."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def echoed(text, names):
    """Values printed as 'name = number' in a log; every name must appear once as a number."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    return values


def _deck(title, header, netlist, body):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      f".include {BIAS_FILE}", ""] + body + [".end", ""])


def _ring_loads():
    """Tap buffers on every node, their lines loaded like nine SAFF inputs and a counter."""
    lines = [".subckt line_load A VSS",
             "XM1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 ad=4.698 as=4.698 pd=32.98 ps=32.98",
             "Cw A VSS 15f",
             ".ends line_load",
             ".subckt counter_input A VDD VSS",
             "XM1 o A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XM2 o A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
             ".ends counter_input"]
    lines += ["xhold enxb rstb holdx holdxb holdy holdyb vdd 0 tap_hold",
              "cwholdx holdx 0 15f", "cwholdxb holdxb 0 15f", "cwholdy holdy 0 15f", "cwholdyb holdyb 0 15f"]
    for ring in RINGS:
        for tap in range(TAPS):
            node = f"{ring}{tap}"
            lines += [f"xbuf{node} {node} hold{ring} hold{ring}b {ring}t{tap} {ring}n{tap} vdd 0 tap_buffer",
                      f"xline{node} {ring}t{tap} 0 line_load",
                      f"xcount{node} {ring}t{tap} vdd 0 counter_input"]
            if ring == "x":
                lines += [f"xcomp{node} {ring}n{tap} {ring}tb{tap} vdd 0 tap_complement",
                          f"xlineb{node} {ring}tb{tap} 0 line_load"]
    return lines


def _pair():
    return ["xrings enx enxb eny enyb rstb vctrl",
            "+ " + " ".join(f"x{tap}" for tap in range(TAPS)),
            "+ " + " ".join(f"y{tap}" for tap in range(TAPS)),
            "+ vdd 0 gro_pair"]


def _supplies():
    return ["vdd vdd 0 {vdd}",
            "vctrl vctrl_source 0 {vctrl_bias}",
            "rctrl vctrl_source vctrl 10",
            "vrst rstb_source 0 pwl(0 0 0.1n 0 0.15n {vdd})",
            "rrst rstb_source rstb 50"]


def _node_columns():
    return " ".join(f"v({ring}{tap})" for ring in RINGS for tap in range(TAPS))


# Free-running rings

def ring_deck(header, netlist, end_ns=RING_END_NS):
    """Both rings released together from reset, long enough for a whole lap of X after tap 0."""
    body = _supplies() + [
        "ven en_source 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "renx en_source enx 50", "reny en_source eny 50",
        "venb enb_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)",
        "renxb enb_source enxb 50", "renyb enb_source enyb 50"]
    body += _pair() + _ring_loads()
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
             "save vdd " + " ".join(f"{ring}{tap}" for ring in RINGS for tap in range(TAPS)),
             f"tran 2p {end_ns}n",
             f"wrdata rings.txt v(vdd) {_node_columns()}",
             ".endc"]
    return _deck("ring stage delays", header, netlist, body)


def node_port(node):
    """Ring node n is tap (5n mod 9), because tap p is node 2p mod 9."""
    return (5 * node) % TAPS


def stage_delays(table, ring):
    """Rise and fall delay of the stage driving each node, and the mean slew at mid-supply.

    Edges up to the first rise of node 0 are left out, because the release moves them. Every
    later rise of node n is timed from the last fall of node n-1 before it, and every fall
    from the last rise.
    """
    level = half_supply(table)
    time = column(table, "time")
    rises, falls, slews = [], [], []
    for node in range(TAPS):
        values = column(table, f"{ring}{node_port(node)}")
        rises.append(crossings(time, values, level, rising=True))
        falls.append(crossings(time, values, level, rising=False))
        for edges, rising in ((rises[-1], True), (falls[-1], False)):
            index = np.searchsorted(time, edges)
            index = index[(index > 0) & (index < len(time))]
            slope = (values[index] - values[index - 1]) / (time[index] - time[index - 1])
            slews += list(abs(slope))
    if len(rises[0]) < 2:
        raise MeasureError(f"ring {ring}: node 0 rose {len(rises[0])} times, fewer than twice")
    settled = rises[0][0]

    # time each edge from the opposite edge of the node before
    rise_delay, fall_delay = [], []
    for node in range(TAPS):
        before = (node - 1) % TAPS
        for edges, drivers, result in ((rises[node], falls[before], rise_delay),
                                       (falls[node], rises[before], fall_delay)):
            delays = []
            for edge in edges[edges > settled]:
                earlier = drivers[drivers < edge]
                if earlier.size:
                    delays.append(edge - earlier[-1])
            if not delays:
                raise MeasureError(f"ring {ring}: node {node} has no timed edge after the first lap")
            result.append(float(np.mean(delays)))
    rise_delay, fall_delay = np.array(rise_delay), np.array(fall_delay)

    # a delay longer than a third of the lap means an edge was missed
    lap = rise_delay.sum() + fall_delay.sum()
    if max(rise_delay.max(), fall_delay.max()) > lap / 3:
        raise MeasureError(f"ring {ring}: a stage delay exceeds a third of the lap, so an edge was missed")
    return rise_delay, fall_delay, float(np.mean(slews))


def ring_figures(table):
    """Per-stage delays of both rings, keyed as the model's parameters, and the slews."""
    figures, slews = {}, {}
    for ring in RINGS:
        rise, fall, slews[ring] = stage_delays(table, ring)
        figures[f"{ring}_rise"], figures[f"{ring}_fall"] = rise, fall
    return figures, slews


def tap_interval(figures, ring):
    return (figures[f"{ring}_rise"].sum() + figures[f"{ring}_fall"].sum()) / TAPS


# Stop and restart, through the slip bench

def slip_deck(header, netlist, frames=SLIP_FRAMES):
    """The slip bench ended after its first frames, between a stop and the next restart."""
    return cut_slip_deck(bench_deck(ROOT / "benches" / "slip.sp", header, netlist), frames)


def cut_slip_deck(text, frames):
    kept, replaced = [], 0
    for line in text.splitlines():
        if line.split()[:1] == ["tran"]:
            line, replaced = f"tran 2p {20 * frames + 5}n 0 10p", replaced + 1
        kept.append(line)
    if replaced != 1 or "wrdata slip.txt" not in text:
        raise MeasureError("benches/slip.sp no longer has the transient and table that the model cuts")
    return "\n".join(kept) + "\n"


def slip_tables(table):
    """Time lost at each restart against the held phase, per ring, as the model takes them."""
    level = half_supply(table)
    tables = {}
    for ring in RINGS:
        _, lost, phases = lost_times(table, ring, level)
        tables[ring] = phase_table(phases, lost, ring)
    return tables


def phase_table(phases, lost, ring):
    """Losses in rising order of held phase, stops at the same phase merged."""
    if len(lost) < 4 or len(lost) != len(phases):
        raise MeasureError(f"ring {ring}: {len(lost)} restarts, fewer than four")
    order = np.argsort(phases)
    phases, lost = np.asarray(phases, dtype=float)[order], np.asarray(lost, dtype=float)[order]
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(lost))):
        raise MeasureError(f"ring {ring}: a held phase or a loss is not finite")
    if phases.min() < 0 or phases.max() >= 1:
        raise MeasureError(f"ring {ring}: a held phase lies outside [0, 1)")
    if phases.max() - phases.min() < MIN_PHASE_SPAN:
        raise MeasureError(f"ring {ring}: the stops held the ring within {phases.max() - phases.min():.2f} of a tap")

    # merge stops held at the same phase
    merged_phases, merged_lost, counts = [], [], []
    for phase, loss in zip(phases, lost):
        if merged_phases and phase - merged_phases[-1] < 1e-6:
            counts[-1] += 1
            merged_lost[-1] += (loss - merged_lost[-1]) / counts[-1]
        else:
            merged_phases.append(float(phase))
            merged_lost.append(float(loss))
            counts.append(1)
    return merged_phases, merged_lost


# Gate driver and edge-order detector, through their own testbenches

def bench_deck(path, header, netlist):
    """A testbench of benches/ behind this run's header and netlist."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} has no title line")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    title = lines[0].lstrip("* ")
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}"] + body + [""])


EDGE_SOURCES = ("vstart", "vstop", "vdone")
EDGE_FRAMES = ["vstart start_source 0 pwl(0 0 4.500n 0 4.550n {vdd} 8.500n {vdd} 8.550n 0",
               "+ 24.500n 0 24.550n {vdd} 28.500n {vdd} 28.550n 0)",
               "vstop stop_source 0 pwl(0 0 4.000n 0 4.050n {vdd} 8.000n {vdd} 8.050n 0",
               "+ 25.000n 0 25.050n {vdd} 29.000n {vdd} 29.050n 0)",
               "vdone done_source 0 pwl(0 {vdd} 2.400n {vdd} 2.450n 0 7.500n 0 7.550n {vdd}",
               "+ 22.400n {vdd} 22.450n 0 28.000n 0 28.050n {vdd} 42.400n {vdd} 42.450n 0)"]


def edge_deck(header, netlist):
    """The edge bench cut to two frames at T = -0.5 and +0.5 ns, STOP first, then START first."""
    return cut_edge_deck(bench_deck(ROOT / "benches" / "edge.sp", header, netlist))


def cut_edge_deck(text):
    lines, kept, skipping, replaced = text.splitlines(), [], False, 0
    for line in lines:
        words = line.split()
        if skipping and line.startswith("+"):
            continue
        skipping = bool(words) and words[0].lower() in EDGE_SOURCES
        if skipping:
            if words[0].lower() == "vstart":
                kept += EDGE_FRAMES
            replaced += 1
            continue
        if words[:1] == ["tran"]:
            line, replaced = "tran 5p 43n 0 100p", replaced + 1
        if "detector_current" in line or "idd_ua" in line:
            continue
        kept.append(line)
    if replaced != len(EDGE_SOURCES) + 1:
        raise MeasureError("benches/edge.sp no longer has the sources and transient that the model cuts")
    return "\n".join(kept) + "\n"


DRIVER_NAMES = ("start_skew_ps", "stop_skew_ps", "window_taps")


def driver_deck(header, netlist):
    """The driver bench ended once DONE has stopped both rings, without its current average."""
    return cut_driver_deck(bench_deck(ROOT / "benches" / "driver.sp", header, netlist))


def cut_driver_deck(text):
    kept, replaced = [], 0
    for line in text.splitlines():
        if line.split()[:1] == ["tran"]:
            line, replaced = "tran 2p 17n 0 20p", replaced + 1
        if "drive_current" in line or "idd_ua" in line:
            replaced += 1
            continue
        kept.append(line)
    if replaced != 4:
        raise MeasureError("benches/driver.sp no longer has the transient and current average that the model cuts")
    return "\n".join(kept) + "\n"


def driver_figures(text):
    return echoed(text, DRIVER_NAMES)


def edge_skews(folder, vdd):
    """REQY - REQX - |T| with START first and with STOP first, in seconds."""
    _, figures = edge_figures(load_waves(Path(folder) / "edge_waves.txt"), vdd)
    return figures["start_first_skew_ps"] * 1e-12, figures["stop_first_skew_ps"] * 1e-12


# Noise of one ring stage

STAGE_NODES = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "rstb": "vdd", "rst": "0"}


def _stage_lines(schematic, ring):
    """Stage 0 of a ring from the schematic, its input tied to its output at mid-supply.

    The input of the next stage and a tap buffer load the node. With input and output tied,
    the stage rests where it switches, and its noise there sets the jitter of each edge.
    """
    upper = ring.upper()
    nodes = dict(STAGE_NODES)
    nodes.update({f"{ring}4": f"{ring}0", f"{ring}0": f"{ring}0",
                  f"{ring}head": "0", f"{ring}foot": "vdd",
                  f"{ring}0p": f"{ring}0p", f"{ring}0n": f"{ring}0n",
                  f"{ring}5": f"{ring}_mid", f"{ring}1p": "vdd", f"{ring}1n": "0"})
    lines = []
    for line in schematic.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        name = words[0]
        own = name.startswith(f"XM{upper}0") or name.startswith(f"Cw{upper}0")
        next_input = name in (f"XM{upper}1P", f"XM{upper}1N")
        if not (own or next_input):
            continue
        count = 4 if name.startswith("X") else 2
        mapped = []
        for node in words[1:1 + count]:
            if node.lower() not in nodes:
                raise MeasureError(f"stage line {name}: node {node} has no place in the noise deck")
            mapped.append(nodes[node.lower()])
        lines.append(" ".join([f"{name}_{ring}"] + mapped + words[1 + count:]))
    return lines


def noise_deck(header, netlist, schematic_text):
    body = ["vdd vdd 0 dc {vdd} ac 1", "vctrl vctrl 0 {vctrl_bias}"]
    for ring in RINGS:
        stage = _stage_lines(schematic_text, ring)
        if len(stage) < 8:
            raise MeasureError(f"ring {ring}: stage 0 not found in the schematic")
        body += stage
        body += [f"vmid_{ring} {ring}_mid 0 {{vdd/2}}",
                 f"xbuf_{ring} {ring}0 0 vdd {ring}_t {ring}_n vdd 0 tap_buffer",
                 f"cwt_{ring} {ring}_t 0 15f"]
        if ring == "x":
            body += [f"xcomp_{ring} {ring}_n {ring}_tb vdd 0 tap_complement", f"cwtb_{ring} {ring}_tb 0 15f"]

    # the default solver, because KLU breaks .noise
    body += [".control", "set num_threads=1"]
    for ring in RINGS:
        body += [f"noise v({ring}0) vdd dec 20 1e6 {NOISE_STOP_HZ:g}",
                 f"let {ring}_noise_v = onoise_total",
                 f"echo \"{ring}_noise_v = $&{ring}_noise_v\""]
    body += ["op", "let x_bias_v = v(x0)", "let y_bias_v = v(y0)",
             "echo \"x_bias_v = $&x_bias_v\"", "echo \"y_bias_v = $&y_bias_v\"", ".endc"]
    return _deck("ring stage noise", header, netlist, body)


def noise_figures(text):
    return echoed(text, ("x_noise_v", "y_noise_v", "x_bias_v", "y_bias_v"))


def jitter_estimate(noise_volts, slews, taus, window_taps, mean_interval):
    """Rms error of one conversion from the noise of each edge, in seconds (an estimate).

    Each inverter edge moves by the stage noise over the slew at mid-supply, independently of
    the others. Ring X makes two edges a tap for the interval and the window, ring Y for the
    window alone.
    """
    for name, value in (("slew", min(slews.values())), ("tap interval", min(taus.values())),
                        ("window", window_taps)):
        if not value > 0:
            raise MeasureError(f"jitter estimate: {name} is not positive")
    window = window_taps * taus["y"]
    edges = {"x": 2 * (mean_interval + window) / taus["x"], "y": 2 * window / taus["y"]}
    variance = sum(edges[ring] * (noise_volts[ring] / slews[ring]) ** 2 for ring in RINGS)
    return float(np.sqrt(variance))


# Parameters of the model

def nominal_jobs(folder, header, netlist):
    """Decks of the blocks taken without mismatch, in the order nominal_figures reads them."""
    folder = Path(folder)
    return [(folder / "slip", slip_deck(header, netlist)),
            (folder / "driver", driver_deck(header, netlist)),
            (folder / "edge", edge_deck(header, netlist)),
            (folder / "noise", noise_deck(header, netlist, SCHEMATIC.read_text()))]


def nominal_figures(folder, texts, vdd):
    """Slip tables, driver skews and window, edge skews and stage noise from the nominal runs."""
    folder = Path(folder)
    if len(texts) != 4:
        raise MeasureError(f"expected four nominal logs, got {len(texts)}")
    _, driver, _, noise = texts
    return {"slips": slip_tables(read_table(folder / "slip" / "slip.txt")),
            "driver": driver_figures(driver),
            "edges": edge_skews(folder / "edge", vdd),
            "noise": noise_figures(noise)}


def describe(nominal):
    lines = []
    for ring, (phases, lost) in nominal["slips"].items():
        pairs = ", ".join(f"{phase:.2f}: {loss * 1e12:+.2f}" for phase, loss in zip(phases, lost))
        lines.append(f"ring {ring} time lost over a held frame at each held phase (ps): {pairs}; "
                     "the loss between these phases is interpolated around the tap interval")
    driver = nominal["driver"]
    lines.append(f"gate driver: start skew {driver['start_skew_ps']:+.3f} ps, stop skew "
                 f"{driver['stop_skew_ps']:+.3f} ps, window {driver['window_taps']:.2f} Y taps")
    start_first, stop_first = nominal["edges"]
    lines.append(f"edge-order detector: REQY - REQX - |T| {start_first * 1e12:+.3f} ps with START "
                 f"first, {stop_first * 1e12:+.3f} ps with STOP first")
    noise = nominal["noise"]
    lines.append(f"stage noise at the switching point (estimate from .noise): ring X "
                 f"{noise['x_noise_v'] * 1e3:.3f} mV rms at {noise['x_bias_v']:.3f} V, ring Y "
                 f"{noise['y_noise_v'] * 1e3:.3f} mV rms at {noise['y_bias_v']:.3f} V")
    return lines


def model_parameters(rings, slews, nominal, mean_interval):
    """The model's parameters from one ring run and the nominal blocks, and the jitter estimate.

    The ring delays carry the ratio error, so rho stays zero. The skews change sign because the
    driver bench gives ring X's delay against ring Y's, and the model delays ring Y. Every loss
    in the slip tables already holds the drift of one held frame, so no droop is added.
    """
    from model.converter import BlockParameters

    driver = nominal["driver"]
    taus = {ring: tap_interval(rings, ring) for ring in RINGS}
    noise = {ring: nominal["noise"][f"{ring}_noise_v"] for ring in RINGS}
    jitter = jitter_estimate(noise, slews, taus, driver["window_taps"], mean_interval)
    start_first, stop_first = nominal["edges"]
    parameters = BlockParameters(
        x_rise=rings["x_rise"], x_fall=rings["x_fall"],
        y_rise=rings["y_rise"], y_fall=rings["y_fall"],
        slip_x=nominal["slips"]["x"], slip_y=nominal["slips"]["y"],
        start_skew=-driver["start_skew_ps"] * 1e-12, stop_skew=-driver["stop_skew_ps"] * 1e-12,
        droop_x=0.0, droop_y=0.0, jitter_estimate=jitter, rho=0.0,
        window_taps=driver["window_taps"],
        edge_start_first=start_first, edge_stop_first=stop_first)
    return parameters, jitter
