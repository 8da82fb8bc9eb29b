"""The screen against isolation from the error model, with the output set's timing as the fault.

For each corner's parameters the output set is delayed in steps, which moves the clockwise
isolation down from its nominal value, and the screen that a square-law detector at rx would
give on the die's rx pad is taken beside it: at 433.92 MHz alone, and over every harmonic that the model holds.
"""

import argparse
import sys

import numpy as np

from . import circulator, report
from .periodic import Solver

DELAYS_PS = (0, 10, 20, 30, 40, 60, 80, 100, 130, 160)


def sweep(parameters):
    pump = parameters["pump_hz"]
    _, reference, reference_all = report.rx_for_tx(Solver(circulator.build(parameters, state="rec")), pump)
    rows = []
    for delay in DELAYS_PS:
        clockwise = Solver(circulator.build(parameters, state="cw", output_delay=delay * 1e-12))
        rx, pad, all_harmonics = report.rx_for_tx(clockwise, pump)
        rows.append((delay, -circulator.db(rx), abs(pad) ** 2 / abs(reference) ** 2, all_harmonics / reference_all))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.calibration")
    parser.add_argument("parameters", nargs="+", help="parameters.json of each corner")
    parser.add_argument("--plot", help="PNG of screen against isolation")
    args = parser.parse_args(argv)
    try:
        sets = report.load_all(args.parameters)
    except report.ParameterError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    curves = {parameters.get("corner") or path: sweep(parameters) for path, parameters in zip(args.parameters, sets)}
    print("corner,output_delay_ps,isolation_db,screen_f0,screen_all_harmonics")
    for corner, rows in curves.items():
        for delay, isolation, screen_f0, screen_all in rows:
            print(f"{corner},{delay},{isolation:.2f},{screen_f0:.5f},{screen_all:.5f}")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(5.5, 3.6))
        for corner, rows in curves.items():
            rows = np.array(sorted(rows, key=lambda row: row[1]))
            line, = axes.semilogy(rows[:, 1], rows[:, 3], marker="o", markersize=3, label=f"{corner}, all harmonics")
            axes.semilogy(rows[:, 1], rows[:, 2], linestyle="--", color=line.get_color(), label=f"{corner}, 433.92 MHz")
        axes.set_xlabel("Tx to Rx isolation (dB)")
        axes.set_ylabel("screen")
        axes.axvline(20, color="grey", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6)
        axes.set_title("Screen against isolation, error model, output set delayed", fontsize=8)
        figure.tight_layout()
        figure.savefig(args.plot, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
