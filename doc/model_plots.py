"""Datasheet plots from the error model's parameters at one corner.

Usage: build/venv/bin/python doc/model_plots.py PARAMETERS
where PARAMETERS is the parameters.json that the model bench wrote (in a signoff run, under
build/signoff/circulator/spec/model/typical/). Writes doc/band.png and doc/ring_tolerance.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import circulator, report  # noqa: E402
from model.periodic import Solver  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
SPAN_HZ = np.linspace(423e6, 445e6, 45)
ERRORS = np.linspace(-0.05, 0.05, 11)
LABELS = {"l1": "L1 (vx to tx)", "l2": "L2 (tx to ant)", "l3": "L3 (ant to rx)",
          "cvx": "C at vx", "ctx": "C at tx", "cant": "C at ant", "crx": "C at rx"}


def band(parameters, out):
    solver = Solver(circulator.build(parameters, state="cw"))
    matrices = np.array([circulator.matrix(solver, frequency) for frequency in SPAN_HZ])
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for (row, column), label in (((1, 0), "S21 Tx to Ant"), ((2, 1), "S32 Ant to Rx"), ((2, 0), "S31 Tx to Rx"),
                                 ((0, 1), "S12 Ant to Tx"), ((0, 0), "S11 at Tx")):
        axis.plot(SPAN_HZ / 1e6, 20 * np.log10(np.abs(matrices[:, row, column])), label=label)
    axis.axvspan(433.05, 434.79, color="grey", alpha=0.2, label="ISM band")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB")
    axis.set_ylim(-45, 1)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"S-parameters, clockwise, error model at {parameters.get('corner', '')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tolerance(parameters, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    pump = parameters["pump_hz"]
    for part in circulator.RING_PARTS:
        isolation = [circulator.figures(Solver(circulator.build(parameters, state="cw", scale={part: 1 + error})),
                                        pump)["isolation_db"] for error in ERRORS]
        axis.plot(ERRORS * 100, isolation, marker="o", markersize=3, label=LABELS[part])
    axis.axhline(20, color="black", linewidth=0.8)
    axis.axvspan(-2, 2, color="grey", alpha=0.15)
    axis.set_xlabel("ring part off its value (%)")
    axis.set_ylabel("Tx to Rx isolation (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Isolation against one ring part, error model at {parameters.get('corner', '')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        parameters = report.load(sys.argv[1])
    except report.ParameterError as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    band(parameters, os.path.join(DOC, "band.png"))
    tolerance(parameters, os.path.join(DOC, "ring_tolerance.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
