import numpy as np
import pytest

from model import blocks, circulator, netlist, report
from model.harmonic import Network
from model.periodic import GROUND, Circuit, Solver

PUMP = 433.92e6
Z0 = 50.0
RING = "tests/cases/model_ring.sp"
PACKAGE = "tests/cases/model_package.sp"


def commutated(paths, stagger, steps=1024, on_ohms=0.5, farads=200e-12):
    """Two-port of an ideal staggered bank, ports a (input set) and b (output set) at 50 ohm."""
    circuit = Circuit(1 / PUMP, steps)
    phase = (np.arange(steps) + 0.5) / steps * paths
    for k in range(paths):
        circuit.add("gt", "a", f"p{k}", (((phase - k) % paths) < 1) / on_ohms + 1e-9)
        circuit.add("gt", "b", f"p{k}", (((phase - k - stagger) % paths) < 1) / on_ohms + 1e-9)
        circuit.add("c", f"p{k}", GROUND, farads)
    circuit.add("r", "a", GROUND, Z0)
    circuit.add("r", "b", GROUND, Z0)
    solver = Solver(circuit)
    result = np.zeros((2, 2), dtype=complex)
    for column, port in enumerate("ab"):
        times, trajectory = solver.steady(PUMP, {port: 1 / Z0})
        for row, other in enumerate("ab"):
            result[row, column] = 2 * solver.phasor(times, trajectory, other, PUMP) - (other == port)
    return result


# STAGGERED NETWORK
def test_many_paths_make_a_gyrator():
    s = commutated(32, 8)
    assert abs(s[1, 0]) > 0.97 and abs(s[0, 1]) > 0.97
    assert abs(s[0, 0]) < 0.03 and abs(s[1, 1]) < 0.03
    assert s[1, 0] / s[0, 1] == pytest.approx(-1, abs=0.01)


def test_eight_paths_lose_the_harmonic_conversion():
    # (sin(pi/8) / (pi/8))^2 = 0.950 for ideal switches, less the 1 ohm of the two switches in series
    s = commutated(8, 2)
    assert 0.93 < abs(s[1, 0]) < 0.95


def test_zero_stagger_is_reciprocal():
    s = commutated(8, 0)
    assert s[1, 0] == pytest.approx(s[0, 1], abs=1e-9)
    assert abs(s[1, 0]) > 0.9


def test_opposite_stagger_transposes():
    forward, backward = commutated(8, 2), commutated(8, -2)
    assert backward == pytest.approx(forward.T, abs=1e-9)
    assert abs(forward[1, 0] - forward[0, 1]) > 1.5


# COUPLED INDUCTORS
def periodic_transformer(coupling, reversed_secondary=False, steps=64):
    """Open-circuit voltage at s over the voltage at p for a current driven into p."""
    circuit = Circuit(1 / PUMP, steps)
    circuit.add("l", "p", GROUND, 10e-9, name="primary")
    circuit.add("l", *((GROUND, "s") if reversed_secondary else ("s", GROUND)), 40e-9, name="secondary")
    circuit.couple("primary", "secondary", coupling)
    solver = Solver(circuit)
    times, trajectory = solver.steady(PUMP, {"p": 1.0})
    return solver.phasor(times, trajectory, "s", PUMP) / solver.phasor(times, trajectory, "p", PUMP)


def phasors(net, injections):
    """Node voltages at the pump frequency of a harmonic network driven there by currents ({node: amps})."""
    nodes, total = net.matrix(PUMP)
    size = 2 * net.harmonics + 1
    drive = np.zeros(total.shape[0], dtype=complex)
    for node, amps in injections.items():
        drive[nodes.index(node) * size + net.harmonics] = amps
    volts = np.linalg.solve(total, drive)
    return {node: volts[k * size + net.harmonics] for k, node in enumerate(nodes)}


def harmonic_transformer(coupling, reversed_secondary=False):
    net = Network(PUMP, 1)
    mutual = coupling * np.sqrt(10e-9 * 40e-9)
    net.coupled([("p", GROUND), (GROUND, "s") if reversed_secondary else ("s", GROUND)],
                [[10e-9, mutual], [mutual, 40e-9]])
    volts = phasors(net, {"p": 1.0})
    return volts["s"] / volts["p"]


