"""Phasors at 433.92 MHz and its harmonics over whole periods."""

import numpy as np

from . import waves

F0 = 433.92e6
POINTS = 1024  # per period


def phasor(time, values, start, periods, harmonic=1):
    """Complex peak amplitude of the harmonic over the whole periods that begin at start."""
    if periods < 1 or int(periods) != periods:
        raise ValueError("a window must hold a whole number of periods")
    grid, sampled = waves.resample(time, values, start, start + periods / F0, int(periods) * POINTS)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * harmonic * F0 * grid))


def drive_start(time, drive, fraction=0.01):
    """First time at which the drive leaves zero by more than fraction of its peak."""
    peak = np.max(np.abs(drive))
    if peak == 0:
        raise waves.WaveformError("the drive is zero throughout")
    return time[np.argmax(np.abs(drive) > fraction * peak)]


def dbm(amplitude, ohms=50.0):
    """Power of a sine of this peak amplitude into ohms, in dBm."""
    watts = abs(amplitude) ** 2 / (2 * ohms)
    return 10 * np.log10(max(watts, 1e-30) / 1e-3)
