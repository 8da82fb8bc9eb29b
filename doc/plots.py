"""Datasheet plots from the typical runs of a signoff run of the circulator.

Usage: build/venv/bin/python doc/plots.py RUNS
where RUNS is the folder that holds BENCH/typical for phase_gen, sparams_tx and test_mode
(build/signoff/circulator/spec by default).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import phasor, waves  # noqa: E402

PERIOD = 1 / phasor.F0


def run(runs, bench, name):
    return waves.read(os.path.join(runs, bench, "typical", name))


def phases(runs, out):
    time, columns = run(runs, "phase_gen", "gates.txt")
    # clockwise code until stagger1 rises
    end = time[np.argmax(columns["v(stagger1)"] > columns["v(stagger1)"].max() / 2)]
    start = end - 2 * PERIOD
    inside = (time >= start) & (time < end)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    for side, axis in zip(("swin", "swout"), axes):
        for k in range(8):
            axis.plot((time[inside] - start) * 1e9, columns[f"v(xbank.{side}{k})"][inside] + 1.4 * k, lw=0.8)
        axis.set_ylabel("input set" if side == "swin" else "output set")
        axis.set_yticks([])
    axes[1].set_xlabel("time (ns)")
    figure.suptitle("Switch gates at typical, clockwise code, phase_gen bench (extracted bank)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def ports(runs, out):
    time, columns = run(runs, "sparams_tx", "sparams.txt")
    start = time[-1] - 3 * PERIOD
    inside = time >= start
    figure, axis = plt.subplots(figsize=(7, 3))
    for port, label in (("tx", "Tx"), ("ant", "Ant"), ("rx", "Rx")):
        axis.plot((time[inside] - start) * 1e9, 1e3 * columns[f"v({port})"][inside], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("port voltage (mV)")
    axis.legend(loc="upper right")
    axis.set_title("Tx drive at -10 dBm, clockwise, typical, sparams_tx bench (extracted bank)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def test_mode(runs, out):
    time, columns = run(runs, "test_mode", "test_mode.txt")
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    axes[0].plot(time * 1e9, 1e3 * columns["v(det)"])
    axes[0].set_ylabel("det (mV)")
    code = 2 * (columns["v(mode1)"] > columns["v(mode1)"].max() / 2) + (columns["v(mode0)"] > columns["v(mode0)"].max() / 2)
    axes[1].step(time * 1e9, code, where="post")
    axes[1].set_yticks([0, 1, 2, 3], ["00", "01", "10", "11"])
    axes[1].set_ylabel("mode")
    axes[1].set_xlabel("time (ns)")
    figure.suptitle("Test mode at typical, DWELL = 16, Tx at -10 dBm then off, test_mode bench (extracted bank)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    runs = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/circulator/spec"
    here = os.path.dirname(os.path.abspath(__file__))
    phases(runs, os.path.join(here, "phases.png"))
    ports(runs, os.path.join(here, "ports.png"))
    test_mode(runs, os.path.join(here, "test_mode.png"))
