"""Nodal network solver"""

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
T0 = 290.0


def kelvin(celsius):
    return celsius + 273.15


class Network:
    """Small-signal nodal equations Y v = j at every frequency.

    Ground is the node None. Admittances are arrays over the frequency grid
    or scalars. Noise sources are current sources between two nodes with a
    one-sided power spectral density in A^2/Hz, uncorrelated with each other.
    """

    def __init__(self, frequencies, nodes):
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.omega = 2 * np.pi * self.frequencies
        self.nodes = list(nodes)
        self.index = {name: k for k, name in enumerate(self.nodes)}
        size = len(self.nodes)
        self.matrix = np.zeros((len(self.frequencies), size, size), dtype=complex)
        self.current = np.zeros((len(self.frequencies), size), dtype=complex)
        self.noise = []

    def _at(self, node):
        return None if node is None else self.index[node]

    def admittance(self, a, b, y):
        """Stamp a two-terminal admittance between nodes a and b."""
        y = np.broadcast_to(np.asarray(y, dtype=complex), self.frequencies.shape)
        i, k = self._at(a), self._at(b)
        if i is not None:
            self.matrix[:, i, i] += y
        if k is not None:
            self.matrix[:, k, k] += y
        if i is not None and k is not None:
            self.matrix[:, i, k] -= y
            self.matrix[:, k, i] -= y

    def impedance(self, a, b, z):
        self.admittance(a, b, 1 / np.asarray(z, dtype=complex))

    def multiport(self, nodes, y):
        """Stamp an N-port admittance matrix y[f, i, k] whose ports are the
        given nodes against ground."""
        for i, a in enumerate(nodes):
            for k, b in enumerate(nodes):
                self.matrix[:, self.index[a], self.index[b]] += y[:, i, k]

    def source(self, node, j):
        """Stamp a signal current j into a node."""
        self.current[:, self.index[node]] += j

    def noise_current(self, a, b, density, name):
        """Add a noise current source from node a to node b (it leaves a and
        enters b through the network's outside)."""
        density = np.broadcast_to(np.asarray(density, dtype=float), self.frequencies.shape)
        if np.any(density < 0):
            raise ValueError(f"noise source {name} has a negative density")
        self.noise.append((a, b, density, name))

    def thermal(self, a, b, conductance, kelvins, name):
        """Noise of a resistance seen as a conductance between two nodes."""
        self.noise_current(a, b, 4 * BOLTZMANN * kelvins * np.real(conductance), name)

    def series_thermal(self, a, b, resistance, admittance, kelvins, name):
        """Noise of a resistance in series with a branch of the given total
        admittance, as the Norton current across that branch."""
        density = 4 * BOLTZMANN * kelvins * resistance * np.abs(admittance) ** 2
        self.noise_current(a, b, density, name)

    def solve(self):
        """Node voltages for the signal sources, over frequency."""
        return np.linalg.solve(self.matrix, self.current[..., None])[..., 0]

    def transimpedance(self, node):
        """Voltage at node for a unit current into every node: row of Y^-1."""
        inverse = np.linalg.inv(self.matrix)
        return inverse[:, self.index[node], :]

    def output_noise(self, node, gain=1.0):
        """Output noise density at node (V^2/Hz) of each source, scaled by a
        voltage gain that follows the node."""
        row = self.transimpedance(node) * gain
        shares = {}
        for a, b, density, name in self.noise:
            into_b = row[:, self.index[b]] if b is not None else 0
            into_a = row[:, self.index[a]] if a is not None else 0
            shares[name] = np.abs(into_b - into_a) ** 2 * density
        return shares


def noise_figure_db(shares, source_names):
    """Noise figure from output noise shares, the source's own named."""
    total = sum(shares.values())
    source = sum(shares[name] for name in source_names)
    return 10 * np.log10(total / source)


def spline(x, y, x_new):
    """Natural cubic spline through (x, y), evaluated at x_new. Complex y is
    interpolated in its real and imaginary parts."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        return spline(x, y.real, x_new) + 1j * spline(x, y.imag, x_new)
    if np.any(np.diff(x) <= 0):
        raise ValueError("spline abscissae must rise")
    count = len(x)
    step = np.diff(x)
    slope = np.diff(y, axis=0) / step[(slice(None),) + (None,) * (y.ndim - 1)]

    # second derivatives, natural ends
    system = np.zeros((count, count))
    right = np.zeros((count,) + y.shape[1:])
    system[0, 0] = system[-1, -1] = 1
    for k in range(1, count - 1):
        system[k, k - 1] = step[k - 1]
        system[k, k] = 2 * (step[k - 1] + step[k])
        system[k, k + 1] = step[k]
        right[k] = 6 * (slope[k] - slope[k - 1])
    curvature = np.linalg.solve(system, right.reshape(count, -1)).reshape(right.shape)

    # evaluate each interval's cubic
    x_new = np.asarray(x_new, dtype=float)
    if np.any(x_new < x[0] - 1e-9 * abs(x[0])) or np.any(x_new > x[-1] + 1e-9 * abs(x[-1])):
        raise ValueError("spline evaluated outside its data")
    interval = np.clip(np.searchsorted(x, x_new) - 1, 0, count - 2)
    h = step[interval]
    left = (x[interval + 1] - x_new) / h
    right_share = (x_new - x[interval]) / h
    shape = (slice(None),) + (None,) * (y.ndim - 1)
    return (left[shape] * y[interval] + right_share[shape] * y[interval + 1]
            + ((left ** 3 - left)[shape] * curvature[interval]
               + (right_share ** 3 - right_share)[shape] * curvature[interval + 1]) * (h ** 2)[shape] / 6)
