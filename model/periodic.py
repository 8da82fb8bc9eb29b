"""Periodic steady state of a linear periodically time-varying circuit.

The circuit is written in modified nodal form, d/dt (C(t) x) + G(t) x = b(t), with node
voltages and inductor currents in x. One pump period is split into M steps and integrated with
the second-order Gear formula (as ngspice's method=gear), which turns the period into a linear map
z_M = Phi z_0 + F on the pair z_k = (x_k, x_(k-1)). A drive exp(j w t) makes the steady state
Floquet periodic, z_M = exp(j w T) z_0, so one solve of (exp(j w T) - Phi) z_0 = F gives it.
Phi depends on the circuit alone and is formed once for every drive and frequency.
"""

import numpy as np

GROUND = "0"


class Circuit:
    def __init__(self, period, steps):
        self.period = period
        self.steps = steps
        self.elements = []  # (kind, a, b, value or samples)
        self.names = {}  # element name: index in elements
        self.couplings = []  # (first inductor, second inductor, k)

    def add(self, kind, a, b, value, name=None):
        if a == b:
            return
        if kind in ("gt", "ct"):
            value = np.asarray(value, float)
            if value.shape != (self.steps,):
                raise ValueError(f"a time-varying element needs {self.steps} samples, not {value.shape}")
        if name is not None:
            if name in self.names:
                raise ValueError(f"the circuit holds two elements named {name}")
            self.names[name] = len(self.elements)
        self.elements.append((kind, a, b, value))

    def couple(self, first, second, coupling):
        """Mutual inductance k sqrt(L1 L2), dots at each inductor's first node."""
        for name in (first, second):
            if name not in self.names or self.elements[self.names[name]][0] != "l":
                raise ValueError(f"{name} is no inductor of the circuit")
        if first == second or {first, second} in [{a, b} for a, b, _ in self.couplings]:
            raise ValueError(f"{first} and {second} are coupled twice")
        if not -1 < coupling < 1:
            raise ValueError(f"a coupling of {coupling:g} between {first} and {second} is outside -1 to 1")
        self.couplings.append((first, second, coupling))

    def inductance(self):
        """[(element indices, inductance matrix)] for every group of coupled inductors."""
        groups = []
        for first, second, _ in self.couplings:
            pair = {self.names[first], self.names[second]}
            touching = [group for group in groups if group & pair]
            groups = [group for group in groups if not group & pair] + [pair.union(*touching)]

        found = []
        for group in groups:
            members = sorted(group)
            henries = np.array([self.elements[k][3] for k in members], float)
            if np.any(henries <= 0):
                raise ValueError("a coupled inductor has no positive inductance")
            matrix = np.diag(henries)
            for first, second, coupling in self.couplings:
                if self.names[first] in group:
                    a, b = members.index(self.names[first]), members.index(self.names[second])
                    matrix[a, b] = matrix[b, a] = coupling * np.sqrt(henries[a] * henries[b])
            if np.linalg.eigvalsh(matrix)[0] <= 0:
                names = sorted(name for name, k in self.names.items() if k in group)
                raise ValueError(f"the couplings of {', '.join(names)} give an inductance matrix that is not positive definite")
            found.append((members, matrix))
        return found

    def nodes(self):
        found = []
        for _, a, b, _ in self.elements:
            for node in (a, b):
                if node != GROUND and node not in found:
                    found.append(node)
        return found


