# ------------------------------------------------------------------------------
# test_calibration.py - figures of the whole-circuit calibration run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from crux_measure import MeasurementError
from crux_measure.calibration import ac_figures, ac_rows, edges, transient_figures

VDD = 1.2


def square(time, rises, falls):
    """A control of 50 ps edges, high from each rise to the next fall."""
    signal = np.zeros_like(time)
    for start, stop in zip(rises, falls):
        signal += np.clip((time - start) / 50e-12, 0, 1) - np.clip((time - stop) / 50e-12, 0, 1)
    return VDD * signal


def record(code=5, done_at=1.0e-6, stop=1.2e-6, opening=9.5e-9):
    """A search of one code: reset at 0, present held at 'opening', strobe at 10 ns."""
    time = np.arange(0, stop, 25e-12)
    wave = {"time": time, "power": np.full_like(time, 7.5e-3), "done_out": square(time, [done_at], [2 * stop])}
    for bit in range(3):
        wave[f"code_bit{bit}"] = np.full_like(time, VDD * (code >> bit & 1))
        wave[f"bank{bit}"] = np.zeros_like(time)
    wave["sample_present"] = square(time, [50e-9], [50e-9 + opening])
    wave["sample_best"] = square(time, [61e-9], [70.5e-9])
    wave["compare_clock"] = square(time, [60e-9], [60.5e-9 + 4.5e-9])
    wave["detector_reset"] = square(time, [50e-9, 61e-9], [51e-9, 62e-9])
    wave["level"] = np.full_like(time, 0.30)
    wave["present"] = np.full_like(time, 0.35)
    wave["best"] = np.full_like(time, 0.38)
    wave["gate"] = 0.55 * (1 - np.exp(-time / 20e-9)) + 0.05 * np.sin(2 * np.pi * 3.55e9 * time)
    return wave


def test_edges_are_interpolated_with_their_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert edges(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.5) == [(0.5, 1), (2.5, -1)]


def test_transient_figures():
    figures = transient_figures(record(), VDD)
    assert figures["cal_code"] == 5
    assert figures["power_mw"] == pytest.approx(7.5)
    assert figures["level_mv"] == pytest.approx(80.0)
    span = 20 / 3.55e9
    settled = 1 - 20e-9 / span * (np.exp(-(50e-9 - span) / 20e-9) - np.exp(-2.5))
    assert figures["gate_settled_pct"] == pytest.approx(100 * settled, rel=2e-3)
    assert figures["least_switch_gap_ns"] == pytest.approx(0.5, abs=0.03)


def test_a_hold_switch_opening_on_a_strobe_edge_gives_no_gap():
    assert transient_figures(record(opening=10e-9), VDD)["least_switch_gap_ns"] == pytest.approx(0.0, abs=0.03)


def test_a_search_that_never_finishes_fails():
    with pytest.raises(MeasurementError, match="done never rose"):
        transient_figures(record(done_at=2e-6), VDD)
    with pytest.raises(MeasurementError, match="too short"):
        transient_figures(record(done_at=1.18e-6), VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_ac_best_code_in_both_orders(order):
    gain = np.array([3.0, 4.0, 5.5, 6.0, 5.0, 4.0, 3.0, 2.0])[::order]
    drain = gain / 10
    figures = ac_figures(gain, drain, level_mv=100.0)
    assert figures["ac_best_code"] == (3 if order == 1 else 4)
    assert figures["deciding_difference_mv"] > 0


def test_deciding_difference_of_a_known_parabola():
    codes = np.arange(8)
    drain = 1 - 0.02 * (codes - 3.2) ** 2
    figures = ac_figures(drain, drain, level_mv=100.0)
    assert figures["tank_peak_code"] == pytest.approx(3.2)
    # each side loses 0.02 * (1.5**2 - 0.5**2) = 0.04 of the peak
    assert figures["deciding_difference_mv"] == pytest.approx(4.0)


def test_ac_without_a_peak_fails():
    with pytest.raises(MeasurementError, match="no peak"):
        ac_figures(np.arange(8.0), np.arange(8.0), level_mv=100.0)


@pytest.mark.parametrize("rows, message", [
    ([[str(code), "1.0", "0.1"] for code in range(7)], "not 0 to 7"),
    ([[str(code), "1.0", "0.1"] for code in range(8)] + [["3", "1.0", "0.1"]], "repeats"),
    ([[str(code), "1.0", "nan"] for code in range(8)], "not finite"),
    ([["0", "1.0x", "0.1"]], "garbled"),
])
def test_ac_rows_refuse_garbled_output(rows, message):
    with pytest.raises(MeasurementError, match=message):
        ac_rows(rows)
