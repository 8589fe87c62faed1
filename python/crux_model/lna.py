# ------------------------------------------------------------------------------
# lna.py - crux_tune from its core, loads and coils
# ------------------------------------------------------------------------------

import numpy as np

from crux_model import ModelError
from crux_model.network import GROUND, Circuit, noise_figure_db, two_port_network

RF_PORTS = ("rfin", "src", "drain", "rfout")
SUPPLIES = ("vdd", "vss")
SOURCE_OHM = 50.0


def coil_admittance(frequency, inductance, resistance):
    return 1 / (resistance + 2j * np.pi * np.asarray(frequency) * inductance)


def amplifier(frequency, core, loads, coils, kelvin):
    """crux_tune between feed (the source side of Lg) and rfout.

    core and loads are (Y, Cy) at RF_PORTS, and coils maps a name to its
    nodes, inductance and resistance. The supplies are AC ground.
    """
    circuit = Circuit(frequency)
    circuit.block(RF_PORTS, *core)
    circuit.block(RF_PORTS, *loads)
    for name, coil in coils.items():
        a, b = (GROUND if node in SUPPLIES else node for node in coil["nodes"])
        if a == b:
            raise ModelError(f"coil {name} has both ends on one node")
        circuit.admittance(a, b, coil_admittance(frequency, coil["inductance"], coil["resistance"]), kelvin)
    return circuit


def gain_and_noise(circuit, source_ohm=SOURCE_OHM):
    """S-parameters (scikit-rf) and noise figure in dB between feed and rfout."""
    y, cy = circuit.reduce(["feed", "rfout"])
    return two_port_network(circuit.frequency, y, source_ohm), noise_figure_db(y, cy, source_ohm)


def terminated(circuit, source_ohm=SOURCE_OHM):
    """The circuit with feed and rfout each loaded by source_ohm to ground."""
    loaded = circuit.copy()
    loaded.admittance("feed", GROUND, 1 / source_ohm)
    loaded.admittance("rfout", GROUND, 1 / source_ohm)
    return loaded


def drain_amplitude(circuit, available_dbm, source_ohm=SOURCE_OHM):
    """Peak drain amplitude for a tone of the available power from source_ohm, rfout loaded by source_ohm."""
    volts = np.sqrt(8 * source_ohm * 1e-3 * 10 ** (available_dbm / 10))
    return np.abs(terminated(circuit, source_ohm).voltages({"feed": volts / source_ohm})["drain"])


def drain_admittance(circuit, source_ohm=SOURCE_OHM):
    """Admittance from the drain to ground with feed and rfout loaded by source_ohm."""
    y, _ = terminated(circuit, source_ohm).reduce(["drain"])
    return y[:, 0, 0]


def parallel_tank(admittance, frequency, inductance):
    """Parallel R, L and C that have the given admittance at one frequency, for a given L.

    Y = 1/R + j (w C - 1/(w L)), so R = 1/G and C = (B + 1/(w L)) / w.
    """
    omega = 2 * np.pi * frequency
    conductance, susceptance = np.real(admittance), np.imag(admittance)
    capacitance = (susceptance + 1 / (omega * inductance)) / omega
    if not (np.isfinite(conductance) and conductance > 0 and np.isfinite(capacitance) and capacitance > 0):
        raise ModelError(f"no passive parallel tank with {inductance * 1e9:.3f} nH has the admittance "
                         f"{complex(admittance):.4g} S at {frequency / 1e9:.3f} GHz")
    return 1 / conductance, inductance, capacitance


def tank_step(frequency, admittances):
    """Mean step of the tank's resonance from one code to the next, as a share of its frequency.

    admittances holds the drain's admittance over frequency for each code in
    turn. A resonance is where the susceptance crosses zero, and only
    neighbouring codes that both resonate inside the sweep count.
    """
    frequency = np.asarray(frequency, dtype=float)
    found = []
    for admittance in admittances:
        susceptance = np.imag(np.asarray(admittance))
        crossings = np.flatnonzero(np.sign(susceptance[:-1]) != np.sign(susceptance[1:]))
        if len(crossings) != 1:
            found.append(np.nan)
            continue
        low = crossings[0]
        share = susceptance[low] / (susceptance[low] - susceptance[low + 1])
        found.append(frequency[low] + share * (frequency[low + 1] - frequency[low]))
    found = np.array(found)
    steps = (found[:-1] - found[1:]) / found[:-1]
    steps = steps[np.isfinite(steps)]
    if steps.size == 0:
        raise ModelError("no two neighbouring codes resonate inside the sweep")
    return float(np.mean(steps))
