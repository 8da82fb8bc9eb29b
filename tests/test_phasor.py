import numpy as np
import pytest

from measure import phasor

F0 = phasor.F0


def test_known_phasor_with_a_settling_level():
    time = np.arange(0, 20e-9, 1e-12)
    values = 0.1 * np.cos(2 * np.pi * F0 * time - 0.5) + 0.02 * np.sin(6 * np.pi * F0 * time) + 0.3 * np.exp(-time / 6e-9)
    first = phasor.phasor(time, values, 5e-9, 2)
    assert abs(first - 0.1 * np.exp(-0.5j)) < 2e-4
    assert abs(phasor.phasor(time, values, 5e-9, 2, 3) - (-0.02j)) < 2e-4
    assert abs(phasor.phasor(time, values, 5e-9, 2, 2)) < 2e-4


def test_sign_of_the_quadrature_term():
    time = np.arange(0, 10e-9, 1e-12)
    assert abs(phasor.phasor(time, np.sin(2 * np.pi * F0 * time), 1e-9, 2) - (-1j)) < 1e-6
    assert abs(phasor.phasor(time, -np.sin(2 * np.pi * F0 * time), 1e-9, 2) - 1j) < 1e-6


def test_windows_and_harmonics_are_checked():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        phasor.phasor(time, np.zeros_like(time), 1e-9, 1.5)
    with pytest.raises(ValueError):
        phasor.phasor(time, np.zeros_like(time), 1e-9, 1, phasor.HARMONICS + 1)


def test_dbm():
    assert phasor.dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)
    assert phasor.dbm(0.2) == pytest.approx(phasor.dbm(0.1) + 6.02, abs=0.01)
