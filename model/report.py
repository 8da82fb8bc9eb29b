"""Figures of the error model from the parameters that the block simulations wrote."""

import json
import os
import sys

import numpy as np

from . import circulator
from .periodic import Solver

BAND_HZ = np.linspace(433.05e6, 434.79e6, 7)  # ISM band
TOLERANCE = 0.02  # ring parts
VSWRS = (1.5, 2.0)  # Ant load
REQUIRED = ("pump_hz", "ring", "ring_chip", "package", "pins", "mim", "capacitors", "switches", "devices", "gates")


class ParameterError(Exception):
    pass


def load(path):
    try:
        with open(path) as stream:
            parameters = json.load(stream)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path} holds no parameter table")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    missing = [pin for pin in ("vx", "rx", "decap") if pin not in parameters["pins"]]
    if missing:
        raise ParameterError(f"{path} lacks the admittance of {', '.join(missing)}")
    for state in ("cw", "ccw", "rec"):
        gates = parameters["gates"].get(state)
        if not gates or {switch["gate"] for switch in parameters["switches"]} - set(gates):
            raise ParameterError(f"{path} lacks gate waveforms of the {state} state")
    for name, table in parameters["devices"].items():
        lengths = {len(table[key]) for key in ("vg", "conductance", "c_channel", "c_drain", "c_source")}
        if len(lengths) != 1 or not np.all(np.diff(table["vg"]) > 0):
            raise ParameterError(f"{path} has a garbled table for {name}")
    if not np.all(np.isfinite(parameters["mim"]["farads"])) or parameters["mim"]["farads"] <= 0:
        raise ParameterError(f"{path} has no usable MIM capacitance")
    return parameters


def load_all(paths):
    return [load(path) for path in paths]


def solver(parameters, **options):
    return Solver(circulator.build(parameters, **options))


def rx_for_tx(solver_, frequency):
    """(wave at the Rx port, wave at the detector's input, mean square there) for a Tx drive, from one solve.

    The detector sits on the die's rx pad, one bond from the Rx port. The mean square is averaged
    over the drive's phase, so it holds every harmonic at the pad.
    """
    times, trajectory = solver_.steady(frequency, {"tx": 1 / circulator.Z0})
    pad = circulator.PADS["rx"]
    port = 2 * solver_.phasor(times, trajectory, "rx", frequency)
    detector = 2 * solver_.phasor(times, trajectory, pad, frequency)
    return port, detector, float(np.mean(np.abs(trajectory[:, solver_.index[pad]]) ** 2) / 2)


def figures(parameters):
    pump = parameters["pump_hz"]
    clockwise = solver(parameters, state="cw")
    found = circulator.figures(clockwise, pump)

    counter = solver(parameters, state="ccw")
    reciprocal = solver(parameters, state="rec")
    rx_cw, pad_cw, all_cw = rx_for_tx(clockwise, pump)
    rx_ccw, _, _ = rx_for_tx(counter, pump)
    _, pad_rec, all_rec = rx_for_tx(reciprocal, pump)
    found["reversal_db"] = circulator.db(rx_ccw) - circulator.db(rx_cw)
    found["screen_f0"] = abs(pad_cw) ** 2 / abs(pad_rec) ** 2
    found["screen_all_harmonics"] = all_cw / all_rec

    scattering = circulator.matrix(clockwise, pump)
    for vswr in VSWRS:
        label = f"{vswr:g}".replace(".", "p")
        worst, median = circulator.antenna_mismatch(scattering, vswr)
        found[f"isolation_vswr{label}_worst_db"] = worst
        found[f"isolation_vswr{label}_median_db"] = median

    band = [circulator.figures(clockwise, frequency) for frequency in BAND_HZ]
    for frequency, result in zip(BAND_HZ, band):
        found[f"isolation_{frequency / 1e3:.0f}khz_db"] = result["isolation_db"]
    found["isolation_band_min_db"] = min(result["isolation_db"] for result in band)
    found["tx_ant_loss_band_max_db"] = max(result["tx_ant_loss_db"] for result in band)

    for part in circulator.RING_PARTS:
        for sign, label in ((1, "plus"), (-1, "minus")):
            detuned = solver(parameters, state="cw", scale={part: 1 + sign * TOLERANCE})
            found[f"isolation_{part}_{label}2_db"] = circulator.figures(detuned, pump)["isolation_db"]
    found["isolation_tolerance_min_db"] = min(value for key, value in found.items() if key.endswith(("plus2_db", "minus2_db")))

    found["isolation_without_bank_parasitics_db"] = circulator.figures(solver(parameters, parasitics=False), pump)["isolation_db"]
    gyrators = [circulator.figures(solver(parameters, gyrator=sign), pump) for sign in (1, -1)]
    found["gyrator_isolation_db"] = max(gyrators, key=lambda result: result["circulation_db"])["isolation_db"]

    network = circulator.harmonic_network(circulator.build(parameters, state="cw"))
    found["ant_rx_noise_figure_estimate_db"] = circulator.noise_figure_db(network, pump)

    device = next(iter(parameters["devices"].values()))
    found["switch_on_ohms"] = 1 / float(np.interp(parameters["vdd"], device["vg"], device["conductance"]))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "parameters.json")
    try:
        parameters = load(path)
        found = figures(parameters)
    except (ParameterError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
