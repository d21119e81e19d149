"""Equivalent resolution from the model"""

import math
import os
import sys
from pathlib import Path

import model_blocks as blocks
from ring_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.converter import ModelError, convert_sequence  # noqa: E402
from model.resolution import AMPLITUDE, OSR, error_spectrum, resolution, sine_intervals, worst  # noqa: E402

DRAWS = range(1, 9)
WORKERS = 2
MEAN_SINE_INTERVAL = 2 * AMPLITUDE / math.pi


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("missing environment: " + ", ".join(missing))
    for name in names[:2]:
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"missing file: {os.environ[name]}")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def main():
    header, netlist, folder, vdd = environment()

    # write one ring deck a mismatch draw and the nominal block decks
    jobs = []
    for seed in DRAWS:
        drawn = folder / f"header_draw{seed}.spice"
        drawn.write_text(blocks.mismatch_header(header.read_text(), seed))
        jobs.append((folder / f"rings_draw{seed}", blocks.ring_deck(drawn, netlist)))
    jobs += blocks.nominal_jobs(folder, header, netlist)
    print("mismatch drawn: gro_pair and the tap buffers of the ring deck, eight fixed seeds "
          f"{DRAWS[0]} to {DRAWS[-1]}", flush=True)
    print(f"nominal: gro_pair with gate_driver (slip bench, first {blocks.SLIP_FRAMES} frames), "
          "gate_driver (driver bench up to the stop), edge_order (edge bench, two frames), "
          "stage 0 of each ring (.noise)", flush=True)
    print(f"running {len(jobs)} block decks, {WORKERS} at a time", flush=True)
    results = blocks.run_all(jobs, WORKERS)
    total = 0.0
    for (path, _), (_, cpu) in zip(jobs, results):
        print(f"{path.name}: {cpu:.1f} s of CPU", flush=True)
        total += cpu
    print(f"block_cpu_s = {total:.1f}")

    # read the nominal blocks
    nominal = blocks.nominal_figures(folder, [text for text, _ in results[len(DRAWS):]], vdd)
    for line in blocks.describe(nominal):
        print(line, flush=True)

    # read every draw and run the model on the test sine
    figures = {}
    drawn_parameters = {}
    for seed in DRAWS:
        table = blocks.read_table(folder / f"rings_draw{seed}" / "rings.txt")
        rings, slews = blocks.ring_figures(table)
        parameters, jitter = blocks.model_parameters(rings, slews, nominal, MEAN_SINE_INTERVAL)
        taus = {ring: blocks.tap_interval(rings, ring) for ring in blocks.RINGS}
        rho = (taus["y"] / taus["x"]) * 9 / 8 - 1
        figures[seed] = resolution(parameters, seed=seed)
        drawn_parameters[seed] = parameters
        print(f"draw {seed}: tau1 {taus['x'] * 1e12:.2f} ps, tau2 {taus['y'] * 1e12:.2f} ps, "
              f"step {(taus['x'] - taus['y']) * 1e12:.2f} ps, rho {rho * 1e6:+.0f} ppm, "
              f"jitter estimate {jitter * 1e12:.3f} ps, resolution {figures[seed] * 1e12:.3f} ps",
              flush=True)
        print(f"resolution_draw{seed}_ps = {figures[seed] * 1e12:.3f}")
        print(f"rho_draw{seed}_ppm = {rho * 1e6:.0f}")
        print(f"step_draw{seed}_ps = {(taus['x'] - taus['y']) * 1e12:.3f}")
    print(f"jitter_estimate_ps = {jitter * 1e12:.4f}")

    # worst of the draws
    seed, value = worst(figures)
    print(f"worst draw: seed {seed}", flush=True)
    print(f"resolution_ps = {value * 1e12:.3f}")

    # write the code-error spectrum of the worst draw for the datasheet
    intervals = sine_intervals()
    codes, _ = convert_sequence(drawn_parameters[seed], intervals, seed=seed)
    frequencies, power = error_spectrum(intervals, codes)
    lines = [f"# code error of draw {seed}, LSB squared per bin, from the model",
             f"# band {1 / (2 * OSR)}"]
    lines += [f"{frequency:.6g} {value:.6g}" for frequency, value in zip(frequencies[1:], power[1:])]
    (folder / "spectrum.txt").write_text("\n".join(lines) + "\n")
    print(f"spectrum of draw {seed} written to {folder / 'spectrum.txt'}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
