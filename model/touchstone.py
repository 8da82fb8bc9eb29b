"""Touchstone files of the circulator across the ISM band, one for each corner's parameters."""

import argparse
import os
import sys

import numpy as np
import skrf

from . import circulator, report
from .periodic import Solver

BAND_HZ = np.linspace(433.05e6, 434.79e6, 13)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.touchstone")
    parser.add_argument("parameters", nargs="+", help="parameters.json of each corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        sets = report.load_all(args.parameters)
    except report.ParameterError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    for parameters in sets:
        corner = parameters.get("corner") or "unnamed"
        solver = Solver(circulator.build(parameters, state="cw"))
        matrices = np.array([circulator.matrix(solver, frequency) for frequency in BAND_HZ])
        network = skrf.Network(frequency=skrf.Frequency.from_f(BAND_HZ, unit="hz"), s=matrices, z0=circulator.Z0,
                               name=f"circulator_{corner}")
        network.comments = (f"nonreciprocal-ring, clockwise, error model at {corner}; "
                            "ports 1 Tx, 2 Ant, 3 Rx; written by model/touchstone.py")
        network.write_touchstone(os.path.join(args.out, f"circulator_{corner}"))
        print(f"{corner}: isolation {-circulator.db(matrices[len(BAND_HZ) // 2][2, 0]):.2f} dB at 433.92 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
