# ------------------------------------------------------------------------------
# test_table.py: tests of the wrdata reader
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.table import read_table

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_good_file_keeps_last_repeated_point():
    table = read_table(CASES / "wrdata_good.txt", ["time", "v(out)"])
    assert sorted(table) == ["time", "v(out)"]
    assert np.allclose(table["time"], [0, 1e-9, 2e-9, 3e-9])
    assert np.allclose(table["v(out)"], [0.90, 0.89, 0.87, 0.86])


def test_complex_vector_from_two_columns():
    table = read_table(CASES / "wrdata_ac.txt", ["frequency", "T"])
    assert np.allclose(table["T"], [4, 3 - 1j, 1 - 2j])
    assert np.allclose(table["frequency"], [1, 10, 100])


def test_missing_file():
    with pytest.raises(MeasureError):
        read_table(CASES / "no_such_file.txt", ["time"])


def test_non_numeric_field():
    with pytest.raises(MeasureError, match="line 3"):
        read_table(CASES / "wrdata_garbled.txt", ["time", "v(out)"])


def test_missing_column():
    with pytest.raises(MeasureError, match="v\\(nope\\)"):
        read_table(CASES / "wrdata_good.txt", ["time", "v(nope)"])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(out)\n0 1\n1 2\n",
    " time v(out)\n0 1\n1 2\n2\n",
    " time v(out)\n0 1\n1 2\n2 3 4\n",
    " time v(out)\n0 1\n2 2\n1 3\n",
    " time v(out)\n0 1\n1 nan\n2 3\n",
    " time v(out)\n0 1\n1 2\n1 3\n",
    "0 1\n1 2\n2 3\n3 4\n",
])
def test_bad_tables(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), ["time", "v(out)"])
