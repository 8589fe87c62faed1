# ------------------------------------------------------------------------------
# test_ngspice_data.py - reading wrdata files, good and broken
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from crux_measure import MeasurementError
from crux_measure.ngspice_data import read_columns

CASES = pathlib.Path(__file__).parent / "cases"


def test_columns_by_name(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" frequency  s21_re  s21_im \n 1e9  0.5  -0.25 \n 2e9  0.4  -0.5 \n")
    columns = read_columns(path, required=["s21_re"])
    np.testing.assert_array_equal(columns["frequency"], [1e9, 2e9])
    np.testing.assert_array_equal(columns["s21_im"], [-0.25, -0.5])


@pytest.mark.parametrize("name, message", [
    ("truncated_row.txt", r"line 4: 2 values under 3 names"),
    ("text_in_number.txt", r"line 3: 'ERROR' is not a number"),
    ("no_header.txt", r"line 1 holds numbers"),
    ("nan_value.txt", r"line 3: 'nan' is not finite"),
])
def test_garbled_output_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_columns(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        read_columns(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_columns(tmp_path / "empty.txt")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency  inoise_spectrum \n 1e9  1.8e-9 \n")
    with pytest.raises(MeasurementError, match="no vector onoise_spectrum"):
        read_columns(path, required=["inoise_spectrum", "onoise_spectrum"])
