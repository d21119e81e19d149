"""Datasheet plot inputs"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402


def test_codes_read_in_order(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("-1.000 -41 1\n+0.091 +4 1\n+1.000 +43 0\n")
    codes = plots.read_codes(path)
    print(codes)
    assert codes[:, 0].tolist() == [-1.0, 0.091, 1.0]
    assert codes[:, 1].tolist() == [-41, 4, 43]
    assert codes[:, 2].tolist() == [1, 1, 0]


@pytest.mark.parametrize("text", ["", "-1.000 -41\n", "-1.000 x 1\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_codes(path)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(OSError):
        plots.read_codes(tmp_path / "codes.txt")


def test_invalid_frame_stops_the_transfer_plot(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "convert" / corner
        folder.mkdir(parents=True)
        (folder / "codes.txt").write_text("-1.000 -41 1\n+1.000 +0 0\n")
    with pytest.raises(plots.PlotError, match="VALID low"):
        plots.plot_transfer(tmp_path, tmp_path / "transfer.png")


def _values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(rows))
    return path


def test_rho_sorted_by_temperature(tmp_path):
    rows = []
    for corner in plots.CORNERS:
        rows += [f"rho,{corner} temp=125,3000,ppm,schematic\n",
                 f"rho,{corner} temp=-40,-500,ppm,schematic\n",
                 f"step,{corner} temp=27,20,ps,schematic\n"]
    table = plots.read_rho(_values(tmp_path, rows))
    print(table)
    assert table["tt"] == [(-40, -500.0), (125, 3000.0)]


def test_rho_needs_two_temperatures(tmp_path):
    rows = [f"rho,{corner} temp=27,100,ppm,schematic\n" for corner in plots.CORNERS]
    with pytest.raises(plots.PlotError, match="fewer than two"):
        plots.read_rho(_values(tmp_path, rows))


def test_spectrum_band_and_bins(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("# band 0.03125\n0.001 1e-4\n0.01 2e-4\n0.4 3e-2\n")
    bins, band = plots.read_spectrum(path)
    assert band == pytest.approx(1 / 32)
    assert np.allclose(bins[:, 1], [1e-4, 2e-4, 3e-2])


def test_spectrum_without_band_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("0.001 1e-4\n")
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(path)