def series_inductance(coupling, opposing):
    """L of 10 nH and 40 nH in series from the impedance in each solver, scaled by its uncoupled value."""
    second = (GROUND, "m") if opposing else ("m", GROUND)
    periodic, harmonic = [], []
    for k in (coupling, 0.0):
        circuit = Circuit(1 / PUMP, 64)
        circuit.add("l", "a", "m", 10e-9, name="first")
        circuit.add("l", *second, 40e-9, name="second")
        circuit.couple("first", "second", k)
        solver = Solver(circuit)
        times, trajectory = solver.steady(PUMP, {"a": 1.0})
        periodic.append(solver.phasor(times, trajectory, "a", PUMP))

        net = Network(PUMP, 1)
        mutual = k * np.sqrt(10e-9 * 40e-9)
        net.coupled([("a", "m"), second], [[10e-9, mutual], [mutual, 40e-9]])
        harmonic.append(phasors(net, {"a": 1.0})["a"])
    return 50e-9 * periodic[0] / periodic[1], 50e-9 * harmonic[0] / harmonic[1]


def test_a_transformer_gives_its_turns_ratio_times_k():
    # 1:2 turns, so the open-circuit ratio is k sqrt(L2 / L1) = 2k
    assert periodic_transformer(0.3) == pytest.approx(0.6, abs=1e-9)
    assert harmonic_transformer(0.3) == pytest.approx(0.6, abs=1e-9)


def test_a_reversed_winding_flips_the_coupling():
    assert periodic_transformer(0.3, reversed_secondary=True) == pytest.approx(-0.6, abs=1e-9)
    assert harmonic_transformer(0.3, reversed_secondary=True) == pytest.approx(-0.6, abs=1e-9)
    assert periodic_transformer(-0.3) == pytest.approx(-0.6, abs=1e-9)


def test_series_aiding_and_opposing():
    # L1 + L2 +- 2M with M = 0.25 sqrt(10n 40n) = 5 nH
    assert series_inductance(0.25, opposing=False) == pytest.approx((60e-9, 60e-9), rel=1e-9)
    assert series_inductance(0.25, opposing=True) == pytest.approx((40e-9, 40e-9), rel=1e-9)


def test_the_noise_network_keeps_the_coupling():
    circuit = Circuit(1 / PUMP, 1024)
    circuit.add("l", "tx", GROUND, 20e-9, name="first")
    circuit.add("l", "rx", GROUND, 20e-9, name="second")
    circuit.couple("first", "second", 0.4)
    for port in circulator.PORTS:
        circuit.add("r", port, GROUND, Z0)
    solver = Solver(circuit)
    periodic = circulator.matrix(solver, PUMP)[2, 0]

    harmonic = 2 * phasors(circulator.harmonic_network(circuit, harmonics=2), {"tx": 1 / Z0})["rx"]
    assert abs(periodic) > 0.1
    assert harmonic == pytest.approx(periodic, rel=1e-3)


def test_coupling_that_cannot_be_built_fails():
    circuit = Circuit(1 / PUMP, 16)
    for name in ("first", "second", "third"):
        circuit.add("l", name, GROUND, 1e-9, name=name)
    circuit.add("r", "first", GROUND, 1.0, name="load")
    for first, second, coupling in (("first", "fourth", 0.1), ("first", "load", 0.1), ("first", "first", 0.1),
                                    ("first", "second", 1.0), ("first", "second", -1.5)):
        with pytest.raises(ValueError):
            circuit.couple(first, second, coupling)
    circuit.couple("first", "second", 0.9)
    with pytest.raises(ValueError):
        circuit.couple("second", "first", 0.2)

    # each pair below 1, but together the inductance matrix is not positive definite
    circuit.couple("first", "third", 0.9)
    circuit.couple("second", "third", -0.9)
    with pytest.raises(ValueError, match="positive definite"):
        Solver(circuit)


def test_k_cards_are_read():
    text = (".param coupling=0.25\n.subckt pair a b\nla a 0 1n\nlb b 0 2n\n"
            "kab la lb {coupling}\n.ends pair\n")
    _, cards = netlist.passives(text, "pair")
    assert ("kab", "la", "lb", 0.25) in cards


@pytest.mark.parametrize("card", ["kab la lx 0.25", "kab la ra 0.25", "kab la la 0.25", "kab la lb 1",
                                  "kab la lb -1.2", "kab la lb", "kab la lb 0.2 0.3", "kab la lb {unknown}"])
def test_garbled_k_cards_fail(card):
    text = f".subckt pair a b\nla a 0 1n\nlb b 0 2n\nra a b 1\n{card}\n.ends pair\n"
    with pytest.raises(netlist.NetlistError):
        netlist.passives(text, "pair")


# BOARD AND PACKAGE
def lossless(cards):
    # resistors of the losses taken out
    return [card if card[0][0] != "r" else (card[0], card[1], card[2], 1e-9) for card in cards]


