# ------------------------------------------------------------------------------
# test_model_netlist.py - coils and loads read from SPICE text
# ------------------------------------------------------------------------------

import math

import pytest

from crux_model import ModelError
from crux_model.netlist import coil_instances, coil_model, instance_of, rf_loads, spice_number

COIL = """* coil
.subckt coil a b params: l=1n q=12
lcoil  a    loss  {l}
rcoil  loss b     {2*3.141592653589793*3.55e9*l/q}
.ends coil
"""

TOP = """* top
.subckt crux_tune rfin rfout vdd vss
xpadin     rfin vss  cparasitic C=30f
xesd       vdd rfin vss diodevdd_4kv
xrf        rfin src drain rfout vdd vss rf_core
xls        src vss coil l=1.0n q=15
xld        vdd drain
+          coil l=3.04n q=12
xwire      drain vss cparasitic C=10f
xdetector  drain level vdd vss peak_detector
.ends crux_tune
"""


@pytest.mark.parametrize("text, value", [("4.4n", 4.4e-9), ("30f", 30e-15), ("1meg", 1e6), ("1m", 1e-3),
                                         ("15", 15.0), ("2.5e-3", 2.5e-3), ("100u", 1e-4)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n4", "1..2", "{l}"])
def test_garbled_spice_numbers_are_refused(text):
    with pytest.raises(ModelError):
        spice_number(text)


def test_coil_series_resistance_gives_its_q_at_3p55_ghz():
    series = coil_model(COIL)
    inductance, resistance = series(4.4e-9, 25)
    assert inductance == pytest.approx(4.4e-9)
    assert resistance == pytest.approx(2 * math.pi * 3.55e9 * 4.4e-9 / 25)
    assert series()[1] == pytest.approx(2 * math.pi * 3.55e9 * 1e-9 / 12)


@pytest.mark.parametrize("body", ["lcoil a loss {l}\nrcoil loss b {l/q}\nrextra a b 1k",
                                  "lcoil a b {l}\nrcoil a b {l/q}",
                                  "lcoil a loss {l}\nrcoil loss b {exp(l)}"])
def test_a_coil_of_another_form_is_refused(body):
    with pytest.raises(ModelError):
        coil_model(f".subckt coil a b params: l=1n q=12\n{body}\n.ends coil\n")(1e-9, 12)


def test_coil_instances_with_continuation_lines():
    found = coil_instances(TOP, "crux_tune")
    assert found["xls"] == {"nodes": ["src", "vss"], "l": pytest.approx(1e-9), "q": 15.0}
    assert found["xld"]["nodes"] == ["vdd", "drain"]
    assert found["xld"]["l"] == pytest.approx(3.04e-9)


def test_rf_loads_leave_out_the_core_coils_and_detector():
    loads = rf_loads(TOP)
    assert [line.split()[0] for line in loads] == ["xpadin", "xesd", "xwire"]


def test_instance_of_needs_exactly_one():
    assert instance_of(TOP, "peak_detector").startswith("xdetector")
    with pytest.raises(ModelError):
        instance_of(TOP, "strongarm")
    with pytest.raises(ModelError):
        instance_of(TOP.replace("peak_detector", "peak_detector\nxdet2 drain l2 vdd vss peak_detector"), "peak_detector")
