# ------------------------------------------------------------------------------
# sparameters.py - two-port S-parameters from the ngspice sp analysis
# ------------------------------------------------------------------------------

import numpy as np
import skrf

from crux_measure import MeasurementError


def two_port(frequency, s11, s21, s12, s22, input_port=1, z0=50.0):
    """Network with the amplifier input as port 1. S_i_j is the wave out of port i for a wave into port j."""
    frequency = np.asarray(frequency, dtype=float)
    waves = [np.asarray(values, dtype=complex) for values in (s11, s21, s12, s22)]
    if frequency.ndim != 1 or frequency.size == 0:
        raise MeasurementError("S-parameters need a one-dimensional, non-empty frequency vector")
    if any(values.shape != frequency.shape for values in waves):
        raise MeasurementError("S-parameters and frequency differ in length")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(values)) for values in waves)):
        raise MeasurementError("S-parameters hold a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")

    if input_port == 2:
        s11, s21, s12, s22 = waves[3], waves[2], waves[1], waves[0]
    elif input_port == 1:
        s11, s21, s12, s22 = waves
    else:
        raise MeasurementError(f"input_port must be 1 or 2, not {input_port}")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s, z0=z0, f_unit="Hz")


def db_at(network, hertz, out_port, in_port):
    """|S| in dB at one frequency, interpolated linearly in dB."""
    frequency, level = network.f, _db(network, out_port, in_port)
    _inside(frequency, hertz, hertz)
    return float(np.interp(hertz, frequency, level))


def worst_db(network, f_low, f_high, out_port, in_port):
    """Largest |S| in dB from f_low to f_high, band edges included."""
    frequency, level = network.f, _db(network, out_port, in_port)
    _inside(frequency, f_low, f_high)
    band = level[(frequency >= f_low) & (frequency <= f_high)]
    edges = np.interp([f_low, f_high], frequency, level)
    return float(max(band.max(initial=-np.inf), edges.max()))


def mu_min(network, f_low=None, f_high=None):
    """Least Edwards-Sinsky stability factor of port 1 over the frequencies in the band."""
    frequency = network.f
    f_low = frequency[0] if f_low is None else f_low
    f_high = frequency[-1] if f_high is None else f_high
    _inside(frequency, f_low, f_high)
    s = network.s[(frequency >= f_low) & (frequency <= f_high)]
    if len(s) == 0:
        raise MeasurementError(f"no frequency point from {f_low:g} to {f_high:g} Hz")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    return float(mu.min())


def _db(network, out_port, in_port):
    if network.nports != 2 or out_port not in (1, 2) or in_port not in (1, 2):
        raise MeasurementError(f"no S{out_port}{in_port} in a {network.nports}-port network")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(network.s[:, out_port - 1, in_port - 1]))


def _inside(frequency, f_low, f_high):
    if not frequency[0] <= f_low <= f_high <= frequency[-1]:
        raise MeasurementError(
            f"{f_low:g} to {f_high:g} Hz is not inside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
