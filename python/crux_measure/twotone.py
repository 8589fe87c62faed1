# ------------------------------------------------------------------------------
# twotone.py - third-order intercept from a two-tone transient
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import CubicSpline

from crux_measure import MeasurementError

OVERSAMPLING = 16   # samples per period of the highest product


def iip3_dbm(time, v_out, f1, f2, p_in_dbm):
    """Input intercept in dBm for tones f1 and f2 of p_in_dbm available power each."""
    time = np.asarray(time, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if time.ndim != 1 or time.shape != v_out.shape or time.size < 4:
        raise MeasurementError("time and output must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v_out))):
        raise MeasurementError("the two-tone record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the two-tone record goes back in time")
    low, high = sorted((f1, f2))
    if low <= 0 or low == high or 2 * low - high <= 0:
        raise MeasurementError(f"tones at {f1:g} and {f2:g} Hz give no third-order product above 0 Hz")

    # Whole common periods at the end of the record
    spacing = math.gcd(round(f1), round(f2))
    period = 1 / spacing
    periods = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    if periods < 1:
        raise MeasurementError(
            f"the record spans {(time[-1] - time[0]) * 1e9:.3f} ns, less than one common period of {period * 1e9:.3f} ns")
    span = periods * period
    start = time[-1] - span

    # Uniform resampling
    time, first = np.unique(time, return_index=True)   # ngspice repeats breakpoints
    samples = max(np.count_nonzero(time >= start), math.ceil(OVERSAMPLING * (2 * high - low) * span))
    grid = start + span * np.arange(samples) / samples
    spectrum = np.abs(np.fft.rfft(CubicSpline(time, v_out[first])(grid)))

    def level_db(hertz):
        return 20 * np.log10(spectrum[round(hertz * span)])

    with np.errstate(divide="ignore"):
        lower = level_db(low) - level_db(2 * low - high)
        upper = level_db(high) - level_db(2 * high - low)
    rejection = min(lower, upper)
    if not math.isfinite(rejection):
        raise MeasurementError("a tone or a third-order product has no energy in the record")
    return float(p_in_dbm + rejection / 2)
