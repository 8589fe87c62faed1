# ------------------------------------------------------------------------------
# test_model_network.py - nodal circuit, two-port figures and noise
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest
from scipy.constants import Boltzmann

from crux_model import ModelError
from crux_model.lna import amplifier, drain_admittance, drain_amplitude, gain_and_noise, parallel_tank
from crux_model.network import GROUND, T0, Circuit, noise_figure_db, two_port_network
from crux_model.ngspice import read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_lossless_tank_passes_everything_at_its_resonance():
    inductance, capacitance = 0.2e-9, 10e-12
    resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    frequency = np.sort(np.append(np.linspace(0.8, 1.2, 4000), 1.0)) * resonance
    centre = int(np.argmin(np.abs(frequency - resonance)))
    through = 1e3
    circuit = Circuit(frequency)
    omega = 2 * np.pi * frequency
    circuit.admittance("in", GROUND, 1 / (1j * omega * inductance) + 1j * omega * capacitance)
    circuit.admittance("in", "out", through)
    network, _ = gain_and_noise_between(circuit, "in", "out")

    s21 = np.abs(network.s[:, 1, 0])
    assert frequency[np.argmax(s21)] == pytest.approx(resonance, rel=1e-9)
    assert s21[centre] == pytest.approx(1 / (1 + 1 / (2 * 50 * through)), abs=1e-9)
    assert s21[0] < 0.5 and s21[-1] < 0.5


def test_ideal_transconductor_gives_minus_two_gm_z0():
    gm = 0.02
    circuit = Circuit([1e9])
    circuit.block(["in", "out"], np.array([[[0, 0], [gm, 0]]], dtype=complex))
    network = two_port_network(circuit.frequency, circuit.reduce(["in", "out"])[0])
    assert network.s[0, 1, 0] == pytest.approx(-2 * gm * 50)
    assert network.s[0, 0, 1] == pytest.approx(0)
    assert network.s[0, 0, 0] == pytest.approx(1)


@pytest.mark.parametrize("ohm", [25.0, 50.0, 200.0])
def test_series_resistor_at_t0_has_a_noise_figure_of_one_plus_r_over_rs(ohm):
    circuit = Circuit([1e9])
    circuit.admittance("in", "out", 1 / ohm, T0)
    y, cy = circuit.reduce(["in", "out"])
    assert noise_figure_db(y, cy)[0] == pytest.approx(10 * np.log10(1 + ohm / 50), abs=1e-9)


def test_shunt_resistor_noise_grows_with_its_temperature():
    circuit = Circuit([1e9])
    circuit.admittance("in", "out", 1e3)
    circuit.admittance("in", GROUND, 1 / 100, 2 * T0)
    y, cy = circuit.reduce(["in", "out"])
    assert noise_figure_db(y, cy)[0] == pytest.approx(10 * np.log10(1 + 2 * 50 / 100), abs=1e-3)


def test_reduction_matches_ngspice_on_correlated_noise():
    data = read_wrdata(CASES / "model_correlation.txt")
    frequency = data["frequency"]
    omega, kelvin = 2 * np.pi * frequency, 300.15
    circuit = Circuit(frequency)
    circuit.admittance("p1", "n", 1 / 100, kelvin)
    circuit.admittance("n", GROUND, 1j * omega * 1e-12)
    circuit.admittance("n", "p2", 1 / 500, kelvin)
    transconductor = np.zeros((len(frequency), 2, 2), dtype=complex)
    transconductor[:, 1, 0] = 0.02
    circuit.block(["n", "p2"], transconductor)
    y, cy = circuit.reduce(["p1", "p2"])

    for row in (1, 2):
        for column in (1, 2):
            assert y[:, row - 1, column - 1] == pytest.approx(data[f"y_{row}_{column}"], rel=1e-6)
            assert cy[:, row - 1, column - 1] == pytest.approx(data[f"cy_{row}_{column}"], rel=1e-6, abs=1e-30)
    assert abs(np.angle(cy[0, 0, 1])) > 0.5


def test_drain_amplitude_of_a_matched_through_is_half_the_source():
    circuit = Circuit([3.55e9])
    circuit.admittance("feed", "drain", 1e6)
    circuit.admittance("drain", "rfout", 1e6)
    volts = np.sqrt(8 * 50 * 1e-6)
    assert drain_amplitude(circuit, -30.0)[0] == pytest.approx(volts / 2, rel=1e-4)


def test_drain_admittance_of_a_matched_through_is_the_two_terminations_in_parallel():
    circuit = Circuit([3.55e9])
    circuit.admittance("feed", "drain", 1e6)
    circuit.admittance("drain", "rfout", 1e6)
    circuit.admittance("drain", GROUND, 1j * 2e-3)
    assert drain_admittance(circuit)[0] == pytest.approx(2 / 50 + 2e-3j, rel=1e-4)


def test_parallel_tank_gives_back_a_known_tank():
    resistance, inductance, capacitance, frequency = 400.0, 3.0e-9, 0.6e-12, 3.55e9
    omega = 2 * np.pi * frequency
    admittance = 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))
    assert parallel_tank(admittance, frequency, inductance) == pytest.approx((resistance, inductance, capacitance), rel=1e-12)


@pytest.mark.parametrize("admittance", [-1e-3 + 0j, 1e-3 - 1j])
def test_parallel_tank_refuses_what_no_passive_tank_gives(admittance):
    with pytest.raises(ModelError):
        parallel_tank(admittance, 3.55e9, 3.0e-9)


def test_amplifier_grounds_the_supply_ends_of_its_coils():
    frequency = np.array([3.55e9])
    zero = np.zeros((1, 4, 4), dtype=complex)
    through = zero.copy()
    through[0] = np.diag([1e-9] * 4)
    coils = {"lg": {"nodes": ["feed", "rfin"], "inductance": 1e-15, "resistance": 0.0},
             "ls": {"nodes": ["src", "vss"], "inductance": 1e-9, "resistance": 1.0},
             "lout": {"nodes": ["rfin", "rfout"], "inductance": 1e-15, "resistance": 0.0}}
    circuit = amplifier(frequency, (through, zero), (zero, zero), coils, T0)
    assert "vss" not in circuit.nodes
    network, _ = gain_and_noise(circuit)
    assert abs(network.s[0, 1, 0]) == pytest.approx(1, abs=1e-3)

    coils["ld"] = {"nodes": ["vdd", "vss"], "inductance": 1e-9, "resistance": 1.0}
    with pytest.raises(ModelError):
        amplifier(frequency, (through, zero), (zero, zero), coils, T0)


def test_noise_figure_refuses_a_negative_noise():
    y = np.array([[[1e-3, 0], [0.02, 1e-3]]], dtype=complex)
    cy = -4 * Boltzmann * T0 * 1e-3 * np.eye(2)[None]
    with pytest.raises(ModelError):
        noise_figure_db(y, cy)


def test_a_block_of_the_wrong_shape_or_value_is_refused():
    circuit = Circuit([1e9, 2e9])
    with pytest.raises(ModelError):
        circuit.block(["a", "b"], np.zeros((1, 2, 2)))
    with pytest.raises(ModelError):
        circuit.block(["a"], np.full((2, 1, 1), np.nan))
    with pytest.raises(ModelError):
        circuit.reduce(["a"])


def gain_and_noise_between(circuit, first, second):
    y, cy = circuit.reduce([first, second])
    return two_port_network(circuit.frequency, y), noise_figure_db(y, cy)

