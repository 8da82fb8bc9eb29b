"""The circulator as the board ring, the package and the commutated bank.

The staggered network follows "Magnetic-free non-reciprocity based on staggered commutation"
(Reiskarimian and Krishnaswamy), section "Phase non-reciprocity through staggered commutation":
an input set of eight switches at rx and an output set at vx commutate eight capacitors, the
output set two phases (a quarter period) later, and for N to infinity the bank is a gyrator.
Here N is eight and nothing is idealised: each switch is the conductance and capacitance of the
kit's transistor at its gate voltage, sampled from the gate waveforms of the phase generator,
drivers and bank, and every capacitance of the bank's netlist is in place.
"""

import numpy as np

from .harmonic import Network, capacitor, conductance, fourier, inductor, resistor, toeplitz
from .periodic import GROUND, Circuit

Z0 = 50.0
PORTS = ("tx", "ant", "rx")
HARMONICS = 40
STEPS = 2048
RING_PARTS = ("l1", "l2", "l3", "cvx", "ctx", "cant", "crx")
RING_PORTS = ("vx", "tx", "ant", "rx")
PACKAGE_PORTS = ("vdd_board", "vdd", "vss", "vx", "vx_pad", "rx", "rx_pad", "gnd_det")
PADS = {"vx": "vx_pad", "rx": "rx_pad"}  # die pad of each board ring node
PHASE_STEP_DEGREES = 5  # reflection phase at Ant


def db(value):
    return 20 * np.log10(max(abs(value), 1e-15))


# NODES
def bank_node(name):
    """The model's node for a net of the bank's netlist."""
    if name == "gnd_bank":
        raise ValueError("the bank's netlist has a ground of its own (gnd_bank), which the package does not bond")
    if name.startswith(("swin", "swout", "gin", "gout")):
        # gates and last-stage inputs sit on their drivers, which hold them to a rail
        return "vss"
    return PADS.get(name, name)


def package_node(name):
    if name in ("vdd_board", GROUND):
        # the board's supply is an AC ground
        return GROUND
    return name if name in PACKAGE_PORTS else f"package.{name}"


def ring_node(name):
    return name if name in RING_PORTS or name == GROUND else f"ring.{name}"


# SWITCHES
def delayed(samples, seconds, period):
    """One period of samples moved later by seconds, periodic linear interpolation."""
    samples = np.asarray(samples, float)
    shift = seconds / period * samples.size
    grid = (np.arange(samples.size) - shift) % samples.size
    return np.interp(grid, np.arange(samples.size + 1), np.append(samples, samples[0]))


def switch_samples(parameters, state, output_delay=0.0):
    """(drain, source, g, c_channel, c_drain, c_source) of every switch, one period each.

    output_delay moves the gates of the output set (at vx) later, a stagger error.
    """
    gates = parameters["gates"][state]
    found = []
    for switch in parameters["switches"]:
        device = parameters["devices"][switch["device"]]
        volts = np.asarray(gates[switch["gate"]], float)
        if output_delay and "vx" in (switch["drain"], switch["source"]):
            volts = delayed(volts, output_delay, 1 / parameters["pump_hz"])
        curves = [np.interp(volts, device["vg"], device[name])
                  for name in ("conductance", "c_channel", "c_drain", "c_source")]
        found.append((bank_node(switch["drain"]), bank_node(switch["source"]), *curves))
    return found


# CIRCUIT
def resample(samples, steps):
    """One period of samples on steps points, periodic linear interpolation."""
    samples = np.asarray(samples, float)
    grid = np.arange(steps) * samples.size / steps
    return np.interp(grid, np.arange(samples.size + 1), np.append(samples, samples[0]))


def place(circuit, cards, node, prefix, scale):
    """R, L and C cards on the model's nodes, then the K cards between the inductors placed."""
    for name, a, b, value in cards:
        if name[0] != "k":
            circuit.add(name[0], node(a), node(b), value * scale.get(name, 1.0), name=f"{prefix}.{name}")
    for name, first, second, coupling in cards:
        if name[0] == "k":
            circuit.couple(f"{prefix}.{first}", f"{prefix}.{second}", coupling)


def bonded(cards, board, pad):
    """Whether the package's cards join a board node to a die pad without passing through ground."""
    reached, frontier = {board}, [board]
    while frontier:
        node = frontier.pop()
        for name, a, b, _ in cards:
            if name[0] == "k" or node not in (package_node(a), package_node(b)):
                continue
            other = package_node(b) if package_node(a) == node else package_node(a)
            if other != GROUND and other not in reached:
                reached.add(other)
                frontier.append(other)
    return pad in reached


