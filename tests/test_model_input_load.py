# ------------------------------------------------------------------------------
# test_model_input_load.py - comparator input load for the detector table
# ------------------------------------------------------------------------------

import pytest

from crux_model import ModelError
from crux_model.netlist import input_load, placed_load

LATCH = """* latch
.subckt latch inp inn clk out vdd vss
XM1 tail clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 m=1
XM2 p inp tail vdd sg13_lv_pmos w=320u l=0.25u ng=32 m=1
XM3 q inn
+ tail vdd sg13_lv_pmos w=320u l=0.25u ng=32 m=1
XC1 inp vss cparasitic C=2f
XM10 p clk_b vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XM11 q clk_b vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1
.ends
"""

PLACED = "xcompare   present best compare_clock decision vdd vss latch"
IDLE = {"p": 1e-7, "q": 2e-7, "tail": 3e-7}


def test_input_devices_and_the_inner_nets_they_reach():
    lines, inner = input_load(LATCH, "latch", ("inp", "inn"))
    assert [line.split()[0] for line in lines] == ["XM2", "XM3", "XC1"]
    assert inner == ["p", "tail", "q"]


def test_placed_load_sits_on_the_hold_nets_with_inner_nets_pinned():
    lines = placed_load(LATCH, "latch", ("inp", "inn"), PLACED, IDLE)
    assert "vxcompare_idle_tail xcompare_idle_tail 0 3e-07" in lines
    assert "xcompare_xm2 xcompare_idle_p present xcompare_idle_tail vdd sg13_lv_pmos w=320u l=0.25u ng=32 m=1" in lines
    assert "xcompare_xm3 xcompare_idle_q best xcompare_idle_tail vdd sg13_lv_pmos w=320u l=0.25u ng=32 m=1" in lines
    assert "xcompare_xc1 present vss cparasitic C=2f" in lines
    assert not any(" xcompare_idle_" in line and "clk" in line for line in lines)


def test_a_missing_idle_voltage_is_refused():
    with pytest.raises(ModelError):
        placed_load(LATCH, "latch", ("inp", "inn"), PLACED, {"p": 0.0, "q": 0.0})


@pytest.mark.parametrize("extra", [
    "XS1 inp phi store vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
    "XC9 inp store cap_cmim w=10e-6 l=10e-6 m=1",
    "R1 inp vss 1k",
    "XM9 inp inn tail vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
])
def test_an_input_that_is_not_a_plain_gate_or_capacitor_load_is_refused(extra):
    text = LATCH.replace(".ends", extra + "\n.ends")
    with pytest.raises(ModelError):
        input_load(text, "latch", ("inp", "inn"))


def test_a_placement_of_another_cell_or_missing_ports_is_refused():
    with pytest.raises(ModelError):
        placed_load(LATCH, "latch", ("inp", "inn"), "xcompare present best clk out vdd vss strongarm", IDLE)
    with pytest.raises(ModelError):
        input_load(LATCH, "latch", ("inp", "vin"))
