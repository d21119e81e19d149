"""Model codes of the convert bench's own runs"""

import math
import sys
from pathlib import Path

import model_blocks as blocks
from convert_job import read_codes
from ring_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.converter import Converter  # noqa: E402
from model.decode import decode_sequence  # noqa: E402

WORKERS = 2
SEED = 1


def model_codes(parameters, runs_ns, seed=SEED):
    """Codes of every run from reset, the first interval of each run only priming."""
    codes = {}
    for intervals in runs_ns:
        converter = Converter(parameters, seed=seed)
        outputs = decode_sequence([converter.convert(t * 1e-9) for t in intervals])
        for interval, output in zip(intervals[1:], outputs[1:]):
            if not output.valid:
                raise MeasureError(f"the model's conversion of {interval:+.3f} ns is not valid")
            codes[interval] = output.code
    return codes


def rms_difference(model, transistor):
    """Rms of model code minus transistor code over the intervals of the transistor table."""
    if not transistor:
        raise MeasureError("no transistor codes to compare with")
    missing = [interval for interval in transistor if interval not in model]
    if missing:
        raise MeasureError("the model has no code for " + ", ".join(f"{t:+.3f} ns" for t in missing))
    squares = [(model[interval] - code) ** 2 for interval, code in transistor.items()]
    return math.sqrt(sum(squares) / len(squares))


def agreement(folder, header, netlist, vdd, runs_ns):
    """Run the block decks of this corner, the model on the same runs, and print the figure."""
    folder = Path(folder) / "model"
    header, netlist = Path(header), Path(netlist)

    # run the ring deck and the nominal block decks
    jobs = [(folder / "rings", blocks.ring_deck(header, netlist))]
    jobs += blocks.nominal_jobs(folder, header, netlist)
    print(f"model: running {len(jobs)} block decks, {WORKERS} at a time", flush=True)
    results = blocks.run_all(jobs, WORKERS)
    total = sum(cpu for _, cpu in results)
    for (path, _), (_, cpu) in zip(jobs, results):
        print(f"model: {path.name}: {cpu:.1f} s of CPU", flush=True)
    print(f"model_cpu_s = {total:.1f}")

    # parameters of this corner, nominal
    nominal = blocks.nominal_figures(folder, [text for text, _ in results[1:]], vdd)
    for line in blocks.describe(nominal):
        print(f"model: {line}", flush=True)
    rings, slews = blocks.ring_figures(blocks.read_table(folder / "rings" / "rings.txt"))
    intervals = [abs(t) * 1e-9 for run in runs_ns for t in run[1:]]
    parameters, jitter = blocks.model_parameters(rings, slews, nominal, sum(intervals) / len(intervals))
    print(f"model: step {parameters.step * 1e12:.2f} ps, jitter estimate {jitter * 1e12:.3f} ps",
          flush=True)

    # compare with the codes that the transistors gave
    model = model_codes(parameters, runs_ns)
    measured, codes = read_codes(Path(folder).parent / "codes.txt")
    transistor = dict(zip(measured, codes))
    for interval in sorted(transistor):
        print(f"model: T {interval:+.3f} ns: model {model[interval]:+d}, "
              f"transistors {transistor[interval]:+d}", flush=True)
    print(f"model_error_lsb = {rms_difference(model, transistor):.3f}")
