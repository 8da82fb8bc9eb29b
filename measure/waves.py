"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import numpy as np


class WaveformError(Exception):
    pass


def read(path, names=None):
    """Return (time, {name: values}) from a wrdata file; names, if given, must all be present."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if len(header) < 2 or not rows:
        raise WaveformError(f"{path} holds no waveform")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path} has a line of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path} has a line that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path} has time running backwards or repeated")
    columns = {name.lower(): data[:, n] for n, name in enumerate(header) if n}
    for name in names or []:
        if name.lower() not in columns:
            raise WaveformError(f"{path} has no column {name}")
    return time, columns


def resample(time, values, start, stop, points):
    """Values on a uniform grid of points samples over [start, stop), by linear interpolation."""
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)
