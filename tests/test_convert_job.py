"""The table of the convert job."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from convert_job import read_codes, table_text  # noqa: E402
from convert_measure import MeasureError  # noqa: E402

INTERVALS = [-1.000, -0.818, -0.636, -0.455, -0.273, -0.091, 0.091, 0.273, 0.455, 0.636, 0.818, 1.000]
CODES = [-55, -45, -35, -25, -15, -5, 4, 14, 24, 34, 45, 56]


def write(path, rows):
    path.write_text("".join(f"{t:+.3f} {c:+d} {v}\n" for t, c, v in rows))
    return path


def test_codes_read_back_with_sign(tmp_path):
    path = write(tmp_path / "codes.txt", [(t, c, 1) for t, c in zip(INTERVALS, CODES)])
    intervals, codes = read_codes(path)
    assert intervals == INTERVALS
    assert codes == CODES


def test_table_keeps_columns_in_order():
    text = table_text(INTERVALS, CODES)
    head, _, body = text.splitlines()
    assert head.split("|")[2].strip() == "-1.000"
    assert body.split("|")[2].strip() == "-55"
    assert body.split("|")[-2].strip() == "+56"


def test_invalid_frame_fails(tmp_path):
    rows = [(t, c, 1) for t, c in zip(INTERVALS, CODES)]
    rows[3] = (rows[3][0], rows[3][1], 0)
    with pytest.raises(MeasureError):
        read_codes(write(tmp_path / "codes.txt", rows))


@pytest.mark.parametrize("text", ["", "+0.091 four 1\n", "+0.091 4\n"])
def test_garbled_or_short_table_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_codes(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_codes(tmp_path / "absent.txt")
