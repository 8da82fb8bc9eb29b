import numpy as np
import pytest

from model import circulator, netlist, report
from model.periodic import GROUND, Circuit, Solver

PUMP = 433.92e6
Z0 = 50.0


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


# RING
def lossless_ring():
    ring_text = open("benches/ring.sp").read()
    _, parts = netlist.passives(ring_text, "ring")
    values = netlist.parameters(ring_text)
    # resistors of the ring's losses taken out
    parts = [part if part[0][0] != "r" else (part[0], part[1], part[2], 1e-9) for part in parts]
    return {"pump_hz": PUMP, "ring": parts, "package": [],
            "ring_chip": {"vx": values["ring_vx_chip"], "rx": values["ring_rx_chip"]}}


def test_ideal_gyrator_in_a_lossless_ring_circulates():
    parameters = lossless_ring()
    results = [circulator.figures(Solver(circulator.build(parameters, gyrator=sign, steps=256)), PUMP) for sign in (1, -1)]
    forward, backward = sorted(results, key=lambda result: result["circulation_db"], reverse=True)
    assert forward["isolation_db"] > 50 and forward["tx_ant_loss_db"] < 0.01
    # the other sign sends Tx to Rx instead
    assert backward["isolation_db"] < 0.1 and backward["tx_ant_loss_db"] > 30


def test_the_ring_parts_are_the_seven_of_the_deck():
    _, parts = netlist.passives(open("benches/ring.sp").read(), "ring")
    assert {name for name, *_ in parts if name[0] in "lc"} == set(circulator.RING_PARTS)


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
