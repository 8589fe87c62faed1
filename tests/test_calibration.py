# ------------------------------------------------------------------------------
# test_calibration.py - figures of the whole-circuit calibration run
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from crux_measure import MeasurementError, ngspice_data
from crux_measure.calibration import (TRANSIENT_NAMES, ac_figures, ac_rows, edges, held_levels, transient_figures,
                                      uniform)

CASES = pathlib.Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("calibration_wave", CASES / "calibration_wave.py")
calibration_wave = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(calibration_wave)

VDD = calibration_wave.VDD


def figures(**change):
    return transient_figures(uniform(calibration_wave.wave(**change)), VDD)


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


def test_committed_wave_is_the_generated_one():
    assert (CASES / "calibration_wave.txt").read_text() == calibration_wave.text(calibration_wave.wave())


def test_transient_figures_of_the_committed_wave():
    wave = ngspice_data.read_columns(CASES / "calibration_wave.txt", required=TRANSIENT_NAMES)
    found = transient_figures(uniform(wave), VDD)

    # Codes 0 to 2 win in turn on present, best and present, so code 2 is kept on present
    assert found["cal_code"] == 2
    assert found["held_mv"] == pytest.approx(calibration_wave.LEVELS_MV)
    assert found["level_mv"] == pytest.approx(342.0 - 100.0)
    assert found["power_mw"] == pytest.approx(7.5, abs=1e-3)

    # done at the 89th rising edge after the release, 985 ns, both read at mid-edge
    assert found["done_ns"] == pytest.approx(985.025)
    assert found["done_after_reset_ns"] == pytest.approx(883.0)
    assert found["least_switch_gap_ns"] == pytest.approx(5.0, abs=1e-6)

    # gate at the start of the search (385 ns), averaged over 20 periods of the tone
    span, start, tau = 20 / 3.55e9, 385e-9, 60e-9
    settled = 1 - tau / span * (np.exp(-(start - span) / tau) - np.exp(-start / tau))
    assert found["gate_settled_pct"] == pytest.approx(100 * settled, rel=1e-5)


def test_each_level_is_read_from_the_capacitor_that_held_it():
    wave = uniform(calibration_wave.wave())
    held, capacitors = held_levels(wave, VDD / 2)
    assert capacitors == ["present", "best", "present"] + ["best"] * 5
    assert held == pytest.approx(calibration_wave.LEVELS_MV)
    # the present node alone still shows code 2 when codes 3 to 7 are strobed
    strobes = [when for when, sense in edges(wave["time"], wave["compare_clock"], VDD / 2) if sense > 0]
    assert np.interp(strobes[5], wave["time"], wave["present"]) * 1e3 == pytest.approx(342.0)


def test_every_code_winning_ends_on_best():
    levels = tuple(300.0 + 5 * code for code in range(8))
    found = figures(levels_mv=levels)
    assert found["cal_code"] == 7
    assert found["held_mv"] == pytest.approx(levels)
    assert found["level_mv"] == pytest.approx(335.0 - 100.0)


@pytest.mark.parametrize("release", [102e-9, 105.5e-9, 114.9e-9])
def test_done_is_timed_from_the_reset_release(release):
    done = calibration_wave.rising_edge(89, release) + calibration_wave.EDGE / 2
    found = figures(release=release)
    assert found["done_after_reset_ns"] == pytest.approx((done - release - calibration_wave.EDGE / 2) * 1e9)


def test_a_reset_that_never_rises_fails():
    with pytest.raises(MeasurementError, match="rst_n never rose"):
        figures(reset_rises=False)


def test_a_hold_switch_opening_on_a_strobe_edge_gives_no_gap():
    assert figures(opening=calibration_wave.HOLD + 1)["least_switch_gap_ns"] == pytest.approx(0.0, abs=0.03)


def test_a_search_that_never_finishes_fails():
    wave = calibration_wave.wave()
    early = wave["time"] < 900e-9
    with pytest.raises(MeasurementError, match="done never rose"):
        transient_figures(uniform({name: values[early] for name, values in wave.items()}), VDD)
    with pytest.raises(MeasurementError, match="too short"):
        figures(idle=20e-9)


def test_a_code_left_unstrobed_fails():
    with pytest.raises(MeasurementError, match="not 0 to 7"):
        figures(strobed=range(7))


def test_a_code_measured_twice_fails():
    with pytest.raises(MeasurementError, match="2 hold switches opened ahead of the strobe of code 4"):
        figures(second_opening=4)


def test_a_code_that_no_hold_switch_sampled_fails():
    with pytest.raises(MeasurementError, match="0 hold switches opened ahead of the strobe of code 3"):
        figures(unheld=3)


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
