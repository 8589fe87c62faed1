# ------------------------------------------------------------------------------
# network.py - nodal small-signal circuit with noise currents
# ------------------------------------------------------------------------------

import numpy as np
import skrf
from scipy.constants import Boltzmann

from crux_model import ModelError

GROUND = "0"
T0 = 290.0


class Circuit:
    """Nodal admittance Y and noise-current correlation Cy over frequency.

    Cy is single-sided in A^2/Hz with Cy[i, j] = <i_i conj(i_j)>, which is
    the form of ngspice's Cy_i_j from an sp analysis with donoise. A passive
    admittance y at kelvin adds 4 k T Re(y), as a resistor adds 4 k T / R.
    """

    def __init__(self, frequency):
        self.frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if self.frequency.ndim != 1 or not np.all(self.frequency > 0):
            raise ModelError("a circuit needs positive frequencies")
        self.nodes = []
        self.elements = []

    def copy(self):
        twin = Circuit(self.frequency)
        twin.nodes = list(self.nodes)
        twin.elements = list(self.elements)
        return twin

    # Elements

    def admittance(self, a, b, y, kelvin=None):
        """Two-terminal admittance y between a and b, noisy at kelvin when given."""
        y = self._per_frequency(y, "admittance")
        pattern = np.array([[1, -1], [-1, 1]])
        stamp = y[:, None, None] * pattern
        noise = 4 * Boltzmann * kelvin * y.real[:, None, None] * pattern if kelvin is not None else np.zeros_like(stamp)
        self.block([a, b], stamp, noise)

    def block(self, nodes, y, cy=None):
        """Ground-referenced multiport, Y and Cy of shape (frequencies, ports, ports)."""
        y = np.asarray(y, dtype=complex)
        cy = np.zeros_like(y) if cy is None else np.asarray(cy, dtype=complex)
        shape = (len(self.frequency), len(nodes), len(nodes))
        if y.shape != shape or cy.shape != shape:
            raise ModelError(f"a block on {nodes} needs Y and Cy of shape {shape}, not {y.shape} and {cy.shape}")
        if not (np.all(np.isfinite(y)) and np.all(np.isfinite(cy))):
            raise ModelError(f"the block on {nodes} holds a value that is not finite")
        for node in nodes:
            if node != GROUND and node not in self.nodes:
                self.nodes.append(node)
        self.elements.append((list(nodes), y, cy))

    # Matrices

    def matrices(self):
        size = len(self.nodes)
        y_total = np.zeros((len(self.frequency), size, size), dtype=complex)
        cy_total = np.zeros_like(y_total)
        for nodes, y, cy in self.elements:
            for row, row_node in enumerate(nodes):
                if row_node == GROUND:
                    continue
                i = self.nodes.index(row_node)
                for column, column_node in enumerate(nodes):
                    if column_node == GROUND:
                        continue
                    j = self.nodes.index(column_node)
                    y_total[:, i, j] += y[:, row, column]
                    cy_total[:, i, j] += cy[:, row, column]
        return y_total, cy_total

    def reduce(self, ports):
        """Y and Cy seen at the ports with every other node left open (Kron reduction)."""
        missing = [port for port in ports if port not in self.nodes]
        if missing:
            raise ModelError(f"no node {', '.join(missing)} in the circuit")
        y, cy = self.matrices()
        kept = [self.nodes.index(port) for port in ports]
        inner = [index for index in range(len(self.nodes)) if index not in kept]

        # Inner noise currents reach the ports through the inner nodes' own
        # admittance, so the same transfer T serves Y and Cy.
        y_pp = y[:, kept][:, :, kept]
        y_pi = y[:, kept][:, :, inner]
        y_ip = y[:, inner][:, :, kept]
        y_ii = y[:, inner][:, :, inner]
        transfer = -y_pi @ np.linalg.inv(y_ii) if inner else np.zeros((len(self.frequency), len(kept), 0))
        reduced = y_pp + transfer @ y_ip if inner else y_pp
        whole = np.concatenate([np.broadcast_to(np.eye(len(kept)), y_pp.shape), transfer], axis=2)
        order = kept + inner
        cy_ordered = cy[:, order][:, :, order]
        return reduced, whole @ cy_ordered @ np.conj(np.swapaxes(whole, 1, 2))

    def voltages(self, currents):
        """Node voltages for currents (node: amplitude) injected from ground."""
        y, _ = self.matrices()
        source = np.zeros((len(self.frequency), len(self.nodes)), dtype=complex)
        for node, amplitude in currents.items():
            if node not in self.nodes:
                raise ModelError(f"no node {node} in the circuit")
            source[:, self.nodes.index(node)] += amplitude
        solution = np.linalg.solve(y, source[:, :, None])[:, :, 0]
        return {node: solution[:, index] for index, node in enumerate(self.nodes)}

    def _per_frequency(self, value, what):
        value = np.broadcast_to(np.asarray(value, dtype=complex), self.frequency.shape)
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{what} is not finite")
        return value


# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------

def two_port_network(frequency, y, z0=50.0):
    """scikit-rf network of a two-port Y."""
    y = np.asarray(y, dtype=complex)
    if y.shape != (len(frequency), 2, 2):
        raise ModelError(f"a two-port needs Y of shape ({len(frequency)}, 2, 2), not {y.shape}")
    return skrf.Network(frequency=np.asarray(frequency, dtype=float), s=skrf.network.y2s(y, z0), z0=z0, f_unit="Hz")


def noise_figure_db(y, cy, source_ohm=50.0):
    """Noise figure of a two-port driven from source_ohm at T0 and loaded by the same.

    The output voltage carries the two-port's own noise and the source's
    4 k T0 / Rs. Their ratio does not depend on the load.
    """
    y = np.asarray(y, dtype=complex)
    cy = np.asarray(cy, dtype=complex)
    if y.shape[-2:] != (2, 2) or cy.shape != y.shape:
        raise ModelError("the noise figure needs a two-port Y and Cy of one shape")
    terminated = y + np.diag([1 / source_ohm, 1 / source_ohm])
    row = np.linalg.inv(terminated)[..., 1, :]
    own = np.real(np.einsum("...i,...ij,...j->...", row, cy, np.conj(row)))
    source = np.abs(row[..., 0]) ** 2 * 4 * Boltzmann * T0 / source_ohm
    if np.any(own < -1e-6 * source):
        raise ModelError("the two-port's own noise is negative, so its Cy is not a correlation matrix")
    return 10 * np.log10(1 + np.maximum(own, 0) / source)
