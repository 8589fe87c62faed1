# ------------------------------------------------------------------------------
# test_model_ngspice.py - reading the model decks' output
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from crux_model import ModelError
from crux_model.ngspice import failures, measures, read_wrdata, rows

CASES = pathlib.Path(__file__).parent / "cases"


def test_complex_columns_are_joined_and_names_lowered():
    data = read_wrdata(CASES / "model_correlation.txt", required=("frequency", "y_2_1", "cy_1_2"))
    assert data["frequency"] == pytest.approx([1e9, 1.5e9, 2e9])
    assert data["y_2_1"][0] == pytest.approx(1.17725018e-02 - 6.16406752e-03j)
    assert data["cy_1_2"][1] == pytest.approx(-1.70867874e-23 + 1.34199314e-22j)
    assert data["cy_1_2"] == pytest.approx(np.conj(data["cy_2_1"]))


def test_real_columns_stay_real(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n 3.55e9 1.0e-9\n")
    data = read_wrdata(path)
    assert data["inoise_spectrum"].dtype == float
    assert data["inoise_spectrum"][0] == 1.0e-9


@pytest.mark.parametrize("name", ["model_complex_truncated.txt", "model_complex_text.txt", "model_complex_repeat.txt",
                                  "no_header.txt", "nan_value.txt", "absent.txt"])
def test_garbled_or_missing_files_are_refused(name):
    with pytest.raises(ModelError):
        read_wrdata(CASES / name)


def test_a_missing_vector_is_refused():
    with pytest.raises(ModelError):
        read_wrdata(CASES / "model_correlation.txt", required=("y_3_3",))


def test_echoed_rows():
    log = "Note: x\ncomparator_row 1 4.39453E-05\nother 1 2\n"
    assert rows(log, "comparator_row", 2) == [[1.0, 4.39453e-05]]
    with pytest.raises(ModelError):
        rows("comparator_row 1\n", "comparator_row", 2)
    with pytest.raises(ModelError):
        rows("comparator_row 1 nan\n", "comparator_row", 2)
    with pytest.raises(ModelError):
        rows("nothing here\n", "comparator_row", 2)


def test_measures():
    log = "pedestal            =  9.822037e-02\npresent1            =  2.262421e-01\n"
    assert measures(log, ["pedestal", "present1"]) == {"pedestal": 0.09822037, "present1": 0.2262421}
    with pytest.raises(ModelError):
        measures(log, ["pedestal", "best5"])
    with pytest.raises(ModelError):
        measures("pedestal = 9.8e-02x\n", ["pedestal"])
    with pytest.raises(ModelError):
        measures(log + log, ["pedestal"])


@pytest.mark.parametrize("line", ["Error: unknown parameter on .tran", "doAnalyses: TRAN:  Timestep too small",
                                  " meas tran present1 find v(present) at=99n failed!", "tran simulation(s) aborted",
                                  "Unknown model type psp103va - ignored"])
def test_failures_in_a_log_are_found(line):
    assert failures(f"Circuit: x\n{line}\nNote: done\n")


def test_a_clean_log_has_no_failure():
    log = ("Circuit: * model_detector\nOSDI(debug) n.x1: WARNING: V(i2,c) voltage is greater than specified by vmax\n"
           "pedestal            =  9.822037e-02\nNote: Simulation executed from .control section\n")
    assert failures(log) is None
