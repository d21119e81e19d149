"""Convert the twelve intervals once at one corner and print their codes."""

import subprocess
import sys
import time
from pathlib import Path

from convert_measure import MeasureError, fitted_step_ps

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "convert"
INTERVALS = 12


def read_codes(path):
    """Intervals and codes from the table that the convert bench writes."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the conversion did not finish")
    intervals, codes, invalid = [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[2] not in ("0", "1"):
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            intervals.append(float(words[0]))
            codes.append(int(words[1]))
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line {line!r}") from error
        if words[2] == "0":
            invalid.append(intervals[-1])
    if len(codes) != INTERVALS:
        raise MeasureError(f"{path} holds {len(codes)} codes, expected {INTERVALS}")
    if invalid:
        raise MeasureError("VALID was low at T = " + ", ".join(f"{t:+.3f} ns" for t in invalid))
    return intervals, codes


def table_text(intervals, codes):
    """The codes as a Markdown table, one column an interval."""
    head = "| T (ns) | " + " | ".join(f"{t:+.3f}" for t in intervals) + " |"
    rule = "|---|" + "---|" * len(intervals)
    body = "| CODE | " + " | ".join(f"{c:+d}" for c in codes) + " |"
    return "\n".join([head, rule, body])


def follow(process, logs):
    """Echo the bench's own progress lines while signoff runs it."""
    shown = 0
    while process.poll() is None:
        time.sleep(5)
        found = sorted(OUT.glob(logs))
        if found:
            lines = found[0].read_text(errors="replace").splitlines()
            for line in lines[shown:]:
                print(f"  {line}", flush=True)
            shown = len(lines)
    return process.wait()


def main(argv):
    corner = argv[1] if len(argv) > 1 else "tt"

    # run the bench through the sign-off's simulator set-up
    print(f"converting {INTERVALS} intervals at {corner} (two ngspice runs side by side)", flush=True)
    command = ["signoff", "sim", "signoff/tdc.toml", "convert", "--corner", corner, "--out", str(OUT)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    status = follow(process, "spec/convert/*/command.log")
    print("signoff sim said:")
    print(process.stdout.read(), flush=True)
    print(f"(signoff sim exit {status}; rows without a figure yet are listed in signoff/pending)")

    # print the table of this run
    logs = sorted(OUT.glob("spec/convert/*/codes.txt"))
    intervals, codes = read_codes(logs[0] if logs else OUT / "codes.txt")
    print(table_text(intervals, codes))
    print(f"fitted step {fitted_step_ps(intervals, codes):.2f} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"convert: {error}")
        sys.exit(1)
