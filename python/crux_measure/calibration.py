# ------------------------------------------------------------------------------
# calibration.py - figures of the whole-circuit calibration run
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasurementError
from .codes import best_code

CONTROLS = ("bank0", "bank1", "bank2", "sample_present", "sample_best", "compare_clock", "detector_reset")
TRANSIENT_NAMES = ("time", "power", "done_out", "code_bit0", "code_bit1", "code_bit2", *CONTROLS, "level", "present", "best", "gate",
                   "reset")
HOLDS = {"sample_present": "present", "sample_best": "best"}
IDLE_WINDOW = 50e-9
TONE_PERIODS = 20 / 3.55e9
STROBE_LEAD = 0.1e-9


def uniform(wave, step=25e-12):
    """Every vector of a transient resampled on a uniform grid, so sample means are time means."""
    time = wave["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the transient's time points do not rise")
    grid = np.arange(time[0], time[-1], step)
    return {name: grid if name == "time" else np.interp(grid, time, values) for name, values in wave.items()}


def edges(time, signal, threshold):
    """Crossing times of the threshold, interpolated, each with +1 for a rise and -1 for a fall."""
    above = signal > threshold
    places = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in places:
        share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        found.append((time[index] + share * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def mean_before(time, signal, when, span=TONE_PERIODS):
    """Mean over whole periods of the tone that end at 'when', so the tone's ripple drops out."""
    inside = (time > when - span) & (time <= when)
    if not inside.any():
        raise MeasurementError(f"no samples in the {span * 1e9:.2f} ns before {when * 1e9:.1f} ns")
    return float(np.mean(signal[inside]))


def code_at(wave, when, half):
    return sum(1 << bit for bit in range(3) if value_at(wave["time"], wave[f"bank{bit}"], when) > half)


def transient_figures(wave, vdd):
    time, half = wave["time"], vdd / 2
    rises = [when for when, sense in edges(time, wave["done_out"], half) if sense > 0]
    if not rises:
        raise MeasurementError(f"done never rose within {time[-1] * 1e9:.0f} ns, so the search did not finish")
    finished = rises[0]
    if time[-1] - finished < IDLE_WINDOW:
        raise MeasurementError(f"the run ends {(time[-1] - finished) * 1e9:.1f} ns after done, too short for the idle power")

    # Reset release to done
    releases = [when for when, sense in edges(time, wave["reset"], half) if sense > 0 and when < finished]
    if not releases:
        raise MeasurementError("rst_n never rose before done, so the search has no release to be timed from")
    done_after_reset_ns = (finished - releases[-1]) * 1e9

    # Code found and idle power
    code = sum(1 << bit for bit in range(3) if wave[f"code_bit{bit}"][-1] > half)
    idle = time >= finished
    power_mw = float(np.mean(wave["power"][idle])) * 1e3

    # Gate bias at the start of the search
    starts = [when for name in HOLDS for when, sense in edges(time, wave[name], half) if sense > 0]
    if not starts:
        raise MeasurementError("neither hold switch ever rose, so the search never started")
    gate_settled_pct = 100 * mean_before(time, wave["gate"], min(starts)) / mean_before(time, wave["gate"], time[-1])

    # Hold switches against strobes, resets and code changes
    openings = [when for name in HOLDS for when, sense in edges(time, wave[name], half) if sense < 0]
    others = [when for when, sense in edges(time, wave["compare_clock"], half) if sense > 0]
    others += [when for name in ("detector_reset", "bank0", "bank1", "bank2") for when, _ in edges(time, wave[name], half)]
    if not openings or not others:
        raise MeasurementError("no hold switch opened, or no strobe, reset or code change was seen")
    least_gap_ns = min(abs(first - second) for first in openings for second in others) * 1e9

    # Detector level at the found code, on the capacitor that held it
    held_mv, capacitors = held_levels(wave, half)
    resets = [when for when, sense in edges(time, wave["detector_reset"], half) if sense < 0]
    if not resets:
        raise MeasurementError("the detector was never reset")
    reset_level = value_at(time, wave["level"], resets[-1] - 0.5e-9)
    level_mv = (value_at(time, wave[capacitors[code]], time[-1]) - reset_level) * 1e3

    return {"cal_code": code, "power_mw": power_mw, "gate_settled_pct": gate_settled_pct,
            "least_switch_gap_ns": least_gap_ns, "level_mv": level_mv, "done_ns": finished * 1e9,
            "done_after_reset_ns": done_after_reset_ns, "held_mv": held_mv}


def held_levels(wave, half):
    """Level of each code as the comparator sees it, just before its strobe, and the capacitor that holds it.

    Each code is held on one capacitor, present or best by the role of the
    moment, so the level is read from the node whose hold switch opened
    after the previous strobe and by the end of this one, in the same code.
    """
    time = wave["time"]
    openings = sorted((when, node) for line, node in HOLDS.items()
                      for when, sense in edges(time, wave[line], half) if sense < 0)
    strobe_edges = edges(time, wave["compare_clock"], half)
    falls = [when for when, sense in strobe_edges if sense < 0]
    held, capacitors = {}, {}
    previous = -np.inf
    for when in [when for when, sense in strobe_edges if sense > 0]:
        end = min([fall for fall in falls if fall > when], default=time[-1])
        look = when - STROBE_LEAD
        code = code_at(wave, look, half)
        if code in held:
            raise MeasurementError(f"code {code} was strobed twice")
        inside = [(opened, node) for opened, node in openings if previous < opened < end]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} hold switches opened ahead of the strobe of code {code}, not one")
        opened, node = inside[0]
        if code_at(wave, opened, half) != code:
            raise MeasurementError(f"the {node} hold switch opened in code {code_at(wave, opened, half)}, "
                                   f"not in code {code} that it was strobed for")
        held[code] = value_at(time, wave[node], look) * 1e3
        capacitors[code] = node
        previous = end
    if sorted(held) != list(range(8)):
        raise MeasurementError(f"the strobes cover codes {sorted(held)}, not 0 to 7")
    return np.array([held[code] for code in range(8)]), [capacitors[code] for code in range(8)]


def ac_rows(rows):
    """Gain and drain amplitude of codes 0 to 7 from the AC deck's rows 'code gain drain'."""
    table = {}
    for row in rows:
        try:
            code, gain, drain = int(row[0]), float(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"garbled AC row: {' '.join(row)!r}") from None
        if not (np.isfinite(gain) and np.isfinite(drain)) or code in table:
            raise MeasurementError(f"AC row of code {code} is not finite or repeats")
        table[code] = (gain, drain)
    if sorted(table) != list(range(8)):
        raise MeasurementError(f"AC rows cover codes {sorted(table)}, not 0 to 7")
    return np.array([table[code][0] for code in range(8)]), np.array([table[code][1] for code in range(8)])


def peak(amplitude):
    """Vertex and curvature of the parabola through the largest amplitude and its two neighbours."""
    centre = int(np.clip(np.argmax(amplitude), 1, len(amplitude) - 2))
    low, middle, high = amplitude[centre - 1:centre + 2]
    curvature = (low - 2 * middle + high) / 2
    if curvature >= 0:
        raise MeasurementError("the drain amplitude has no peak over the codes")
    slope = (high - low) / 2
    offset = -slope / (2 * curvature)
    return centre + offset, curvature


def local_slope(drain, held_mv, vertex, reach=2.0):
    """Held level per volt of drain amplitude, fitted over the codes within reach of the tank's peak."""
    near = np.abs(np.arange(len(drain)) - vertex) <= reach
    if near.sum() < 3 or np.ptp(drain[near]) <= 0:
        raise MeasurementError("too few distinct drain amplitudes near the peak for the detector's slope")
    slope = np.polyfit(drain[near], held_mv[near], 1)[0]
    if slope <= 0:
        raise MeasurementError(f"the held level falls as the drain amplitude rises (slope {slope:.3g} mV/V)")
    return float(slope)


def ac_figures(gain, drain_off, drain_on, held_mv):
    """The AC best code, the hand-over shift and the level difference that decides a result within one LSB.

    The tank's peak is placed midway between two codes and moved by the
    hand-over shift toward one side, so the codes that decide lie 0.5 - shift
    and 1.5 - shift from the peak as the detector sees it.
    """
    best = best_code(gain)
    vertex_off, _ = peak(drain_off)
    vertex_on, curvature = peak(drain_on)
    shift = abs(vertex_on - vertex_off)
    if shift >= 0.5:
        raise MeasurementError(f"the detector moves the tank by {shift:.2f} LSB, half a code or more")
    near, far = 0.5 - shift, 1.5 - shift
    amplitude_step = -curvature * (far**2 - near**2)
    slope = local_slope(drain_on, held_mv, vertex_on)
    return {"ac_best_code": best, "tank_peak_code": vertex_off, "handover_shift_lsb": shift,
            "detector_slope_mv_per_mv": slope / 1e3, "deciding_difference_mv": slope * amplitude_step}