def build(parameters, state="cw", scale=None, parasitics=True, gyrator=None, output_delay=0.0, steps=STEPS):
    """The whole circulator; scale multiplies ring parts by name, gyrator replaces the bank."""
    scale = scale or {}
    circuit = Circuit(1 / parameters["pump_hz"], steps)

    # board and package
    for board, pad in PADS.items():
        if not bonded(parameters["package"], board, pad):
            raise ValueError(f"the package joins the board's {board} to no die pad {pad}")
    place(circuit, parameters["ring"], ring_node, "ring", scale)
    place(circuit, parameters["package"], package_node, "package", {})
    for port in PORTS:
        circuit.add("r", port, GROUND, Z0)

    if gyrator is not None:
        # The N to infinity bank between the die's pads: S21 = -j and S12 = +j, a gyrator behind a
        # lossless quarter wave, here a C-L-C section at the pump frequency.
        omega = 2 * np.pi * parameters["pump_hz"]
        circuit.add("gyrator", "vx_pad", "gyrator", gyrator / Z0)
        circuit.add("c", "gyrator", GROUND, 1 / (omega * Z0))
        circuit.add("l", "gyrator", "rx_pad", Z0 / omega)
        circuit.add("c", "rx_pad", GROUND, 1 / (omega * Z0))
        for pin, farads in parameters["ring_chip"].items():
            circuit.add("c", PADS[pin], GROUND, farads)
        return circuit

    # die
    pump, table = parameters["pump_hz"], parameters["pins"]
    for pin, node in (("vx", "vx_pad"), ("rx", "rx_pad"), ("decap", "vdd")):
        admittance = complex(np.interp(pump, table["frequency"], table[pin]["real"]),
                             np.interp(pump, table["frequency"], table[pin]["imag"]))
        circuit.add("g", node, "vss", admittance.real)
        circuit.add("c", node, "vss", admittance.imag / (2 * np.pi * pump))

    unit = parameters["mim"]
    for a, b, count in unit["placed"]:
        middle = f"{a}.mim"
        circuit.add("r", bank_node(a), middle, unit["esr"] / count)
        circuit.add("c", middle, bank_node(b), unit["farads"] * count)
    if parasitics:
        for a, b, farads in parameters["capacitors"]:
            circuit.add("c", bank_node(a), bank_node(b), farads)

    for drain, source, conductance, channel, drain_c, source_c in switch_samples(parameters, state, output_delay):
        circuit.add("gt", drain, source, resample(conductance, steps))
        circuit.add("ct", drain, source, resample(channel, steps))
        circuit.add("ct", drain, "vss", resample(drain_c, steps))
        circuit.add("ct", source, "vss", resample(source_c, steps))
    return circuit


# S-PARAMETERS
def drive(solver, frequency, port):
    """Port waves for 1 V of source voltage behind Z0 at port: {port: (direct, image)}.

    The image is the wave at frequency - 2 fp, whose conjugate lies at 2 fp - frequency (at
    frequency = fp, beside the direct term).
    """
    pump = 1 / solver.circuit.period
    times, trajectory = solver.steady(frequency, {port: 1 / Z0})
    waves = {}
    for other in PORTS:
        direct = 2 * solver.phasor(times, trajectory, other, frequency)
        image = 2 * solver.phasor(times, trajectory, other, frequency - 2 * pump)
        waves[other] = (direct - 1 if other == port else direct, image)
    return waves


def figures(solver, frequency):
    tx, ant = drive(solver, frequency, "tx"), drive(solver, frequency, "ant")
    return {
        "isolation_db": -db(tx["rx"][0]),
        "tx_ant_loss_db": -db(tx["ant"][0]),
        "ant_rx_loss_db": -db(ant["rx"][0]),
        "ant_tx_isolation_db": -db(ant["tx"][0]),
        "image_rejection_db": db(tx["ant"][0]) - db(tx["ant"][1]),
        "circulation_db": db(tx["ant"][0]) - db(tx["rx"][0]),
    }


def matrix(solver, frequency):
    """3 x 3 direct S-matrix, ports in PORTS order."""
    result = np.zeros((3, 3), dtype=complex)
    for column, port in enumerate(PORTS):
        waves = drive(solver, frequency, port)
        for row, other in enumerate(PORTS):
            result[row, column] = waves[other][0]
    return result


