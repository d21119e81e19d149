"""Converter logic in ngspice through d_cosim"""

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from converter_deck import cosim_lines, log_failure, logic_load_ff  # noqa: E402
from model.decode import Frame, decode_sequence  # noqa: E402

DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "tdc_cosim.so"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
FIGURES = ("valid_0", "m_0", "valid_first", "m_first", "valid_1", "code_1", "ovr_1", "m_1",
           "valid_2", "code_2", "ovr_2", "m_2")


def progress(message):
    print(f"[cosim] {message}", flush=True)


@pytest.fixture(scope="module")
def library():
    for tool in ("make", "ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    progress("bringing build/cosim/tdc_cosim.so up to date")
    result = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not LIBRARY.exists():
        pytest.fail(f"make cosim failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return LIBRARY


def run_deck(text, folder):
    """Run a deck with ngspice -b in its own folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    progress(f"ngspice took {cpu:.2f} s of CPU")

    trouble = log_failure(log)
    if result.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice run failed ({trouble}):\n{log[-2000:]}")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"figures missing from the log: {missing}\n{log[-2000:]}")
    return figures


def deck_inputs(text):
    """Input list of the d_cosim instance, from in[102] down to in[0]."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^Alogic\s*\[([^\]]*)\]", joined, re.M)
    if match is None:
        raise ValueError("no d_cosim instance Alogic in the deck")
    return match.group(1).split()


def test_deck_matrix_decodes_as_stated():
    inputs = deck_inputs(DECK.read_text())
    assert len(inputs) == 103
    bits = inputs[::-1]
    assert bits[:4] == ["d_rstb", "d_clk", "d_sign", "d_done"]
    assert bits[4:22] == ["d_tap"] * 18
    q = np.array([{"hi": 1, "lo": 0}[name] for name in bits[22:]])
    rows = q.reshape(9, 9)
    first = Frame(rows=rows, x_laps=np.ones(9, dtype=int), y_laps=np.ones(9, dtype=int))
    second = Frame(rows=rows, x_laps=np.full(9, 2), y_laps=np.full(9, 2), sign=1)
    outputs = decode_sequence([first, second])
    assert [(o.valid, o.code, o.m) for o in outputs] == [(0, 0, 6), (1, -9, 15)]


def test_cosim_smoke(library, tmp_path):
    progress("running tests/cases/cosim_smoke.sp")
    figures = run_deck(DECK.read_text(), tmp_path / "smoke")
    for name in FIGURES:
        progress(f"{name} = {figures[name]:g}")
    assert figures["valid_0"] == 0 and figures["m_0"] == 0
    assert figures["valid_first"] == 0 and figures["m_first"] == 0
    assert (figures["valid_1"], figures["code_1"], figures["ovr_1"]) == (0, 0, 0)
    assert figures["m_1"] == pytest.approx(6, abs=1e-6)
    assert (figures["valid_2"], figures["ovr_2"]) == (1, 0)
    assert figures["code_2"] == pytest.approx(-9, abs=1e-6)
    assert figures["m_2"] == pytest.approx(15, abs=1e-6)


def test_cosim_missing_library_fails(library, tmp_path):
    text = DECK.read_text().replace("build/cosim/tdc_cosim.so", "build/cosim/absent.so")
    with pytest.raises(RuntimeError):
        run_deck(text, tmp_path / "absent")


SMOKE_ROWS = ["011110000", "001111000", "001111100", "000111110", "000011111",
              "100001111", "100000111", "110000011", "111000001"]


def generated_deck():
    """The smoke stimulus through the d_cosim lines that the converter benches write."""
    # the smoke deck lists Q80 first; its rows read here from Q0 upwards
    q_levels = "".join(SMOKE_ROWS)[::-1]
    lines = ["* generated d_cosim lines", ".param vdd=1.8", "vddd vddd 0 {vdd}",
             "Vrstb rstb_source 0 pwl(0 0 1n 0 1.05n {vdd})", "Rrstb rstb_source rstb 50",
             "Vclk clk_source 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)", "Rclk clk_source clk 50",
             "Vdone done_source 0 pulse(0 {vdd} 6n 50p 50p 13.95n 20n)", "Rdone done_source done 50",
             "Vsign sign_source 0 pwl(0 0 22n 0 22.05n {vdd})", "Rsign sign_source sign 50",
             "Vtap tap 0 pulse(0 {vdd} 3n 50p 50p 0.5n 20n)"]
    lines += [f"R{ring}t{p} tap {ring}t{p} 50" for ring in "xy" for p in range(9)]
    lines += [f"Rq{index} {'vddd' if level == '1' else '0'} q{index} 50" for index, level in enumerate(q_levels)]
    lines += [line.replace(str(LIBRARY), "$ROOT/build/cosim/tdc_cosim.so") for line in cosim_lines()]
    smoke = DECK.read_text()
    lines += [".options noinit", ".csparam high={vdd}", smoke[smoke.index(".control"):]]
    return "\n".join(lines)


def test_generated_lines_list_the_wrapper_order():
    inputs = deck_inputs(generated_deck())
    bits = inputs[::-1]
    assert bits[:4] == ["d_rstb", "d_clk", "d_sign", "d_done"]
    assert bits[4:13] == [f"d_xt{p}" for p in range(9)]
    assert bits[13:22] == [f"d_yt{p}" for p in range(9)]
    assert bits[22:] == [f"d_q{index}" for index in range(81)]


def test_generated_lines_convert(library, tmp_path):
    progress("running the smoke stimulus through the generated d_cosim lines")
    figures = run_deck(generated_deck(), tmp_path / "generated")
    assert figures["valid_0"] == 0 and figures["m_first"] == 0
    assert figures["m_1"] == pytest.approx(6, abs=1e-6)
    assert (figures["valid_2"], figures["ovr_2"]) == (1, 0)
    assert figures["code_2"] == pytest.approx(-9, abs=1e-6)
    assert figures["m_2"] == pytest.approx(15, abs=1e-6)


def test_every_core_output_carries_its_logic_pins_and_wire():
    loads = {}
    for line in cosim_lines():
        if line.startswith("cload_"):
            name, node, ground, value = line.split()
            assert name == f"cload_{node}" and ground == "0" and node not in loads
            loads[node] = float(value.rstrip("f"))
    taps = {f"{ring}t{p}" for ring in "xy" for p in range(9)}
    data = {"sign", "done"} | {f"q{index}" for index in range(81)}
    assert set(loads) == taps | data

    # four clock pins of 1.788 fF and 15 fF of wire on a tap line, one D pin of 1.977 fF and 10 fF elsewhere
    for node in taps:
        assert loads[node] == pytest.approx(22.152, abs=0.002)
    for node in data:
        assert loads[node] == pytest.approx(11.977, abs=0.002)


def test_logic_load_refuses_a_line_that_is_not_a_core_output():
    for name in ("clk", "rstb", "code0", ""):
        with pytest.raises(ValueError):
            logic_load_ff(name)
