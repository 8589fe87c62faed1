# ------------------------------------------------------------------------------
# test_calibration.py - figures of the whole-circuit calibration run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from crux_measure import MeasurementError
from crux_measure.calibration import ac_figures, ac_rows, edges, transient_figures, uniform

VDD = 1.2


def square(time, rises, falls):
    """A control of 50 ps edges, high from each rise to the next fall."""
    signal = np.zeros_like(time)
    for start, stop in zip(rises, falls):
        signal += np.clip((time - start) / 50e-12, 0, 1) - np.clip((time - stop) / 50e-12, 0, 1)
    return VDD * signal


def record(code=5, done_at=1.0e-6, stop=1.2e-6, opening=9.5e-9, strobed=range(8)):
    """A search of eight codes, 12 cycles each, after which code 'code' is applied.

    Code k is applied at 50 + 120 k ns with its reset, its present level
    (300 + 10 k mV) is held at 'opening' and strobed at 10 ns. Code 0 wins
    and its best level is held at 20.5 ns.
    """
    time = np.arange(0, stop, 25e-12)
    wave = {"time": time, "power": np.full_like(time, 7.5e-3), "done_out": square(time, [done_at], [2 * stop])}
    starts = [50e-9 + 120e-9 * step for step in range(8)]
    for bit in range(3):
        wave[f"code_bit{bit}"] = np.full_like(time, VDD * (code >> bit & 1))
        high = [(start, start + 120e-9) for step, start in enumerate(starts) if step >> bit & 1]
        wave[f"bank{bit}"] = square(time, [rise for rise, _ in high], [fall for _, fall in high])
    wave["sample_present"] = square(time, starts, [start + opening for start in starts])
    strobes = [starts[step] + 10e-9 for step in strobed]
    wave["compare_clock"] = square(time, strobes, [strobe + 0.5e-9 for strobe in strobes])
    wave["sample_best"] = square(time, [61e-9], [70.5e-9])
    wave["detector_reset"] = square(time, starts + [61e-9], [start + 1e-9 for start in starts] + [62e-9])
    wave["level"] = np.full_like(time, 0.30)
    wave["present"] = 0.30 + 0.01 * np.clip(np.floor((time - 50e-9) / 120e-9), 0, 7)
    wave["best"] = np.full_like(time, 0.38)
    wave["gate"] = 0.55 * (1 - np.exp(-time / 20e-9)) + 0.05 * np.sin(2 * np.pi * 3.55e9 * time)
    return wave


def test_edges_are_interpolated_with_their_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert edges(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.5) == [(0.5, 1), (2.5, -1)]


def test_uniform_grid_makes_sample_means_time_means():
    time = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 4e-9])
    wave = uniform({"time": time, "power": np.array([0.0, 1.0, 1.0, 1.0, 4.0])}, step=0.5e-9)
    assert wave["time"] == pytest.approx(np.arange(8) * 0.5e-9)
    assert wave["power"][:3] == pytest.approx([0.0, 0.5, 1.0])
    assert wave["power"][6] == pytest.approx(1 + 3 * 1.8 / 2.8)


def test_time_that_does_not_rise_fails():
    with pytest.raises(MeasurementError, match="do not rise"):
        uniform({"time": np.array([0.0, 1e-9, 1e-9]), "power": np.zeros(3)})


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


def test_held_levels_follow_the_codes():
    figures = transient_figures(record(), VDD)
    assert figures["held_mv"] == pytest.approx(300 + 10 * np.arange(8))


def test_a_code_left_unstrobed_fails():
    with pytest.raises(MeasurementError, match="not 0 to 7"):
        transient_figures(record(strobed=range(7)), VDD)


def tank(vertex, curvature=0.02):
    return 1 - curvature * (np.arange(8) - vertex) ** 2


@pytest.mark.parametrize("order", [1, -1])
def test_ac_best_code_in_both_orders(order):
    gain = np.array([3.0, 4.0, 5.5, 6.0, 5.0, 4.0, 3.0, 2.0])[::order]
    drain = gain / 10
    figures = ac_figures(gain, drain, drain, 100 * drain)
    assert figures["ac_best_code"] == (3 if order == 1 else 4)
    assert figures["deciding_difference_mv"] > 0


def test_deciding_difference_of_a_known_parabola():
    drain = tank(3.2)
    figures = ac_figures(drain, drain, drain, held_mv=100.0 * drain)
    assert figures["tank_peak_code"] == pytest.approx(3.2)
    assert figures["handover_shift_lsb"] == pytest.approx(0.0, abs=1e-12)
    # each side loses 0.02 * (1.5**2 - 0.5**2) = 0.04 of the peak, at 100 mV per volt
    assert figures["deciding_difference_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_handover_shift_narrows_the_difference_in_either_direction(sign):
    drain_off, drain_on = tank(3.5), tank(3.5 + sign * 0.2)
    figures = ac_figures(drain_off, drain_off, drain_on, held_mv=100.0 * drain_on)
    assert figures["handover_shift_lsb"] == pytest.approx(0.2)
    # 0.02 * (1.3**2 - 0.3**2) = 0.032
    assert figures["deciding_difference_mv"] == pytest.approx(3.2)


def test_local_slope_ignores_the_pedestal_and_follows_the_power_law():
    drain = tank(3.5)
    held = 98 + 200 * drain**1.9
    figures = ac_figures(drain, drain, drain, held_mv=held)
    slope = 200 * 1.9 * np.mean(drain[2:6] ** 0.9)
    assert figures["detector_slope_mv_per_mv"] * 1e3 == pytest.approx(slope, rel=0.01)


def test_a_detector_that_falls_with_amplitude_fails():
    drain = tank(3.5)
    with pytest.raises(MeasurementError, match="falls"):
        ac_figures(drain, drain, drain, held_mv=100 - 50 * drain)


def test_ac_without_a_peak_fails():
    with pytest.raises(MeasurementError, match="no peak"):
        ac_figures(np.arange(8.0), np.arange(8.0), np.arange(8.0), np.arange(8.0))


@pytest.mark.parametrize("rows, message", [
    ([[str(code), "1.0", "0.1"] for code in range(7)], "not 0 to 7"),
    ([[str(code), "1.0", "0.1"] for code in range(8)] + [["3", "1.0", "0.1"]], "repeats"),
    ([[str(code), "1.0", "nan"] for code in range(8)], "not finite"),
    ([["0", "1.0x", "0.1"]], "garbled"),
])
def test_ac_rows_refuse_garbled_output(rows, message):
    with pytest.raises(MeasurementError, match=message):
        ac_rows(rows)
