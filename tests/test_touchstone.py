# ------------------------------------------------------------------------------
# test_touchstone.py - Touchstone files of the calibrated amplifier
# ------------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from crux_measure import MeasurementError
from crux_measure.touchstone import calibrated, main

FREQUENCY = np.linspace(3.0e9, 4.0e9, 11)


def write_sweep(folder, code, gain):
    rows = ["frequency s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im"]
    for hertz in FREQUENCY:
        rows.append(f"{hertz:.6e} 0.1 -0.2 {gain:.6f} 0.5 0.01 0 0.3 0.1")
    (folder / f"rf_sp_{code}.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("gains, best", [([1, 2, 3, 6, 5, 4, 2, 1], 3), ([1, 2, 4, 5, 6, 3, 2, 1], 4)])
def test_the_best_code_is_written(tmp_path, gains, best):
    runs = tmp_path / "rf"
    (runs / "tt").mkdir(parents=True)
    for code, gain in enumerate(gains):
        write_sweep(runs / "tt", code, gain)
    network, code = calibrated(runs / "tt")
    assert code == best

    main(runs, tmp_path / "touchstone")
    back = skrf.Network(str(tmp_path / "touchstone/crux_tune_tt.s2p"))
    assert np.allclose(back.f, FREQUENCY)
    assert np.allclose(back.s[:, 1, 0], gains[best] + 0.5j)
    assert np.allclose(back.s[:, 0, 0], 0.1 - 0.2j)


def test_no_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no rf run"):
        main(tmp_path / "missing", tmp_path / "touchstone")


def test_a_missing_code_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    for code in range(7):
        write_sweep(tmp_path / "tt", code, 1.0)
    with pytest.raises(MeasurementError, match="rf_sp_7"):
        calibrated(tmp_path / "tt")
