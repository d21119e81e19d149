"""Block-run readers of the model bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import convert_model  # noqa: E402
import model_blocks as blocks  # noqa: E402
from model.converter import ideal_parameters  # noqa: E402
from ring_measure import MeasureError  # noqa: E402

VDD = 1.8
HEADER = """* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1
.temp -40
.param vdd=1.62
"""


def progress(message):
    print(f"[model blocks] {message}", flush=True)


def ring_table(rise, fall, laps=3, ramp=10e-12, step=1e-12):
    """Waveforms of both rings from given stage delays, indexed by node, in tap columns."""
    table = {}
    end = None
    waves = {}
    for ring in ("x", "y"):
        delays = [rise[ring][e % 9] if e % 2 == 0 else fall[ring][e % 9] for e in range(1, 18 * laps + 1)]
        times = 50e-12 + np.concatenate(([0.0], np.cumsum(delays)))
        waves[ring] = times
        end = times[-1] + 50e-12 if end is None else max(end, times[-1] + 50e-12)
    time = np.arange(0.0, end, step)
    table["time"] = time
    table["v(vdd)"] = np.full_like(time, VDD)
    for ring, times in waves.items():
        for node in range(9):
            value = np.zeros_like(time)
            events = [(t, e % 2 == 0) for e, t in enumerate(times) if e % 9 == node]
            level = 0.0 if events[0][1] else VDD
            value[:] = level
            for t, rising in events:
                target = VDD if rising else 0.0
                shape = np.clip((time - (t - ramp / 2)) / ramp, 0, 1)
                value = np.where(time >= t - ramp / 2, level + (target - level) * shape, value)
                level = target
            table[f"v({ring}{blocks.node_port(node)})"] = value
    return table


# Stage delays

def test_stage_delays_known_answer():
    progress("stage delays: one slow rising stage on node 3 of X, one slow falling stage on node 7 of Y")
    rise = {"x": [80e-12] * 9, "y": [70e-12] * 9}
    fall = {"x": [60e-12] * 9, "y": [50e-12] * 9}
    rise["x"][3] = 95e-12
    fall["y"][7] = 66e-12
    figures, slews = blocks.ring_figures(ring_table(rise, fall))
    for key, expected in (("x_rise", rise["x"]), ("x_fall", fall["x"]),
                          ("y_rise", rise["y"]), ("y_fall", fall["y"])):
        progress(f"{key}: {np.round(figures[key] * 1e12, 2).tolist()} ps")
        assert figures[key] == pytest.approx(expected, abs=0.05e-12)
    assert blocks.tap_interval(figures, "x") == pytest.approx((sum(rise["x"]) + sum(fall["x"])) / 9)
    progress(f"slews {slews['x'] / 1e9:.1f} and {slews['y'] / 1e9:.1f} V/ns, expected {VDD / 10e-12 / 1e9:.1f}")
    assert slews["x"] == pytest.approx(VDD / 10e-12, rel=0.02)


def test_stage_delays_missing_column_fails():
    progress("stage delays: a missing tap column fails")
    rise = {"x": [80e-12] * 9, "y": [70e-12] * 9}
    fall = {"x": [60e-12] * 9, "y": [50e-12] * 9}
    table = ring_table(rise, fall)
    del table["v(y4)"]
    with pytest.raises(MeasureError, match="y4"):
        blocks.ring_figures(table)


def test_stage_delays_missed_edge_fails():
    progress("stage delays: a node that stops switching fails")
    rise = {"x": [80e-12] * 9, "y": [70e-12] * 9}
    fall = {"x": [60e-12] * 9, "y": [50e-12] * 9}
    table = ring_table(rise, fall)
    table["v(x2)"] = np.where(table["time"] > 0.6e-9, VDD, table["v(x2)"])
    with pytest.raises(MeasureError):
        blocks.ring_figures(table)


# Slip tables

def test_phase_table_sorts_and_merges():
    progress("slip table: sorted by phase, equal phases merged")
    phases, lost = blocks.phase_table([0.7, 0.2, 0.7, 0.9, 0.4], [3e-12, -1e-12, 5e-12, 2e-12, 0.0], "x")
    assert phases == pytest.approx([0.2, 0.4, 0.7, 0.9])
    assert lost == pytest.approx([-1e-12, 0.0, 4e-12, 2e-12])


@pytest.mark.parametrize("phases, lost, message", [
    ([0.1, 0.2, 0.3, 0.32], [0.0] * 4, "within 0.22"),
    ([0.6, 0.7, 0.8, 0.84], [0.0] * 4, "within 0.24"),
    ([0.1, 0.6, 0.7], [0.0] * 3, "fewer than four"),
    ([0.1, 0.6, 0.7, 1.2], [0.0] * 4, "outside"),
    ([0.1, 0.6, 0.7, 0.8], [0.0, float("nan"), 0.0, 0.0], "not finite"),
])
def test_phase_table_garbled_fails(phases, lost, message):
    progress(f"slip table: {phases} fails ({message})")
    with pytest.raises(MeasureError, match=message):
        blocks.phase_table(phases, lost, "y")


# Headers and logs

def test_mismatch_header():
    progress("header: mismatch on, seed replaced")
    text = blocks.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert text.count(".option seed") == 1 and text.strip().endswith(".option seed=7")
    assert blocks.mismatch_header(HEADER, 3) != blocks.mismatch_header(HEADER, 4)
    with pytest.raises(MeasureError, match="MC_MM_SWITCH"):
        blocks.mismatch_header(HEADER.replace("MC_MM_SWITCH", "MC_XX_SWITCH"), 1)


def test_echoed_values():
    progress("log: named values read, missing, doubled and garbled ones fail")
    log = "start_skew_ps = -0.25\nstop_skew_ps = 0.5\nwindow_taps = 10.93\n"
    assert blocks.driver_figures(log) == {"start_skew_ps": -0.25, "stop_skew_ps": 0.5, "window_taps": 10.93}
    with pytest.raises(MeasureError, match="window_taps"):
        blocks.driver_figures(log.replace("window_taps = 10.93\n", ""))
    with pytest.raises(MeasureError, match="2 times"):
        blocks.driver_figures(log + "stop_skew_ps = 0.4\n")
    with pytest.raises(MeasureError, match="not a number"):
        blocks.driver_figures(log.replace("0.5", "0.5ps"))
    with pytest.raises(MeasureError, match="not finite"):
        blocks.driver_figures(log.replace("0.5", "nan"))


def test_log_failure():
    progress("log: an ngspice error is seen")
    assert blocks.log_failure("Error: no such vector v(x9)") is not None
    assert blocks.log_failure("Warning: dynamic gmin stepping failed\nx = 1") is None


def test_edge_deck_cut():
    progress("edge deck: two frames, and a changed edge bench fails")
    text = blocks.edge_deck("header.spice", "cells.spice")
    assert "tran 5p 43n 0 100p" in text and "222n" not in text and "detector_current" not in text
    assert text.count("vstart ") == 1 and "164.500n" not in text
    with pytest.raises(MeasureError, match="edge.sp"):
        blocks.cut_edge_deck(text.replace("vstop", "vstop_renamed"))


def test_driver_and_slip_decks_cut():
    progress("driver and slip decks: shortened, and changed benches fail")
    driver = blocks.driver_deck("header.spice", "cells.spice")
    assert "tran 2p 17n 0 20p" in driver and "drive_current" not in driver and "idd_ua" not in driver
    assert "echo \"window_taps = $&window_taps\"" in driver
    with pytest.raises(MeasureError, match="driver.sp"):
        blocks.cut_driver_deck(driver)
    slip = blocks.slip_deck("header.spice", "cells.spice", frames=5)
    assert "tran 2p 105n 0 10p" in slip and "170n" not in slip.split("tran")[-1]
    with pytest.raises(MeasureError, match="slip.sp"):
        blocks.cut_slip_deck(slip.replace("wrdata slip.txt", "wrdata other.txt"), 5)


# Noise and jitter

def test_noise_deck_takes_stage_zero():
    progress("noise deck: stage 0 of each ring with its input on its output")
    text = blocks.noise_deck("header.spice", "cells.spice", blocks.SCHEMATIC.read_text())
    assert "XMX0N_x x0 x0 x0n 0" in text and "XMY0N_y y0 y0 y0n 0" in text
    assert "XMX1N_x x_mid x0 0 0" in text and "XMX2" not in text
    assert "klu" not in text
    with pytest.raises(MeasureError, match="stage 0"):
        blocks.noise_deck("header.spice", "cells.spice", "* empty\n")


def test_jitter_estimate_known_answer():
    progress("jitter: 1 mV over 10 V/ns is 0.1 ps an edge")
    taus = {"x": 100e-12, "y": 80e-12}
    noise = {"x": 1e-3, "y": 0.0}
    slews = {"x": 10e9, "y": 10e9}
    value = blocks.jitter_estimate(noise, slews, taus, 10.0, 0.2e-9)
    edges = 2 * (0.2e-9 + 10 * 80e-12) / 100e-12
    progress(f"jitter {value * 1e12:.4f} ps, expected {0.1 * math.sqrt(edges):.4f} ps")
    assert value == pytest.approx(0.1e-12 * math.sqrt(edges), rel=1e-9)
    swapped = blocks.jitter_estimate({"x": 0.0, "y": 1e-3}, slews, taus, 10.0, 0.2e-9)
    assert swapped == pytest.approx(0.1e-12 * math.sqrt(2 * 10 * 80e-12 / 80e-12), rel=1e-9)
    with pytest.raises(MeasureError, match="slew"):
        blocks.jitter_estimate(noise, {"x": 0.0, "y": 1e9}, taus, 10.0, 0.2e-9)


# Parameters

def nominal(start=0.0, stop=0.0, edges=(0.0, 0.0)):
    flat = ([0.2, 0.7], [0.0, 0.0])
    return {"slips": {"x": flat, "y": flat},
            "driver": {"start_skew_ps": start, "stop_skew_ps": stop, "window_taps": 11.0},
            "edges": edges,
            "noise": {"x_noise_v": 0.0, "y_noise_v": 0.0, "x_bias_v": 0.8, "y_bias_v": 0.8}}


def rings(delta=20e-12):
    return {"x_rise": np.full(9, 4.5 * delta), "x_fall": np.full(9, 4.5 * delta),
            "y_rise": np.full(9, 4.0 * delta), "y_fall": np.full(9, 4.0 * delta)}


def test_parameters_signs():
    progress("parameters: a late ring X start and a late ring X stop")
    slews = {"x": 1e10, "y": 1e10}
    parameters, jitter = blocks.model_parameters(rings(), slews, nominal(start=2.0, stop=-1.0, edges=(0.5e-12, -0.3e-12)), 0.5e-9)
    assert jitter == 0.0
    assert parameters.start_skew == pytest.approx(-2e-12)
    assert parameters.stop_skew == pytest.approx(1e-12)
    assert (parameters.edge_start_first, parameters.edge_stop_first) == (0.5e-12, -0.3e-12)
    assert parameters.step == pytest.approx(20e-12)


def test_late_x_start_shrinks_magnitudes():
    from model.converter import convert_sequence

    slews = {"x": 1e10, "y": 1e10}
    late, _ = blocks.model_parameters(rings(), slews, nominal(start=4.0), 0.5e-9)
    codes, _ = convert_sequence(late, [0.2e-9] * 100 + [-0.2e-9] * 100)
    positive, negative = codes[:100].mean(), codes[100:].mean()
    progress(f"ring X 4 ps late: mean codes {positive:.3f} and {negative:.3f}, expected 9.8 and -9.8")
    assert positive == pytest.approx(9.8, abs=0.03)
    assert negative == pytest.approx(-9.8, abs=0.03)


# Agreement with the transistors

def test_model_codes_of_ideal_rings():
    progress("agreement: ideal rings give the interval in steps from reset")
    runs = [[0.3, -0.2, 0.1, 0.24], [0.3, 0.06, -0.1]]
    codes = convert_model.model_codes(ideal_parameters(20e-12), runs)
    assert codes == {-0.2: -10, 0.1: 5, 0.24: 12, 0.06: 3, -0.1: -5}


def test_rms_difference():
    progress("agreement: rms of the code differences, both orders, missing codes fail")
    model = {0.1: 5, 0.2: 10, -0.1: -5, -0.2: -10}
    transistor = {0.1: 6, 0.2: 10, -0.1: -5, -0.2: -12}
    assert convert_model.rms_difference(model, transistor) == pytest.approx(math.sqrt(5 / 4))
    assert convert_model.rms_difference(transistor, model) == pytest.approx(math.sqrt(5 / 4))
    with pytest.raises(MeasureError, match="no code"):
        convert_model.rms_difference({0.1: 5}, transistor)
    with pytest.raises(MeasureError, match="no transistor"):
        convert_model.rms_difference(model, {})
