"""Harmonic transfer of a linear periodically time-varying network.

Every node voltage is a sum of phasors at f + n fp for n = -K..K, where fp is the commutation
frequency. A time-invariant branch couples each harmonic to itself. A switch with conductance
g(t) and capacitance c(t), each periodic in 1/fp, couples harmonic n to harmonic n - m through
the Fourier coefficients g_m and c_m:

    I(n) = sum_m g_m V(n - m) + j w_n sum_m c_m V(n - m),    w_n = 2 pi (f + n fp)

which is the conversion-matrix form of a commutated network. Coupled inductors enter in nodal
form, their branch currents i = Gamma v / (j w_n) with Gamma the inverse of the group's inductance
matrix. Nodal analysis over all nodes and harmonics then gives one linear system.
"""

import numpy as np

GROUND = "0"
SHORT = 1e12  # S, an inductor at zero frequency


def fourier(samples, harmonics):
    """Coefficients c_m, m = -2K..2K, of one period sampled uniformly (m indexes as m + 2K)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4 * harmonics + 1:
        raise ValueError(f"{samples.size} samples a period cannot resolve {2 * harmonics} harmonics")
    spectrum = np.fft.fft(samples) / samples.size
    return spectrum[np.arange(-2 * harmonics, 2 * harmonics + 1) % samples.size]


def toeplitz(coefficients, harmonics):
    """Matrix T[n, n'] = c_(n - n') over n, n' = -K..K."""
    span = np.arange(2 * harmonics + 1)
    return coefficients[(span[:, None] - span[None, :]) + 2 * harmonics]


def series(first, second):
    def admittance(frequency):
        a, b = first(frequency), second(frequency)
        total = a + b
        return np.where(total == 0, 0, a * b / np.where(total == 0, 1, total))
    return admittance


class Network:
    def __init__(self, pump_hz, harmonics):
        self.pump_hz = pump_hz
        self.harmonics = harmonics
        self.branches = []  # (a, b, admittance of frequency)
        self.switches = []  # (a, b, conductance samples, capacitance samples)
        self.groups = []  # ([(a, b) of each inductor], inverse inductance matrix)

    def branch(self, a, b, admittance):
        if a != b:
            self.branches.append((a, b, admittance))

    def switch(self, a, b, conductance, capacitance=None):
        if capacitance is None:
            capacitance = np.zeros(len(conductance))
        self.switches.append((a, b, np.asarray(conductance, float), np.asarray(capacitance, float)))

    def coupled(self, ends, inductance):
        """Coupled inductors, ends[k] = (a, b) with its dot at a, stamped as Gamma / (j w) with Gamma = L^-1."""
        inductance = np.asarray(inductance, float)
        if inductance.shape != (len(ends), len(ends)):
            raise ValueError(f"{len(ends)} coupled inductors need a {len(ends)} x {len(ends)} inductance matrix")
        self.groups.append(([tuple(pair) for pair in ends], np.linalg.inv(inductance)))

    def reduce(self, keep):
        """Replace every two-branch chain through a node outside keep by one series branch."""
        held = {node for a, b, *_ in self.switches for node in (a, b)}
        held |= {node for ends, _ in self.groups for pair in ends for node in pair}
        while True:
            counts = {}
            for a, b, _ in self.branches:
                for node in (a, b):
                    counts[node] = counts.get(node, 0) + 1
            inner = [node for node, count in counts.items()
                     if count == 2 and node not in keep and node not in held and node != GROUND]
            if not inner:
                return
            node = inner[0]
            pair = [item for item in self.branches if node in item[:2]]
            ends = [item[1] if item[0] == node else item[0] for item in pair]
            self.branches = [item for item in self.branches if node not in item[:2]]
            self.branch(ends[0], ends[1], series(pair[0][2], pair[1][2]))

    def nodes(self):
        found = []
        for item in self.branches + self.switches + [pair for ends, _ in self.groups for pair in ends]:
            for node in item[:2]:
                if node != GROUND and node not in found:
                    found.append(node)
        return found

    def frequencies(self, base_hz):
        return base_hz + self.pump_hz * np.arange(-self.harmonics, self.harmonics + 1)

    def matrix(self, base_hz):
        nodes = self.nodes()
        index = {node: k for k, node in enumerate(nodes)}
        size = 2 * self.harmonics + 1
        frequencies = self.frequencies(base_hz)
        omega = 2 * np.pi * frequencies
        total = np.zeros((len(nodes) * size, len(nodes) * size), dtype=complex)

        def stamp(a, b, block, c=None, d=None):
            """Current into a and out of b for block times the voltage from c to d (a to b by default)."""
            c, d = (a, b) if c is None else (c, d)
            for row, column, sign in ((a, c, 1), (b, d, 1), (a, d, -1), (b, c, -1)):
                if row != GROUND and column != GROUND:
                    r, s = index[row] * size, index[column] * size
                    total[r:r + size, s:s + size] += sign * block

        for a, b, admittance in self.branches:
            stamp(a, b, np.diag(admittance(frequencies)))
        for a, b, conductance, capacitance in self.switches:
            block = toeplitz(fourier(conductance, self.harmonics), self.harmonics)
            block = block + 1j * omega[:, None] * toeplitz(fourier(capacitance, self.harmonics), self.harmonics)
            stamp(a, b, block)

        # coupled inductors
        # Gamma / (j w) has no finite value at zero frequency, so there each inductor of a group is
        # stamped as the short that an uncoupled one is.
        still = omega == 0
        reciprocal = np.where(still, 0, 1 / (1j * np.where(still, 1, omega)))
        for ends, gamma in self.groups:
            for k, (a, b) in enumerate(ends):
                for m, (c, d) in enumerate(ends):
                    stamp(a, b, np.diag(gamma[k, m] * reciprocal + (k == m) * SHORT * still), c, d)
        return nodes, total


# ELEMENTS
def conductance(siemens):
    return lambda frequency: np.full(np.shape(frequency), siemens, dtype=complex)


def resistor(ohms):
    return conductance(1 / ohms)


def capacitor(farads):
    return lambda frequency: 2j * np.pi * np.asarray(frequency) * farads


def inductor(henries):
    def admittance(frequency):
        reactance = 2j * np.pi * np.asarray(frequency) * henries
        return np.where(reactance == 0, SHORT, 1 / np.where(reactance == 0, 1, reactance))
    return admittance
