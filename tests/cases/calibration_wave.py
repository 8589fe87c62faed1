#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibration_wave.py - writes the synthetic calibration transient
# ------------------------------------------------------------------------------
# Run from tests/cases. The file has the columns of the whole-circuit
# transient, with the search stepped as cal_search steps it from a reset
# release at 102 ns. The test of the reader builds its variants from the
# same function.

import pathlib

import numpy as np

VDD        = 1.2
CYCLE      = 10e-9
FIRST_EDGE = 5e-9      # rising clock edges at 5 ns + n cycles
EDGE       = 50e-12
RELEASE    = 102e-9
WAIT       = 26
HOLD       = 5
APPLY      = 4
GRID       = 5e-9
IDLE       = 100e-9

LEVELS_MV   = (300.0, 320.0, 342.0, 335.0, 330.0, 318.0, 305.0, 296.0)
PEDESTAL_MV = 100.0
GATE_FINAL  = 0.55
GATE_TAU    = 60e-9
SEARCH_MW   = 9.0
IDLE_MW     = 7.5

NAMES = ("time", "power", "done_out", "code_bit0", "code_bit1", "code_bit2", "bank0", "bank1", "bank2",
         "sample_present", "sample_best", "compare_clock", "detector_reset", "level", "present", "best", "gate",
         "reset")


def rising_edge(count, release=RELEASE):
    """The count-th rising clock edge after the release, from 1."""
    first = FIRST_EDGE + CYCLE * np.ceil((release - FIRST_EDGE) / CYCLE + 1e-9)
    return first + CYCLE * (count - 1)


def search(levels_mv):
    """Capacitor that holds each code and the code kept, by the rule of cal_search."""
    role, kept, best_level = 0, 0, levels_mv[0]
    capacitors = []
    for code, level in enumerate(levels_mv):
        capacitors.append(("present", "best")[role])
        on_present, on_best = (level, best_level) if role == 0 else (best_level, level)
        if code == 0 or (on_present > on_best) != bool(role):
            kept, best_level, role = code, level, 1 - role
    return capacitors, kept


def wave(levels_mv=LEVELS_MV, opening=HOLD + 0.5, strobed=range(8), release=RELEASE, reset_rises=True,
         second_opening=None, unheld=None, idle=IDLE):
    """Columns of one search. opening is the hold edge in cycles from each code's start, second_opening a
    code whose other hold switch also tracks and opens, and unheld a code that no hold switch samples."""
    capacitors, kept = search(levels_mv)
    starts = [rising_edge(3 + WAIT + step * (HOLD + 2), release) for step in range(8)]
    applied = rising_edge(3 + WAIT + 8 * (HOLD + 2), release)
    done_at = rising_edge(3 + WAIT + 8 * (HOLD + 2) + APPLY, release)
    stop = done_at + idle

    # Controls as (rise, fall) pairs
    controls = {"sample_present": [], "sample_best": [], "compare_clock": [], "detector_reset": []}
    for step, start in enumerate(starts):
        if step != unheld:
            controls[f"sample_{capacitors[step]}"].append((start, start + opening * CYCLE))
        if step == second_opening:
            other = "sample_best" if capacitors[step] == "present" else "sample_present"
            controls[other].append((start + CYCLE, start + (opening - 1) * CYCLE))
        if step in strobed:
            controls["compare_clock"].append((start + (HOLD + 1) * CYCLE, start + (HOLD + 1.5) * CYCLE))
        controls["detector_reset"].append((start, start + CYCLE))
    bits = {bit: [] for bit in range(3)}
    for step, start in enumerate(starts):
        for bit in range(3):
            if step >> bit & 1:
                bits[bit].append((start, starts[step + 1] if step < 7 else applied))
    for bit in range(3):
        if kept >> bit & 1:
            bits[bit].append((applied, 2 * stop))

    # Time points on a grid and at the corners of every edge
    corners = [when for pairs in [*controls.values(), *bits.values()] for pair in pairs for when in pair]
    corners += [release, done_at]
    corners += [start + CYCLE + EDGE for start in starts]
    time = np.concatenate([np.arange(0, stop, GRID), corners, np.add(corners, EDGE), [stop]])
    time = np.unique(np.round(time * 1e12)) * 1e-12
    time = time[time <= stop]

    def square(pairs):
        high = np.zeros_like(time)
        for rise, fall in pairs:
            high += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
        return VDD * high

    columns = {"time": time}
    columns["power"] = np.where(time < done_at, SEARCH_MW, IDLE_MW) * 1e-3
    columns["done_out"] = square([(done_at, 2 * stop)])
    for bit in range(3):
        columns[f"code_bit{bit}"] = square(bits[bit])
        columns[f"bank{bit}"] = square(bits[bit])
    columns |= {name: square(pairs) for name, pairs in controls.items()}

    # Detector at its pedestal in reset, then at the code's level
    points, previous = [(0.0, PEDESTAL_MV)], PEDESTAL_MV
    for step, start in enumerate(starts):
        points += [(start, previous), (start + EDGE, PEDESTAL_MV), (start + CYCLE, PEDESTAL_MV),
                   (start + CYCLE + EDGE, levels_mv[step])]
        previous = levels_mv[step]
    points.append((stop, previous))
    columns["level"] = np.interp(time, *zip(*points)) * 1e-3

    # Each capacitor follows the detector while its switch tracks and holds after
    for node in ("present", "best"):
        tracking = columns[f"sample_{node}"] > VDD / 2
        held = np.zeros_like(time)
        for index in range(1, len(time)):
            held[index] = columns["level"][index] if tracking[index] else held[index - 1]
        columns[node] = held

    columns["gate"] = GATE_FINAL * (1 - np.exp(-time / GATE_TAU))
    columns["reset"] = square([(release, 2 * stop)]) if reset_rises else np.zeros_like(time)
    return columns


def text(columns):
    lines = [" ".join(NAMES)]
    lines += [" ".join(f"{columns[name][index]:.9e}" for name in NAMES) for index in range(len(columns["time"]))]
    return "\n".join(lines) + "\n"


def main():
    path = pathlib.Path(__file__).with_name("calibration_wave.txt")
    path.write_text(text(wave()))


if __name__ == "__main__":
    main()
