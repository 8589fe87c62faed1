# ------------------------------------------------------------------------------
# detector.py - held level against drain amplitude
# ------------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import PchipInterpolator

from crux_model import ModelError


class DetectorTable:
    """Held level of the detector and present capacitor against the tone amplitude at the drain.

    The level above the pedestal grows roughly as a power of the amplitude,
    so the table is interpolated as a monotone cubic in log-log, which is
    exact for a pure power law. Amplitudes outside the table are refused.
    """

    def __init__(self, amplitude, level, pedestal):
        amplitude = np.asarray(amplitude, dtype=float)
        level = np.asarray(level, dtype=float)
        if amplitude.ndim != 1 or amplitude.shape != level.shape or amplitude.size < 5:
            raise ModelError(f"the detector table needs five or more amplitudes with one level each, not {amplitude.size}")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(level)) and np.isfinite(pedestal)):
            raise ModelError("the detector table holds a value that is not finite")
        if amplitude[0] <= 0 or np.any(np.diff(amplitude) <= 0):
            raise ModelError("the table's amplitudes must be positive and rising")
        rise = level - pedestal
        if np.any(rise <= 0) or np.any(np.diff(rise) <= 0):
            raise ModelError(f"the held level must rise above the pedestal with the amplitude: {np.round(level * 1e3, 3)} mV "
                             f"over a pedestal of {pedestal * 1e3:.3f} mV")
        self.amplitude = amplitude
        self.level = level
        self.pedestal = float(pedestal)
        self._curve = PchipInterpolator(np.log(amplitude), np.log(rise))

    def __call__(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        low, high = self.amplitude[0], self.amplitude[-1]
        if np.any(~np.isfinite(amplitude)) or np.any(amplitude < low * (1 - 1e-9)) or np.any(amplitude > high * (1 + 1e-9)):
            raise ModelError(f"amplitudes {np.round(np.atleast_1d(amplitude), 4)} V leave the table, {low:.4f} to {high:.4f} V")
        clipped = np.clip(amplitude, low, high)
        return self.pedestal + np.exp(self._curve(np.log(clipped)))

    def exponent(self, amplitude):
        """Local power of the level above the pedestal, d ln(level - pedestal) / d ln(amplitude)."""
        self(amplitude)
        return self._curve.derivative()(np.log(amplitude))


def table_amplitudes(drain, count=5, margin=0.1):
    """Amplitudes that span the drain amplitudes of every code with a margin at both ends."""
    drain = np.asarray(drain, dtype=float)
    if drain.size == 0 or not np.all(np.isfinite(drain)) or np.any(drain <= 0):
        raise ModelError("the drain amplitudes must be positive and finite")
    return np.geomspace(drain.min() * (1 - margin), drain.max() * (1 + margin), count)
