# ------------------------------------------------------------------------------
# test_flow_report.py - figures read from the OpenROAD flow's reports
# ------------------------------------------------------------------------------

import json
import pathlib

import pytest

from crux_measure import MeasurementError
from crux_measure.flow_report import corner_slacks, design_size, route_violations, total_power_w

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def test_route_violations_counts_the_report():
    assert route_violations(case("flow_drc_three.rpt"), case("flow_route_three.log")) == 3


def test_route_violations_clean():
    assert route_violations(case("flow_drc_empty.rpt"), case("flow_route_clean.log")) == 0


def test_route_violations_follow_the_last_pass_in_both_orders():
    # The clean log falls from 3 to 0 and the other ends on 3 after 11, so
    # taking the worst or the first pass would mismatch one of them.
    with pytest.raises(MeasurementError, match="last pass"):
        route_violations(case("flow_drc_three.rpt"), case("flow_route_clean.log"))
    with pytest.raises(MeasurementError, match="last pass"):
        route_violations(case("flow_drc_empty.rpt"), case("flow_route_three.log"))


def test_route_violations_unfinished_router_fails():
    with pytest.raises(MeasurementError, match="did not complete"):
        route_violations(case("flow_drc_three.rpt"), case("flow_route_unfinished.log"))


def test_route_violations_missing_log_line_fails():
    with pytest.raises(MeasurementError, match="did not finish"):
        route_violations(case("flow_drc_empty.rpt"), "")


def test_route_violations_garbled_report_fails():
    with pytest.raises(MeasurementError, match="line 4"):
        route_violations(case("flow_drc_garbled.rpt"), case("flow_route_three.log"))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["flow_power_slow_first.rpt", "flow_power_fast_first.rpt"])
def test_power_takes_its_own_corner(name):
    text = case(name)
    assert total_power_w(text, "slow") == pytest.approx(2.56e-4, rel=1e-9)
    assert total_power_w(text, "fast") == pytest.approx(5.12e-4, rel=1e-9)


def test_power_total_must_be_the_sum():
    with pytest.raises(MeasurementError, match="sum"):
        total_power_w(case("flow_power_unsummed.rpt"), "slow")


def test_power_missing_section_fails():
    with pytest.raises(MeasurementError, match="report_power"):
        total_power_w(case("flow_power_missing.rpt"), "slow")


def test_power_missing_corner_fails():
    with pytest.raises(MeasurementError, match="corner typical"):
        total_power_w(case("flow_power_slow_first.rpt"), "typical")


# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------

def test_slacks_known_values():
    assert corner_slacks(case("flow_sta_slow.rpt"), "slow") == (pytest.approx(0.3573), pytest.approx(0.3879))


def test_slacks_keep_their_sign():
    setup, hold = corner_slacks(case("flow_sta_negative.rpt"), "fast")
    assert setup == pytest.approx(-0.125)
    assert hold == pytest.approx(0.0625)


def test_slacks_of_another_corner_fail():
    with pytest.raises(MeasurementError, match="corner fast"):
        corner_slacks(case("flow_sta_slow.rpt"), "fast")


def test_slacks_with_a_constraint_gap_fail():
    with pytest.raises(MeasurementError, match="constraint gap"):
        corner_slacks(case("flow_sta_gap.rpt"), "slow")


def test_slacks_with_no_timed_path_fail():
    with pytest.raises(MeasurementError, match="no path was timed"):
        corner_slacks(case("flow_sta_untimed.rpt"), "slow")


def test_slacks_garbled_value_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        corner_slacks(case("flow_sta_garbled.rpt"), "slow")


def test_slacks_missing_lines_fail():
    text = case("flow_sta_slow.rpt").replace("hold_slack_ns", "hold slack")
    with pytest.raises(MeasurementError, match="0 hold slack lines"):
        corner_slacks(text, "slow")


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

def test_design_size_known_values():
    metrics = json.loads(case("flow_metrics.json"))
    assert design_size(metrics) == (pytest.approx(6439.31), 158)


def test_design_size_missing_key_fails():
    metrics = json.loads(case("flow_metrics.json"))
    del metrics["finish__design__core__area"]
    with pytest.raises(MeasurementError, match="core__area"):
        design_size(metrics)


def test_design_size_garbled_value_fails():
    metrics = json.loads(case("flow_metrics.json"))
    metrics["finish__design__instance__count__stdcell"] = "N/A"
    with pytest.raises(MeasurementError, match="count__stdcell"):
        design_size(metrics)
