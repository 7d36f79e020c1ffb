"""Reading ngspice wrdata tables"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.ngspice import read_table

CASES = Path(__file__).parent / "cases"

HEADER = " frequency       v(out)          v(out)          i(Vsource)     \n"
ROWS = (
    " 1.00000000e+09  2.50000000e-01 -1.00000000e-01  2.00000000e-03 \n"
    " 2.00000000e+09  1.25000000e-01  3.00000000e-01 -4.00000000e-03 \n"
)


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_complex_and_real_columns_are_read(tmp_path):
    scale, vectors = read_table(write(tmp_path, HEADER + ROWS), ["v(out)", "i(vsource)"])
    assert scale == pytest.approx([1e9, 2e9])
    assert vectors["v(out)"] == pytest.approx([0.25 - 0.1j, 0.125 + 0.3j])
    assert not np.iscomplexobj(vectors["i(vsource)"])
    assert vectors["i(vsource)"] == pytest.approx([2e-3, -4e-3])


def test_table_written_by_ngspice_is_read(run_deck):
    folder = run_deck("pad_6db.sp")
    frequency, vectors = read_table(folder / "pad_ac.txt", ["v(in)"])
    assert frequency.size == 11
    assert vectors["v(in)"] == pytest.approx(np.full(11, 0.5 + 0j), abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "absent.txt", ["v(out)"])


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="non-numeric"):
        read_table(CASES / "garbled_table.txt", ["v(out)"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (HEADER, "no data"),
        (ROWS, "header"),
        (HEADER + ROWS + " 3.0e9  1.0e-01  2.0e-01 \n", "columns"),
        (HEADER + ROWS + " 3.0e9  1.0e-01  2.0e-01  1.0e-3  5.0 \n", "columns"),
        (HEADER + ROWS + " 3.0e9  nan  2.0e-01  1.0e-3 \n", "NaN"),
        (HEADER + ROWS + " 3.0e9  1.0e-01  -inf  1.0e-3 \n", "NaN"),
        (HEADER + ROWS + " 1.5e9  1.0e-01  2.0e-01  1.0e-3 \n", "increasing"),
        (" frequency v(out) frequency v(in)\n 1e9 1 1e9 2\n", "wr_singlescale"),
    ],
    ids=["empty", "blank", "header only", "no header", "short row", "long row", "nan", "infinity",
         "scale backwards", "scale repeated"],
)
def test_bad_table_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_table(write(tmp_path, text), ["v(out)"])


def test_missing_name_fails(tmp_path):
    with pytest.raises(MeasureError, match="no vector 'v\\(in\\)'"):
        read_table(write(tmp_path, HEADER + ROWS), ["v(out)", "v(in)"])


def test_name_list_is_required(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, HEADER + ROWS), "v(out)")
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, HEADER + ROWS), [])
