"""Phasors at 433.92 MHz and its harmonics over whole periods."""

import numpy as np

from . import waves

F0 = 433.92e6
POINTS = 1024  # per period
HARMONICS = 32  # fitted together, up to 13.9 GHz, because rx carries the switching at 16 x 433.92 MHz
TREND = 2  # polynomial order fitted alongside


def phasor(time, values, start, periods, harmonic=1):
    """Complex peak amplitude of the harmonic over the whole periods that begin at start.

    The harmonics are fitted by least squares together with a quadratic trend. A settling DC
    level is not orthogonal to the sines over a window, so a plain DFT would leak it into every
    harmonic.
    """
    if periods < 1 or int(periods) != periods:
        raise ValueError("a window must hold a whole number of periods")
    if not 1 <= harmonic <= HARMONICS:
        raise ValueError(f"harmonic {harmonic} is not fitted")
    grid, sampled = waves.resample(time, values, start, start + periods / F0, int(periods) * POINTS)
    centred = (grid - grid.mean()) * F0
    columns = [centred ** order for order in range(TREND + 1)]
    for k in range(1, HARMONICS + 1):
        columns += [np.cos(2 * np.pi * k * F0 * grid), np.sin(2 * np.pi * k * F0 * grid)]
    fit = np.linalg.lstsq(np.array(columns).T, sampled, rcond=None)[0]
    cosine, sine = fit[TREND + 2 * harmonic - 1], fit[TREND + 2 * harmonic]
    return cosine - 1j * sine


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
