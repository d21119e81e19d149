"""Self-checking logic testbench and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic_frames import DIRECTED, Expected, random_expected, tap_edge_lines  # noqa: E402

RANDOM_FRAMES = 20_000
RANDOM_SEED = 2304
TAP_EDGE_FRAMES = 3_000
TAP_EDGE_SEED = 81
TIMEOUT_S = 600
SUMMARY = re.compile(r"^(.+): (\d+) frames, (\d+) failures, (\d+) unknown$", re.M)
RESET = re.compile(r"^reset test: (\d+) output bits, (\d+) unknown after RSTB, ([01]+)$", re.M)
OUTPUT_BITS = 22

RTL = ("lap_counter.sv", "decoder.sv", "tdc_logic.sv", "tdc_cosim.sv")
BENCHES = {
    "decoder": (["decoder.sv"], "tb_decoder.sv"),
    "tdc_logic": (["lap_counter.sv", "decoder.sv", "tdc_logic.sv"], "tb_tdc_logic.sv"),
    "reset": (list(RTL), "tb_reset.sv"),
}


class LogicError(Exception):
    pass


def progress(message):
    print(f"[logic] {message}", flush=True)


def parse_summary(log, frames):
    """Failing frames of a frame-file run, counting unknown outputs as failures."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise LogicError(f"{len(found)} summary lines in the bench log, expected 1:\n{log[-2000:]}")
    name, count, failures, unknown = found[0]
    if int(count) != frames:
        raise LogicError(f"{name} checked {count} frames of {frames}")
    return int(failures) + int(unknown)


def parse_reset(log):
    """Output bits still unknown after RSTB."""
    found = RESET.findall(log)
    if len(found) != 1:
        raise LogicError(f"{len(found)} reset lines in the bench log, expected 1:\n{log[-2000:]}")
    bits, count, mask = found[0]
    if int(bits) != OUTPUT_BITS or len(mask) != OUTPUT_BITS or mask.count("1") != int(count):
        raise LogicError(f"garbled reset line: {bits} bits, {count} unknown, mask {mask}")
    return int(count)


def build(root, folder):
    """Compile every testbench in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    binaries = {}
    for name, (sources, bench) in BENCHES.items():
        files = [root / "rtl" / s for s in sources] + [root / "tests" / "logic" / bench]
        missing = [str(f) for f in files if not f.is_file()]
        if missing:
            raise LogicError(f"missing source: {', '.join(missing)}")
        binary = folder / f"{name}.vvp"
        progress(f"compiling the {name} testbench")
        result = subprocess.run(
            ["iverilog", "-g2012", "-I", str(root / "tests" / "logic"), "-o", str(binary)]
            + [str(f) for f in files],
            capture_output=True, text=True, timeout=TIMEOUT_S)
        if result.returncode != 0:
            raise LogicError(f"iverilog failed on {name}:\n{result.stderr[-3000:]}")
        binaries[name] = binary
    return binaries


def simulate(binary, frame_file=None):
    command = ["vvp", "-n", str(binary)]
    if frame_file is not None:
        command.append(f"+frames={frame_file}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    with (binary.parent / f"{binary.stem}.log").open("a") as record:
        record.write(log)
    if result.returncode != 0:
        raise LogicError(f"vvp {binary.name} exited with {result.returncode}:\n{log[-3000:]}")
    return log


def run_frames(binary, path, frames, label):
    log = simulate(binary, path)
    failures = parse_summary(log, frames)
    progress(f"{label}: {frames} frames, {failures} failing")
    return failures


def run(root, folder, random_frames=RANDOM_FRAMES, tap_edge_frames=TAP_EDGE_FRAMES):
    """Return (failures, unknown_outputs) of every logic testbench."""
    binaries = build(root, folder)

    # Reset test
    unknown_outputs = parse_reset(simulate(binaries["reset"]))
    progress(f"reset test: {unknown_outputs} output bits unknown after RSTB")

    # Directed decoder cases
    directed = Expected()
    for name, case in DIRECTED.items():
        directed.extend(case())
    failures = run_frames(binaries["decoder"], directed.write(folder / "directed.frames"),
                          directed.frames, f"{len(DIRECTED)} directed decoder cases")

    # Random frames of ideal rings
    progress(f"generating {random_frames} random frames, seed {RANDOM_SEED}")
    random = random_expected(random_frames, RANDOM_SEED)
    failures += run_frames(binaries["decoder"], random.write(folder / "random.frames"),
                           random.frames, "random decoder frames")

    # Counters and decoder from tap edges
    progress(f"generating {tap_edge_frames} frames of tap edges, seed {TAP_EDGE_SEED}")
    lines, expected = tap_edge_lines(tap_edge_frames, TAP_EDGE_SEED)
    path = folder / "tap_edges.frames"
    path.write_text("\n".join(lines) + "\n")
    failures += run_frames(binaries["tdc_logic"], path, expected.frames,
                           "converter logic from tap edges")
    return failures, unknown_outputs


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("logic: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        failures, unknown_outputs = run(ROOT, folder)
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