def test_the_ring_reads_the_bond_from_the_package():
    cards = blocks.board(RING, PACKAGE)
    values = {name: value for name, _, _, value in cards["ring"]}
    assert values["l1"] == pytest.approx(17.34e-9) and values["l3"] == pytest.approx(17.34e-9)
    assert values["l2"] == pytest.approx(18.34e-9)
    assert ("kvx", "lvx", "lvss1", 0.1) in cards["package"]
    assert cards["ring_chip"] == {"vx": pytest.approx(1.270e-12), "rx": pytest.approx(1.312e-12)}


def test_the_ring_alone_lacks_the_bond():
    with pytest.raises(netlist.NetlistError, match="rf_bond_l"):
        netlist.passives(open(RING).read(), "ring")


def test_a_missing_board_file_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.board(RING, str(tmp_path / "package.sp"))
    with pytest.raises(OSError):
        blocks.board(str(tmp_path / "ring.sp"), PACKAGE)


def test_a_package_with_a_bank_ground_is_refused(tmp_path):
    old = tmp_path / "package.sp"
    old.write_text(open(PACKAGE).read().replace("rx rx_pad gnd_det", "rx rx_pad gnd_bank"))
    with pytest.raises(blocks.BlockError, match="ports"):
        blocks.board(RING, str(old))


def test_bank_nets_land_on_the_die():
    assert circulator.bank_node("vx") == "vx_pad"
    assert circulator.bank_node("rx") == "rx_pad"
    assert circulator.bank_node("gout3") == "vss"
    assert circulator.bank_node("vss") == "vss"
    assert circulator.bank_node("path2") == "path2"
    with pytest.raises(ValueError, match="gnd_bank"):
        circulator.bank_node("gnd_bank")


def test_pads_without_bonds_fail():
    cards = blocks.board(RING, PACKAGE)
    parameters = {"pump_hz": PUMP, "ring": cards["ring"], "ring_chip": cards["ring_chip"],
                  "package": [card for card in cards["package"] if card[0] not in ("rrx", "lrx", "krx")]}
    with pytest.raises(ValueError, match="rx_pad"):
        circulator.build(parameters, gyrator=1, steps=64)


def test_ideal_gyrator_behind_the_bonds_circulates():
    cards = blocks.board(RING, PACKAGE)
    parameters = {"pump_hz": PUMP, "ring": lossless(cards["ring"]), "package": lossless(cards["package"]),
                  "ring_chip": cards["ring_chip"]}
    results = [circulator.figures(Solver(circulator.build(parameters, gyrator=sign, steps=256)), PUMP) for sign in (1, -1)]
    forward, backward = sorted(results, key=lambda result: result["circulation_db"], reverse=True)
    # The bond between the board's end capacitor and the pad leaves the section short of an exact
    # C-L-C, so the null is about 31 dB here and not the 50 dB of a ring without bonds.
    assert forward["isolation_db"] > 25 and forward["tx_ant_loss_db"] < 0.05
    # the other sign sends Tx to Rx instead
    assert backward["isolation_db"] < 0.1 and backward["tx_ant_loss_db"] > 20


def gate_waves(stagger, samples=256):
    slot = (np.arange(samples) + 0.5) / samples * 8
    found = {}
    for k in range(8):
        found[f"swin{k}"] = (1.2 * ((slot - k) % 8 < 1)).tolist()
        found[f"swout{k}"] = (1.2 * ((slot - k - stagger) % 8 < 1)).tolist()
    return found


def pin(farads):
    return {"real": [1e-6, 1e-6], "imag": [2 * np.pi * 1e6 * farads, 2 * np.pi * 1e10 * farads]}


def ideal_bank(cards):
    """Parameters of an eight-path bank of 4 ohm switches with its bottom plates on vss, behind the package."""
    return {
        "pump_hz": PUMP, "vdd": 1.2, **cards,
        "pins": {"frequency": [1e6, 1e10], "vx": pin(0.3e-12), "rx": pin(0.3e-12), "decap": pin(100e-12)},
        "mim": {"farads": 29.8e-12 / 22, "esr": 2.2, "placed": [[f"path{k}", "vss", 22] for k in range(8)]},
        "capacitors": [["path0", "vss", 50e-15]],
        "switches": [{"drain": "rx", "gate": f"swin{k}", "source": f"path{k}", "device": "device0"} for k in range(8)]
        + [{"drain": "vx", "gate": f"swout{k}", "source": f"path{k}", "device": "device0"} for k in range(8)],
        "devices": {"device0": {"vg": [0, 0.4, 0.8, 1.2], "conductance": [1e-9, 1e-9, 0.25, 0.25],
                                "c_channel": [0, 0, 0, 0], "c_drain": [0.5e-12] * 4, "c_source": [0.05e-12] * 4}},
        "gates": {"cw": gate_waves(2), "ccw": gate_waves(-2), "rec": gate_waves(0)},
    }


