"""Direct and image S-parameters at 433.92 MHz from a cosine drive and a sine drive.

A port wave of the commutated network is b = S a + S' a* + b0, where b0 is the clock feedthrough
at 433.92 MHz. One transient holds three parts: no drive, a cosine drive, then a sine drive. Each
part is read over two successive windows at its end (b0 over the last periods before the drive
leaves zero), and the two readings must agree. Waves are in volts referred to 50 ohm
(a = Vs/2 at the driven port, b = V - Vs/2 there and b = V at a terminated port).
"""

import argparse
import os
import sys

import numpy as np
import skrf

from . import phasor, waves

PORTS = ("tx", "ant", "rx")

# PRINTED FIGURES
# Each figure names its terms as (port, 0 for S or 1 for S') and is formed from their levels in
# dB. Settling is judged on exactly these terms, so a term that no figure prints cannot void a run.
FIGURES = {
    "tx": {
        "tx_ant_loss_db": ([("ant", 0)], lambda ant: -ant),
        "isolation_db": ([("rx", 0)], lambda rx: -rx),
        "image_rejection_db": ([("ant", 0), ("ant", 1)], lambda direct, image: direct - image),
        "circulation_db": ([("ant", 0), ("rx", 0)], lambda ant, rx: ant - rx),
        "tx_return_loss_db": ([("tx", 0)], lambda tx: -tx),
    },
    "ant": {
        "ant_rx_loss_db": ([("rx", 0)], lambda rx: -rx),
        "ant_tx_isolation_db": ([("tx", 0)], lambda tx: -tx),
        "ant_return_loss_db": ([("ant", 0)], lambda ant: -ant),
    },
}
TERMS = {drive: list(dict.fromkeys(term for terms, _ in table.values() for term in terms))
         for drive, table in FIGURES.items()}

# WINDOWS AND SETTLING
QUIET_PERIODS = 2
WINDOW_PERIODS = 2
SETTLED_RELATIVE = 0.02
SETTLED_FLOOR = 2e-4
QUIET_FRACTION = 1e-6  # of the drive's peak, where the quiet part ends


class UnsettledError(Exception):
    pass


def port_waves(time, columns, drive, start, periods):
    """(a, {port: b}) over one window, for a drive at port drive fed from the node src."""
    source = phasor.phasor(time, columns["v(src)"], start, periods)
    b = {}
    for port in PORTS:
        volts = phasor.phasor(time, columns[f"v({port})"], start, periods)
        b[port] = volts - source / 2 if port == drive else volts
    return source / 2, b


def parts(time, source):
    """([two quiet window starts], [first drive's two window starts], [second drive's two window starts]).

    The first drive is taken to be steady from the first whole period at the amplitude of the
    last. The second drive begins at the first later period whose phase has left the first
    drive's by more than half a degree.
    """
    on = phasor.drive_start(time, source)
    period = 1 / phasor.F0
    starts = on + period * np.arange(int((time[-1] - on) / period))
    cycles = np.array([phasor.phasor(time, source, start, 1) for start in starts])
    if len(cycles) < 2:
        raise waves.WaveformError("the drive lasts less than two periods")
    full = np.flatnonzero(np.abs(cycles) >= 0.999 * np.abs(cycles[-1]))[0]
    moved = np.flatnonzero(np.abs(np.angle(cycles[full:] / cycles[full])) > np.radians(0.5))
    # The quiet windows end where the drive first leaves zero at all, not at the on time above,
    # because a ramped drive is already 1% up there.
    silent = phasor.drive_start(time, source, QUIET_FRACTION)
    quiet = [silent - 2 * QUIET_PERIODS * period, silent - QUIET_PERIODS * period]
    if quiet[0] < time[0] or not len(moved):
        raise waves.WaveformError("the run does not hold two quiet windows and two drives of different phase")
    change = starts[full + moved[0]]
    span = WINDOW_PERIODS * period
    first = [change - period - 2 * span, change - period - span]
    second = [time[-1] - 2 * span, time[-1] - span]
    if first[0] < starts[full] or second[0] < change:
        raise waves.WaveformError("a drive is too short for two windows")
    return quiet, first, second


def solve(a1, b1, a2, b2):
    """{port: (S, S')} from two drives a1 and a2, feedthrough already taken out."""
    matrix = np.array([[a1, np.conj(a1)], [a2, np.conj(a2)]])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(a1) * abs(a2):
        raise ValueError("the two drives are not in quadrature, so direct and image terms cannot be separated")
    return {port: tuple(np.linalg.solve(matrix, [b1[port], b2[port]])) for port in b1}


def measure(time, columns, drive):
    """{port: (S, S')} from one transient, checked for settling."""
    quiet, first, second = parts(time, columns["v(src)"])
    before, b0 = (port_waves(time, columns, drive, start, QUIET_PERIODS)[1] for start in quiet)
    a_full = port_waves(time, columns, drive, first[1], WINDOW_PERIODS)[0]

    # b0 enters every S as b0 / a, so its floor is the drives' floor taken to volts
    for port in PORTS:
        change = abs(b0[port] - before[port])
        if change > SETTLED_RELATIVE * abs(b0[port]) + SETTLED_FLOOR * abs(a_full):
            raise UnsettledError(f"the feedthrough b0 at {port} moved by {change:.2e} V between the two quiet windows")

    def corrected(start):
        a, b = port_waves(time, columns, drive, start, WINDOW_PERIODS)
        return a, {port: b[port] - b0[port] for port in PORTS}

    earlier, later = (solve(*corrected(one), *corrected(two)) for one, two in zip(first, second))
    for port, term in TERMS[drive]:
        change = abs(earlier[port][term] - later[port][term])
        if change > SETTLED_RELATIVE * abs(later[port][term]) + SETTLED_FLOOR:
            raise UnsettledError(f"S{'' if term == 0 else chr(39)} at {port} moved by {change:.2e} between the two windows")
    return later


def db(value):
    return float(skrf.mathFunctions.complex_2_db(max(abs(value), 1e-12)))


def figures(result, drive):
    if drive not in FIGURES:
        raise ValueError(f"no figures for a drive at {drive}")
    return {name: rule(*(db(result[port][term]) for port, term in terms))
            for name, (terms, rule) in FIGURES[drive].items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.sparams")
    parser.add_argument("--drive", choices=("tx", "ant"), required=True)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    names = ["v(src)"] + [f"v({port})" for port in PORTS]
    try:
        time, columns = waves.read(os.path.join(args.folder, "sparams.txt"), names)
        result = measure(time, columns, args.drive)
    except (waves.WaveformError, UnsettledError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result, args.drive).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