# ANTENNA MISMATCH
def mismatched_isolation_db(s, reflection):
    """Tx to Rx isolation with a load of reflection G at Ant, from the direct S-matrix.

    S31' = S31 + S21 G S32 / (1 - S22 G)
    """
    s = np.asarray(s, complex)
    if s.shape != (3, 3) or not np.all(np.isfinite(s)):
        raise ValueError(f"the antenna mismatch needs a finite 3 x 3 S-matrix, not {s.shape}")
    s31, s21, s32, s22 = s[2, 0], s[1, 0], s[2, 1], s[1, 1]
    reflection = np.asarray(reflection, complex)
    mismatched = s31 + s21 * reflection * s32 / (1 - s22 * reflection)
    return -20 * np.log10(np.maximum(np.abs(mismatched), 1e-15))


def antenna_mismatch(s, vswr, phases_degrees=None):
    """(worst, median) isolation in dB over the phase of an Ant load at vswr, |G| = (VSWR - 1) / (VSWR + 1)."""
    if not (np.isfinite(vswr) and vswr >= 1):
        raise ValueError(f"a VSWR of {vswr} is not a load")
    if phases_degrees is None:
        phases_degrees = np.arange(0, 360, PHASE_STEP_DEGREES)
    reflection = (vswr - 1) / (vswr + 1) * np.exp(1j * np.radians(np.asarray(phases_degrees, float)))
    isolation = mismatched_isolation_db(s, reflection)
    return float(np.min(isolation)), float(np.median(isolation))


def harmonic_network(circuit, harmonics=HARMONICS):
    """The same circuit for the harmonic-transfer solver, which the noise estimate uses."""
    net = Network(1 / circuit.period, harmonics)
    makers = {"r": resistor, "c": capacitor, "l": inductor, "g": conductance}
    grouped = set()
    for members, inductance in circuit.inductance():
        net.coupled([circuit.elements[k][1:3] for k in members], inductance)
        grouped.update(members)

    terminations = {}
    for element, (kind, a, b, value) in enumerate(circuit.elements):
        if element in grouped:
            continue
        if kind == "r" and a in PORTS and b == GROUND and value == Z0:
            terminations[a] = resistor(value)
        elif kind in makers:
            net.branch(a, b, makers[kind](value))
        elif kind == "gt":
            net.switch(a, b, value)
        elif kind == "ct":
            net.switch(a, b, np.zeros(value.size), value)
        else:
            raise ValueError(f"the noise estimate has no {kind}")
    net.reduce(PORTS)
    net.terminations = terminations
    for port, admittance in terminations.items():
        net.branch(port, GROUND, admittance)
    return net


# NOISE
def noise_figure_db(net, base_hz, source="ant", load="rx"):
    """Noise figure from source to load at 290 K, an estimate.

    Every resistive branch gives 4kT Re(Y) at each harmonic, uncorrelated, and a switch gives a
    cyclostationary current whose harmonic covariance is 4kT times the Toeplitz matrix of g(t),
    so noise folded from every harmonic reaches the load. Only the source's noise at the signal
    frequency counts as input noise, and the load's own resistor is left out.
    """
    nodes, total = net.matrix(base_hz)
    size = 2 * net.harmonics + 1
    unit = np.zeros(len(nodes) * size, dtype=complex)
    unit[nodes.index(load) * size + net.harmonics] = 1
    transfer = np.linalg.solve(total.T, unit)

    def row(node):
        if node == GROUND:
            return np.zeros(size, dtype=complex)
        start = nodes.index(node) * size
        return transfer[start:start + size]

    frequencies = net.frequencies(base_hz)
    added, source_part = 0.0, 0.0
    for a, b, admittance in net.branches:
        weight = np.abs(row(a) - row(b)) ** 2 * np.real(admittance(frequencies))
        if admittance is net.terminations[source]:
            source_part = weight[net.harmonics]
            added += weight.sum() - weight[net.harmonics]
        elif admittance is not net.terminations[load]:
            added += weight.sum()
    for a, b, conductance, _ in net.switches:
        if np.any(conductance):
            difference = row(a) - row(b)
            covariance = toeplitz(fourier(conductance, net.harmonics), net.harmonics)
            added += float(np.real(difference @ covariance @ np.conj(difference)))
    if source_part <= 0:
        raise ValueError(f"no noise of the {source} port reaches {load}")
    return 10 * np.log10((source_part + added) / source_part)
