# ------------------------------------------------------------------------------
# test_model_pinned_cell.py - the detector's copy with its bias nets pinned
# ------------------------------------------------------------------------------

import pytest

from crux_model import ModelError
from crux_model.netlist import pinned_cell, reached_first, split_cell

# A follower biased by a mirror, with a bias generator and an enable inverter
# that reach the follower only through the nets vp and en_b.
FOLLOWER = """* follower
.subckt follower in out rst en vdd vss
XC1 in g cap_cmim w=10e-6 l=10e-6 m=1
XM1 vdd g out vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2 out vb vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XM3 out rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 vb vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
XM5 vb vb vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XM6 vp vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XM7 vp vn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XR1 vn vss vss rppd w=0.5e-6 l=40e-6 m=1 b=0
XM8 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM10 out en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""

LIVE = ("in", "out", "rst")
BIAS = {"vp": 0.7, "en_b": 1e-7}


def names(lines):
    return [line.split()[0] for line in lines]


def test_the_bias_generator_and_enable_inverter_are_left():
    ports, kept, left = split_cell(FOLLOWER, "follower", LIVE, BIAS)
    assert ports == ["in", "out", "rst", "en", "vdd", "vss"]
    assert names(kept) == ["XC1", "XM1", "XM2", "XM3", "XM4", "XM5", "XM10"]
    assert names(left) == ["XM6", "XM7", "XR1", "XM8", "XM9"]


def test_the_pinned_copy_holds_each_pinned_net_and_keeps_the_reached_order():
    lines = pinned_cell(FOLLOWER, "follower", LIVE, BIAS, "follower_pinned")
    assert lines[0] == ".subckt follower_pinned in out rst en vdd vss"
    assert lines[-1] == ".ends follower_pinned"
    assert names(lines[1:8]) == ["XC1", "XM1", "XM2", "XM3", "XM4", "XM5", "XM10"]
    assert lines[8:10] == ["vpin_vp vp 0 0.7", "vpin_en_b en_b 0 1e-07"]


def test_the_whole_copy_puts_the_reached_elements_first():
    lines = reached_first(FOLLOWER, "follower", LIVE, BIAS, "follower_whole")
    assert names(lines[1:-1]) == ["XC1", "XM1", "XM2", "XM3", "XM4", "XM5", "XM10", "XM6", "XM7", "XR1", "XM8", "XM9"]


def test_a_pinned_port_an_unknown_net_or_a_supply_as_live_is_refused():
    with pytest.raises(ModelError):
        split_cell(FOLLOWER, "follower", LIVE, {"en": 1.2})
    with pytest.raises(ModelError):
        split_cell(FOLLOWER, "follower", LIVE, {"vq": 0.7})
    with pytest.raises(ModelError):
        split_cell(FOLLOWER, "follower", ("in", "vdd"), BIAS)


def test_an_element_that_is_not_a_kit_instance_is_refused():
    text = FOLLOWER.replace(".ends", "R1 vp vss 10k\n.ends")
    with pytest.raises(ModelError):
        split_cell(text, "follower", LIVE, BIAS)
