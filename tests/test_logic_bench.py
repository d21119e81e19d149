"""Logic bench of the sign-off"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic_frames import DIRECTED, Expected, random_expected, tap_edge_lines  # noqa: E402

RANDOM_FRAMES = 400
TAP_EDGE_FRAMES = 100


def progress(message):
    print(f"[logic bench] {message}", flush=True)


def project_copy(folder, edits=()):
    """Copy of rtl/ and tests/logic/ with text replacements in rtl/decoder.sv."""
    for part in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / part, folder / part)
    decoder = folder / "rtl" / "decoder.sv"
    text = decoder.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    decoder.write_text(text)
    return folder


def run_copy(tmp_path, edits=()):
    root = project_copy(tmp_path / "project", edits)
    work = tmp_path / "run"
    work.mkdir()
    return logic.run(root, work, random_frames=RANDOM_FRAMES, tap_edge_frames=TAP_EDGE_FRAMES)


# Log parsing

def test_summary_counts_unknown_frames_as_failures():
    log = "noise\ndecoder bench: 74 frames, 3 failures, 2 unknown\n"
    assert logic.parse_summary(log, 74) == 5


@pytest.mark.parametrize("log", [
    "",
    "decoder bench: 74 frames, x failures, 0 unknown\n",
    "decoder bench: 74 frames, 3 failures\n",
    "a: 74 frames, 0 failures, 0 unknown\nb: 74 frames, 0 failures, 0 unknown\n",
])
def test_summary_rejects_garbled_logs(log):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(log, 74)


def test_summary_rejects_a_short_run():
    with pytest.raises(logic.LogicError):
        logic.parse_summary("decoder bench: 73 frames, 0 failures, 0 unknown\n", 74)


def test_reset_line():
    mask = "1" * 12 + "0" * 10
    assert logic.parse_reset(f"reset test: 22 output bits, 12 unknown after RSTB, {mask}\n") == 12


@pytest.mark.parametrize("line", [
    "",
    "reset test: 22 output bits, 3 unknown after RSTB, " + "1" * 2 + "0" * 20,
    "reset test: 21 output bits, 0 unknown after RSTB, " + "0" * 21,
    "reset test: 22 output bits, unknown after RSTB, " + "0" * 22,
])
def test_reset_rejects_garbled_lines(line):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(line + "\n")


# Runs

def test_clean_logic_passes(tmp_path):
    progress("clean RTL, short run")
    assert run_copy(tmp_path) == (0, 0)


def test_counts_each_saturated_frame(tmp_path):
    progress("RTL saturating at 126, short run")
    expected = Expected()
    for case in DIRECTED.values():
        expected.extend(case())
    expected.extend(random_expected(RANDOM_FRAMES, logic.RANDOM_SEED))
    expected.extend(tap_edge_lines(TAP_EDGE_FRAMES, logic.TAP_EDGE_SEED)[1])
    saturated = sum(1 for o in expected.outputs if o.valid and o.ovr)
    assert saturated > 10
    failures, unknown = run_copy(tmp_path, [("Limit = 8'd127", "Limit = 8'd126")])
    assert (failures, unknown) == (saturated, 0)


def test_counts_code_bits_left_unknown_by_reset(tmp_path):
    progress("RTL whose CODE register has no reset")
    edits = [("      code   <= '0;\n", "")]
    assert run_copy(tmp_path, edits)[1] == 8


def test_missing_source_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    (root / "rtl" / "decoder.sv").unlink()
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.run(root, tmp_path, random_frames=10, tap_edge_frames=10)


def test_missing_icarus_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["logic.py", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_run_folder_fails(tmp_path, capsys):
    assert logic.main(["logic.py", str(tmp_path / "absent")]) == 1
    assert "failures =" not in capsys.readouterr().out
