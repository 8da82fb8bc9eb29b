"""Clock feedthrough at Ant and Rx, supply power, on-chip supply droop and supply bounce with no RF drive."""

import argparse
import os
import sys

import numpy as np
from scipy.integrate import trapezoid

from . import phasor, waves

HARMONICS = {"Ant": range(1, 9), "Rx": range(1, 17)}  # up to 3.47 GHz at Ant and 6.94 GHz at Rx
BOUNCE_HARMONIC = 8
WINDOW_PERIODS = 2
SETTLED_RELATIVE = 0.02
SETTLED_FLOOR = 1e-5  # volts, -87 dBm, 42 dB under the feedthrough limit


class UnsettledError(Exception):
    pass


def worst(values):
    """(key, value) of the largest value."""
    if not values:
        raise ValueError("nothing to pick from")
    key = max(values, key=values.get)
    return key, values[key]


def settled(time, volts, harmonic, place):
    """Phasor of the harmonic over the last window, checked against the window before it."""
    last = time[-1] - WINDOW_PERIODS / phasor.F0
    earlier = last - WINDOW_PERIODS / phasor.F0
    now = phasor.phasor(time, volts, last, WINDOW_PERIODS, harmonic)
    before = phasor.phasor(time, volts, earlier, WINDOW_PERIODS, harmonic)
    if abs(now - before) > SETTLED_RELATIVE * abs(now) + SETTLED_FLOOR:
        raise UnsettledError(f"harmonic {harmonic} {place} moved by {abs(now - before):.2e} V between the two windows")
    return now


def feedthrough(time, volts, port="Ant"):
    """{harmonic: dBm into 50 ohm} over the last window, for the harmonics read at port."""
    return {harmonic: phasor.dbm(settled(time, volts, harmonic, f"at {port}")) for harmonic in HARMONICS[port]}


def bounce_mv(time, volts, place):
    """Peak amplitude at 8 x 433.92 MHz over the last window, in mV."""
    return 1e3 * abs(settled(time, volts, BOUNCE_HARMONIC, place))


def power_mw(time, supply_volts, supply_amps):
    """Mean power drawn from the supply over the last two windows, in mW."""
    start = time[-1] - 2 * WINDOW_PERIODS / phasor.F0
    if start < time[0]:
        raise waves.WaveformError("the run is shorter than two windows")
    inside = time >= start
    watts = supply_volts[inside] * supply_amps[inside]
    # ngspice gives the current into the source's positive node, so a load draws negative current
    return -1e3 * float(trapezoid(watts, time[inside]) / (time[-1] - time[inside][0]))


def droop_mv(time, board_volts, die_vdd, die_vss, test):
    """Largest fall of the die's supply below the board's, in mV, from the first rise of test on."""
    high = test > 0.5 * np.max(board_volts)
    if not np.any(high):
        raise waves.WaveformError("test never rose, so the passive state and the rise of run are missing")
    inside = time >= time[np.argmax(high)]
    return 1e3 * float(np.max(board_volts[inside] - (die_vdd[inside] - die_vss[inside])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.quiet")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        # Rx is read at the board's port, where the bond wire and the ring's end capacitor have
        # already filtered the higher harmonics, so never at the die pad rx_pad.
        names = ["v(ant)", "v(rx)", "v(vdd)", "v(vss)", "v(vdd_board)", "i(vdd)", "v(test)"]
        time, columns = waves.read(os.path.join(args.folder, "quiet.txt"), names)
        harmonic, level = worst(feedthrough(time, columns["v(ant)"], "Ant"))
        rx_levels = feedthrough(time, columns["v(rx)"], "Rx")
        rx_harmonic, rx_level = worst(rx_levels)
        power = power_mw(time, columns["v(vdd_board)"], columns["i(vdd)"])
        droop = droop_mv(time, columns["v(vdd_board)"], columns["v(vdd)"], columns["v(vss)"], columns["v(test)"])
        bounce = bounce_mv(time, columns["v(vdd)"] - columns["v(vss)"], "of the die's supply")
        ground_bounce = bounce_mv(time, columns["v(vss)"], "of the die's ground")
    except (waves.WaveformError, UnsettledError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"feedthrough_dbm = {level:.2f}")
    print(f"feedthrough_harmonic = {harmonic}")
    print(f"feedthrough_rx_dbm = {rx_level:.2f}")
    print(f"feedthrough_rx_harmonic = {rx_harmonic}")
    print(f"feedthrough_rx_8_dbm = {rx_levels[8]:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"droop_mv = {droop:.2f}")
    print(f"bounce_8_mv = {bounce:.2f}")
    print(f"ground_bounce_8_mv = {ground_bounce:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
