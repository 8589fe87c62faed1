# ------------------------------------------------------------------------------
# noise.py - noise figure from the ngspice noise analysis
# ------------------------------------------------------------------------------

import numpy as np
from scipy.constants import Boltzmann

from crux_measure import MeasurementError


def noise_figure_db(input_noise, source_ohm=50.0, kelvin=290.0):
    """Noise figure from inoise_spectrum, which includes the source resistor's own noise."""
    density = np.asarray(input_noise, dtype=float)
    if density.size == 0 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("the input noise must be positive and finite")

    figure = 10 * np.log10(density**2 / (4 * Boltzmann * kelvin * source_ohm))

    # A figure below 0 dB means the source resistor was noiseless or not at
    # the reference temperature, so the deck is wrong rather than the circuit.
    if np.any(figure < -0.01):
        raise MeasurementError(
            f"noise figure of {figure.min():.3f} dB is below the source's own noise (check the source resistor)")
    return float(figure) if figure.ndim == 0 else figure
