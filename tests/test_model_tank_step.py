# ------------------------------------------------------------------------------
# test_model_tank_step.py - resonance step of the tank per code
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from crux_model import ModelError
from crux_model.lna import tank_step

BAND = np.linspace(3.3e9, 3.8e9, 101)
INDUCTANCE = 3e-9


def tank(resonance):
    omega = 2 * np.pi * BAND
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * INDUCTANCE)
    return 1 / 300 + 1j * (omega * capacitance - 1 / (omega * INDUCTANCE))


def test_a_three_percent_step_is_found_and_codes_outside_the_sweep_are_left_out():
    resonances = 3.9e9 * 0.97 ** np.arange(8)
    step = tank_step(BAND, [tank(value) for value in resonances])
    assert step == pytest.approx(0.03, rel=2e-3)


def test_no_two_neighbours_inside_the_sweep_is_refused():
    with pytest.raises(ModelError):
        tank_step(BAND, [tank(3.5e9), tank(3.0e9), tank(3.6e9 * 1.2)])