def test_a_bank_behind_coupled_bonds_solves_and_circulates():
    parameters = ideal_bank(blocks.board(RING, PACKAGE))
    circuit = circulator.build(parameters, state="cw", steps=512)
    assert len(circuit.couplings) == 5
    clockwise = circulator.figures(Solver(circuit), PUMP)
    counter = circulator.figures(Solver(circulator.build(parameters, state="ccw", steps=512)), PUMP)
    assert clockwise["isolation_db"] > 15 and clockwise["tx_ant_loss_db"] < 3
    assert counter["isolation_db"] < 6

    network = circulator.harmonic_network(circuit, harmonics=20)
    assert len(network.groups) == 4  # vdd pair, vx with two vss bonds, rx, detector ground
    assert 0 < circulator.noise_figure_db(network, PUMP) < 10


def test_the_ring_parts_are_the_seven_of_the_deck():
    cards = blocks.board("benches/ring.sp", "benches/package.sp")
    assert {name for name, *_ in cards["ring"] if name[0] in "lc"} == set(circulator.RING_PARTS)


# ANTENNA MISMATCH
IDEAL = np.array([[0, 0, -1j], [-1j, 0, 0], [0, -1j, 0]])


def test_an_ideal_circulator_isolates_by_the_return_loss():
    # |S31'| = |G|, so the isolation is -20 log10 |G| at every phase
    for vswr, isolation in ((1.5, 13.979), (2.0, 9.542)):
        worst, median = circulator.antenna_mismatch(IDEAL, vswr)
        assert worst == pytest.approx(isolation, abs=1e-3)
        assert median == pytest.approx(isolation, abs=1e-3)


def test_the_worst_phase_is_found_in_either_order():
    # |0.1 + G / (1 - 0.5 G)| peaks at phase 0 with 0.1 + 0.2 / 0.9, so 9.837 dB
    s = np.array([[0, 0, 0], [1, 0.5, 0], [0.1, 1, 0]], complex)
    phases = np.arange(0, 360, 5)
    for order in (phases, phases[::-1], np.roll(phases, 31)):
        worst, _ = circulator.antenna_mismatch(s, 1.5, order)
        assert worst == pytest.approx(9.837, abs=1e-3)


def test_the_median_is_over_phase():
    # |0.1 + 0.2 exp(j phi)|^2 = 0.05 + 0.04 cos phi, whose median over phase is 0.05
    s = np.array([[0, 0, 0], [1, 0, 0], [0.1, 1, 0]], complex)
    worst, median = circulator.antenna_mismatch(s, 1.5)
    assert worst == pytest.approx(10.458, abs=1e-3)
    assert median == pytest.approx(13.010, abs=1e-3)


def test_a_matched_antenna_leaves_the_isolation():
    s = np.array([[0, 0, 0], [1, 0.3, 0], [0.01, 1, 0]], complex)
    assert circulator.mismatched_isolation_db(s, 0) == pytest.approx(40.0)
    assert circulator.antenna_mismatch(s, 1.0) == pytest.approx((40.0, 40.0))


def test_a_garbled_mismatch_input_fails():
    with pytest.raises(ValueError):
        circulator.antenna_mismatch(IDEAL, 0.5)
    with pytest.raises(ValueError):
        circulator.antenna_mismatch(IDEAL[:2, :2], 1.5)
    with pytest.raises(ValueError):
        circulator.antenna_mismatch(np.full((3, 3), np.nan), 1.5)


# NETLIST VALUES
def test_numbers_and_expressions():
    assert netlist.number("18.34n") == pytest.approx(18.34e-9)
    assert netlist.number("433.92meg") == pytest.approx(433.92e6)
    assert netlist.evaluate("{6.283185307*433.92meg*l/30}", {"l": 18.34e-9}) == pytest.approx(1.6667, abs=1e-4)
    with pytest.raises(netlist.NetlistError):
        netlist.evaluate("{unknown*2}", {})
    with pytest.raises(netlist.NetlistError):
        netlist.evaluate("{__import__('os')}", {})


def test_a_ring_with_a_transistor_is_refused():
    text = ".subckt ring a b\nl1 a b 1n\nm1 a b 0 0 nmos\n.ends ring\n"
    with pytest.raises(netlist.NetlistError):
        netlist.passives(text, "ring")


# PARAMETER FILE
def test_missing_parameters_fail(tmp_path):
    assert report.main([str(tmp_path / "parameters.json")]) == 1


def test_truncated_parameters_fail():
    assert report.main(["tests/cases/model_truncated.json"]) == 1


def test_garbled_parameters_fail():
    with pytest.raises(report.ParameterError, match="garbled table"):
        report.load("tests/cases/model_garbled.json")
    assert report.main(["tests/cases/model_garbled.json"]) == 1
