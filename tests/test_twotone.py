# ------------------------------------------------------------------------------
# test_twotone.py - IIP3 of known nonlinearities
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from crux_measure import MeasurementError
from crux_measure.twotone import iip3_dbm

F1, F2 = 3.525e9, 3.575e9
COMMON_PERIOD = 40e-9
OHM = 50.0


def dbm(amplitude):
    """Available power of a tone whose amplitude appears across a matched input."""
    return 10 * np.log10(amplitude**2 / (2 * OHM) / 1e-3)


def record(duration, seed=1):
    """Time points with uneven steps, as a transient run gives them."""
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, int(duration / 4e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= duration]


def tones(time, amplitude):
    return amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.7))


def test_cubic_gives_the_analytic_intercept():
    gain, intercept = 10.0, 0.1
    cubic = -4 * gain / (3 * intercept**2)
    amplitude = intercept / 20

    # A start-up drift of the output must stay out of the window.
    time = record(2.6 * COMMON_PERIOD)
    x = tones(time, amplitude)
    y = gain * x + cubic * x**3 + 0.5 * np.exp(-time / 3e-9)
    assert iip3_dbm(time, y, F1, F2, dbm(amplitude)) == pytest.approx(dbm(intercept), abs=0.2)


@pytest.mark.parametrize("lower, upper", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_the_worse_third_order_side_counts(lower, upper):
    time = record(1.5 * COMMON_PERIOD)
    y = (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time)
         + lower * np.cos(2 * np.pi * (2 * F1 - F2) * time) + upper * np.cos(2 * np.pi * (2 * F2 - F1) * time))
    expected = -30 + 20 * np.log10(1 / 4e-3) / 2
    assert iip3_dbm(time, y, F1, F2, -30) == pytest.approx(expected, abs=0.05)


def test_a_record_shorter_than_one_common_period_fails():
    time = record(0.9 * COMMON_PERIOD)
    with pytest.raises(MeasurementError, match="less than one common period"):
        iip3_dbm(time, tones(time, 0.01), F1, F2, -30)