class Solver:
    def __init__(self, circuit):
        self.circuit = circuit
        self.nodes = circuit.nodes()
        index = {node: k for k, node in enumerate(self.nodes)}
        inductors = [element for element in circuit.elements if element[0] == "l"]
        size = len(self.nodes) + len(inductors)
        self.size = size
        fixed_g = np.zeros((size, size))
        fixed_c = np.zeros((size, size))
        varying = []  # (rows, columns, signs, samples, is capacitance)

        def pairs(a, b):
            found = []
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if row != GROUND and column != GROUND:
                    found.append((index[row], index[column], sign))
            return found

        current = len(self.nodes)
        branch = {}  # element index: its current's row
        for element, (kind, a, b, value) in enumerate(circuit.elements):
            if kind in ("r", "g", "c"):
                target = fixed_c if kind == "c" else fixed_g
                amount = 1 / value if kind == "r" else value
                for row, column, sign in pairs(a, b):
                    target[row, column] += sign * amount
            elif kind == "l":
                # branch current k from a to b: v_a - v_b = L_k di_k/dt + sum_j M_kj di_j/dt
                for node, sign in ((a, 1), (b, -1)):
                    if node != GROUND:
                        fixed_g[index[node], current] += sign
                        fixed_g[current, index[node]] -= sign
                fixed_c[current, current] = value
                branch[element] = current
                current += 1
            elif kind == "gyrator":
                # current value * v_b into a and value * v_a out of b
                fixed_g[index[a], index[b]] -= value
                fixed_g[index[b], index[a]] += value
            elif kind in ("gt", "ct"):
                stamp = pairs(a, b)
                varying.append((np.array([s[0] for s in stamp]), np.array([s[1] for s in stamp]),
                                np.array([s[2] for s in stamp], float), value, kind == "ct"))
            else:
                raise ValueError(f"unknown element kind {kind}")

        # mutual inductance
        for members, matrix in circuit.inductance():
            rows = [branch[k] for k in members]
            fixed_c[np.ix_(rows, rows)] = matrix

        self.fixed_g, self.fixed_c, self.varying = fixed_g, fixed_c, varying
        self.index = index
        self._steps()

    def matrices(self, k):
        g, c = self.fixed_g.copy(), self.fixed_c.copy()
        for rows, columns, signs, samples, is_capacitance in self.varying:
            np.add.at(c if is_capacitance else g, (rows, columns), signs * samples[k])
        return g, c

    def _steps(self):
        """Per-step maps x_k = A_k x_(k-1) + B_k x_(k-2) + S_k^-1 b_k, and Phi."""
        steps, h, n = self.circuit.steps, self.circuit.period / self.circuit.steps, self.size
        conductance, capacitance = zip(*(self.matrices(k) for k in range(steps)))
        self.inverse, self.first, self.second = [], [], []
        phi = np.eye(2 * n)
        for k in range(steps):
            system = 1.5 * capacitance[k] / h + conductance[k]
            inverse = np.linalg.inv(system)
            first = inverse @ (2 * capacitance[k - 1] / h)
            second = inverse @ (-0.5 * capacitance[k - 2] / h)
            self.inverse.append(inverse)
            self.first.append(first)
            self.second.append(second)
            step = np.block([[first, second], [np.eye(n), np.zeros((n, n))]])
            phi = step @ phi
        self.phi = phi

    def steady(self, frequency, injections):
        """x over one period (steps x size) for currents exp(j w t) injected at nodes ({node: amps})."""
        steps, n = self.circuit.steps, self.size
        times = self.circuit.period * np.arange(1, steps + 1) / steps
        drive = np.zeros(n, dtype=complex)
        for node, amps in injections.items():
            drive[self.index[node]] += amps
        phase = np.exp(2j * np.pi * frequency * times)

        def run(start):
            current, previous = start[:n], start[n:]
            trajectory = np.empty((steps, n), dtype=complex)
            for k in range(steps):
                current, previous = (self.first[k] @ current + self.second[k] @ previous
                                     + self.inverse[k] @ (drive * phase[k])), current
                trajectory[k] = current
            return trajectory

        forced = run(np.zeros(2 * n, dtype=complex))
        offset = np.concatenate([forced[-1], forced[-2]])
        floquet = np.exp(2j * np.pi * frequency * self.circuit.period)
        start = np.linalg.solve(floquet * np.eye(2 * n) - self.phi, offset)
        return times, run(start)

    def phasor(self, times, trajectory, node, frequency):
        """Complex amplitude at frequency of a node's waveform over the period."""
        return np.mean(trajectory[:, self.index[node]] * np.exp(-2j * np.pi * frequency * times))
