# ------------------------------------------------------------------------------
# test_sparameters.py - S-parameters, stability and noise figure
# ------------------------------------------------------------------------------

import pathlib
import subprocess

import numpy as np
import pytest

from crux_measure import MeasurementError
from crux_measure.ngspice_data import read_columns
from crux_measure.noise import noise_figure_db
from crux_measure.sparameters import db_at, mu_min, two_port, worst_db

CASES = pathlib.Path(__file__).parent / "cases"
WAVES = ("s11", "s21", "s12", "s22")


def simulate(deck, folder):
    """Runs a deck of tests/cases in folder, where its wrdata files land."""
    run = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, f"ngspice failed on {deck}:\n{run.stdout}\n{run.stderr}"


def network(path, input_port=1):
    columns = read_columns(path, required=[f"{wave}_{part}" for wave in WAVES for part in ("re", "im")])
    waves = [columns[f"{wave}_re"] + 1j * columns[f"{wave}_im"] for wave in WAVES]
    return two_port(columns["frequency"], *waves, input_port=input_port)


def synthetic(frequency, s11=0.0, s21=0.0, s12=0.0, s22=0.0):
    size = len(frequency)
    return two_port(frequency, *(np.broadcast_to(np.asarray(value, complex), size) for value in (s11, s21, s12, s22)))


# ------------------------------------------------------------------------------
# Matched 6 dB attenuator
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def attenuator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator")
    simulate("pi_attenuator.cir", folder)
    return folder


def test_attenuator_gain_and_match(attenuator):
    pad = network(attenuator / "attenuator_sp.txt")
    assert db_at(pad, 3.55e9, 2, 1) == pytest.approx(-6.0, abs=0.05)
    assert db_at(pad, 3.55e9, 1, 2) == pytest.approx(-6.0, abs=0.05)
    assert worst_db(pad, 1e9, 5e9, 1, 1) < -40
    assert worst_db(pad, 1e9, 5e9, 2, 2) < -40


def test_attenuator_noise_figure_is_its_loss(attenuator):
    noise = read_columns(attenuator / "attenuator_noise.txt", required=["inoise_spectrum"])
    figure = noise_figure_db(noise["inoise_spectrum"])
    assert figure == pytest.approx(np.full(5, 6.0), abs=0.05)


def test_noise_figure_rejects_a_noiseless_source():
    with pytest.raises(MeasurementError, match="below the source"):
        noise_figure_db(0.5e-9)


# ------------------------------------------------------------------------------
# Unequal two-port driven from either side
# ------------------------------------------------------------------------------

def test_input_on_port_2_gives_the_same_network(tmp_path):
    simulate("pad_forward.cir", tmp_path)
    simulate("pad_reverse.cir", tmp_path)
    forward = network(tmp_path / "pad_forward.txt")
    reverse = network(tmp_path / "pad_reverse.txt", input_port=2)

    assert not np.allclose(forward.s[:, 1, 0], forward.s[:, 0, 1], atol=1e-3)
    assert not np.allclose(forward.s[:, 0, 0], forward.s[:, 1, 1], atol=1e-3)
    for out_port, in_port in ((1, 1), (2, 1), (1, 2), (2, 2)):
        np.testing.assert_allclose(reverse.s[:, out_port - 1, in_port - 1],
                                   forward.s[:, out_port - 1, in_port - 1], atol=1e-6)
        assert db_at(reverse, 3.55e9, out_port, in_port) == pytest.approx(
            np.interp(3.55e9, forward.f, 20 * np.log10(np.abs(forward.s[:, out_port - 1, in_port - 1]))))


def test_input_port_must_be_1_or_2():
    with pytest.raises(MeasurementError, match="input_port"):
        two_port([1e9], [0], [0], [0], [0], input_port=3)


# ------------------------------------------------------------------------------
# Band and point figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_db_takes_the_largest_in_band(levels):
    pad = synthetic([3.3e9, 3.8e9], s11=levels)
    assert worst_db(pad, 3.3e9, 3.8e9, 1, 1) == pytest.approx(20 * np.log10(0.3))


def test_worst_db_includes_the_band_edges():
    pad = synthetic([3.0e9, 4.0e9], s11=[0.1, 0.3])
    assert worst_db(pad, 3.3e9, 3.8e9, 1, 1) == pytest.approx(np.interp(3.8e9, [3.0e9, 4.0e9], 20 * np.log10([0.1, 0.3])))


def test_db_at_interpolates_and_refuses_to_extrapolate():
    pad = synthetic([3e9, 4e9], s21=[1.0, 10.0])
    assert db_at(pad, 3.5e9, 2, 1) == pytest.approx(10.0)
    with pytest.raises(MeasurementError, match="not inside the sweep"):
        db_at(pad, 5e9, 2, 1)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_mu_of_the_attenuator_is_above_1(attenuator):
    assert mu_min(network(attenuator / "attenuator_sp.txt")) > 1


def test_mu_with_reflection_gain_is_below_1():
    assert mu_min(synthetic([1e9, 2e9], s11=1.2, s21=0.5, s12=0.1, s22=0.2)) < 1


@pytest.mark.parametrize("transfer", [(0.5, 0.8), (0.8, 0.5)])
def test_mu_min_takes_the_least(transfer):
    # Matched and symmetric, so mu = 1 / |S21 S12|.
    pad = synthetic([1e9, 2e9], s21=transfer, s12=transfer)
    assert mu_min(pad) == pytest.approx(1 / 0.8**2)
    assert mu_min(pad, f_low=1e9, f_high=1e9) == pytest.approx(1 / transfer[0] ** 2)
