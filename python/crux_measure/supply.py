# ------------------------------------------------------------------------------
# supply.py - supply ripple rejection
# ------------------------------------------------------------------------------

import math

from crux_measure import MeasurementError


def rejection_db(s21_db, supply_gain):
    """Signal gain over supply-to-output gain, supply_gain = |v_out / v_supply|."""
    if not (math.isfinite(s21_db) and math.isfinite(supply_gain)) or supply_gain <= 0:
        raise MeasurementError(f"no rejection from S21 {s21_db} dB and supply gain {supply_gain}")
    return s21_db - 20 * math.log10(supply_gain)
