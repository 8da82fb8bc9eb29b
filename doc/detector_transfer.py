"""Detector transfer plot from the detector bench swept over its larger input.

Usage: build/venv/bin/python doc/detector_transfer.py RUNS
where RUNS is the spec folder of `make detector-transfer` (build/detector_transfer/spec). Each
run holds 3.5 mV peak and one larger amplitude at rx; the output step between them is
plotted against the difference of their mean squares.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from characteristics import values

OUT = Path(__file__).resolve().parent / "detector_transfer.png"


def read(run):
    found = values(run)
    if "step_mv" not in found:
        raise ValueError(f"{run} printed no step_mv")
    return found


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs = sorted(Path(sys.argv[1], "detector").glob("*_high_*"))
    if not runs:
        print(f"detector_transfer: no swept runs under {sys.argv[1]}", file=sys.stderr)
        return 1
    curves = {}
    for run in runs:
        corner, amplitude = run.name.split("_high_")
        figures = read(run)
        high = float(amplitude.rstrip("m")) * 1e-3
        curves.setdefault(corner, []).append(((high ** 2 - 3.5e-3 ** 2) / 2 * 1e6, figures["step_mv"]))
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, points in sorted(curves.items()):
        points = np.array(sorted(points))
        axis.plot(points[:, 0], points[:, 1], marker="o", markersize=3, label=corner)
    axis.set_xlabel("mean square at rx less that of 3.5 mV peak (mV²)")
    axis.set_ylabel("detector step (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Detector transfer, detector bench (schematic, 50 ohm source)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT, dpi=90)
    for corner, points in sorted(curves.items()):
        print(corner, " ".join(f"{x:.0f}:{y:.1f}" for x, y in sorted(points)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
