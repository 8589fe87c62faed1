# ------------------------------------------------------------------------------
# test_signoff_table.py - configuration rows and signoff's statuses
# ------------------------------------------------------------------------------

import pathlib

import pytest

from crux_measure import MeasurementError
from crux_measure.signoff_table import config_rows, statuses

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "signoff_table"


def test_rows_come_from_the_included_file_first():
    rows = config_rows(ROOT, "tests/cases/signoff_table/project.toml")
    assert list(rows) == ["s21_3p55", "s11_band", "s11_band_stretch"]
    assert rows["s11_band_stretch"]["stretch"] is True


def test_a_missing_configuration_is_an_error():
    with pytest.raises(MeasurementError):
        config_rows(ROOT, "tests/cases/signoff_table/absent.toml")


def test_statuses_are_keyed_by_the_row_text():
    found = statuses(CASES / "table.md")
    assert found["S21 at 3.55 GHz"] == ("at least 12", "met on the schematic")
    assert found["Worst S11 from 3.3 to 3.8 GHz, stretch"] == ("at most -12", "missed on the schematic (stretch)")


def test_a_row_with_missing_cells_is_an_error():
    with pytest.raises(MeasurementError):
        statuses(CASES / "garbled.md")


def test_a_table_with_no_row_is_an_error(tmp_path):
    empty = tmp_path / "table.md"
    empty.write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(MeasurementError):
        statuses(empty)
