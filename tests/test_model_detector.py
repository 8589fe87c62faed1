# ------------------------------------------------------------------------------
# test_model_detector.py - held level against drain amplitude
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from crux_model import ModelError
from crux_model.detector import DetectorTable, table_amplitudes

PEDESTAL = 0.098
AMPLITUDES = np.array([0.14, 0.155, 0.17, 0.19, 0.21])


def power_law(amplitude, power=1.9, scale=5.0):
    return PEDESTAL + scale * np.asarray(amplitude) ** power


def test_table_follows_a_known_power_law_between_its_points():
    table = DetectorTable(AMPLITUDES, power_law(AMPLITUDES), PEDESTAL)
    between = np.linspace(AMPLITUDES[0], AMPLITUDES[-1], 57)
    assert table(between) == pytest.approx(power_law(between), rel=1e-9)
    assert table.exponent(0.18) == pytest.approx(1.9, rel=1e-6)


def test_level_differences_keep_the_power_not_a_straight_line():
    # A slope taken at the peak gives differences about 1.9 times too small
    # far from it; the table gives them exactly
    table = DetectorTable(AMPLITUDES, power_law(AMPLITUDES), PEDESTAL)
    assert table(0.2) - table(0.15) == pytest.approx(power_law(0.2) - power_law(0.15), rel=1e-9)


def test_amplitudes_outside_the_table_are_refused():
    table = DetectorTable(AMPLITUDES, power_law(AMPLITUDES), PEDESTAL)
    for amplitude in (0.13, 0.22, float("nan")):
        with pytest.raises(ModelError):
            table(amplitude)


@pytest.mark.parametrize("amplitude, level, pedestal", [
    (AMPLITUDES[:4], power_law(AMPLITUDES[:4]), PEDESTAL),
    (AMPLITUDES[::-1], power_law(AMPLITUDES[::-1]), PEDESTAL),
    (AMPLITUDES, power_law(AMPLITUDES)[::-1], PEDESTAL),
    (AMPLITUDES, np.append(power_law(AMPLITUDES[:4]), np.nan), PEDESTAL),
    (AMPLITUDES, power_law(AMPLITUDES), 0.5),
    (AMPLITUDES, power_law(AMPLITUDES)[:4], PEDESTAL),
])
def test_a_missing_or_garbled_table_is_refused(amplitude, level, pedestal):
    with pytest.raises(ModelError):
        DetectorTable(amplitude, level, pedestal)


def test_table_amplitudes_span_every_code_in_either_order():
    drain = np.array([0.15, 0.2, 0.17])
    for order in (drain, drain[::-1]):
        amplitudes = table_amplitudes(order)
        assert len(amplitudes) == 5
        assert amplitudes[0] == pytest.approx(0.135)
        assert amplitudes[-1] == pytest.approx(0.22)
        assert np.all(np.diff(amplitudes) > 0)
    with pytest.raises(ModelError):
        table_amplitudes([0.1, -0.2])
