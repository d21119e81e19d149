#!/usr/bin/env python3
"""Datasheet plots"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (5.0, 3.4)
DPI = 90


class PlotError(Exception):
    pass


def read_codes(path):
    """Interval in ns, code and VALID of every line of a convert bench codes file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise PlotError(f"{path}:{number}: expected 'T code valid', got {line!r}")
        try:
            rows.append((float(fields[0]), int(fields[1]), int(fields[2])))
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from None
    if not rows:
        raise PlotError(f"{path}: no codes")
    return np.array(rows, dtype=float)


def read_rho(values_csv):
    """Ratio error in ppm by corner and temperature from the sign-off values table."""
    table = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "rho":
                continue
            match = re.fullmatch(r"(\w+) temp=(-?\d+)", row["where"])
            if not match:
                raise PlotError(f"{values_csv}: unreadable place {row['where']!r} of rho")
            table.setdefault(match[1], []).append((int(match[2]), float(row["value"])))
    for corner in CORNERS:
        if len(table.get(corner, [])) < 2:
            raise PlotError(f"{values_csv}: rho has fewer than two temperatures at {corner}")
    return {corner: sorted(points) for corner, points in table.items()}


def read_spectrum(path):
    """Frequency as a fraction of fs and code-error power per bin, with the band edge."""
    band = None
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("# band"):
            band = float(line.split()[-1])
            continue
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path}:{number}: expected 'frequency power', got {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if band is None or not rows:
        raise PlotError(f"{path}: no band edge or no bins")
    return np.array(rows), band


def plot_transfer(spec_dir, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, marker in zip(CORNERS, "os^"):
        codes = read_codes(Path(spec_dir) / "convert" / corner / "codes.txt")
        if not np.all(codes[:, 2] == 1):
            raise PlotError(f"{corner}: a frame of the convert bench reads VALID low")
        axes.plot(codes[:, 0], codes[:, 1], marker=marker, label=corner)
    axes.set_xlabel("T (ns)")
    axes.set_ylabel("CODE (LSB)")
    axes.set_title("Transfer curve, transistor-level converter")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_rho(values_csv, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, points in read_rho(values_csv).items():
        temps, values = zip(*points)
        axes.plot(temps, values, marker="o", label=corner)
    axes.axhspan(-1000, 1000, color="green", alpha=0.1, label="limit")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("rho (ppm)")
    axes.set_title("Ring ratio error, extracted pair")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_spectrum(path, out, where="ss_cold"):
    bins, band = read_spectrum(path)
    power = np.maximum(bins[:, 1], 1e-12)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(bins[:, 0], 10 * np.log10(power), linewidth=0.8)
    axes.axvline(band, color="red", linestyle="--", label=f"band edge fs/{round(0.5 / band) * 2}")
    axes.set_xlabel("Frequency (fraction of fs)")
    axes.set_ylabel("Code error (dB LSB^2 per bin)")
    axes.set_title(f"Model code error, worst draw, {where}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py SIGNOFF_SPEC_DIR OUT_DIR", file=sys.stderr)
        return 2
    spec_dir, out_dir = Path(argv[1]), Path(argv[2])
    out_dir.mkdir(parents=True, exist_ok=True)

    # Draw each plot
    print("transfer curve")
    plot_transfer(spec_dir, out_dir / "transfer.png")
    print("rho against temperature")
    plot_rho(spec_dir / "values.csv", out_dir / "rho.png")
    spectra = sorted((spec_dir / "model").glob("ss_cold*/spectrum.txt"))
    if not spectra:
        raise PlotError(f"{spec_dir / 'model'}: no spectrum.txt of the model bench")
    print(f"model spectrum from {spectra[0]}")
    where = spectra[0].parent.name.replace("_temp_", ", ") + " C"
    plot_spectrum(spectra[0], out_dir / "spectrum.png", where)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
