import os
import sys

import numpy as np

from measure import waves
from measure.phases import crossings

INPUT = "v(clkp)"
SUPPLY = ["v(vdd)", "v(vss)", "v(vdd_board)"]

# stage: input periods in one output period, and its outputs with their phase in quarter periods
STAGES = {
    "8": (2, {"v(i8)": 0, "v(q8)": 1, "v(i8b)": 2, "v(q8b)": 3}),
    "4": (4, {"v(i4)": 0, "v(q4)": 1, "v(i4b)": 2, "v(q4b)": 3}),
}
OUTPUTS = [name for _, outputs in STAGES.values() for name in outputs]
COLUMNS = [INPUT, *OUTPUTS, *SUPPLY]

SETTLE = 3e-9  # start-up from the .ic state, left out of every figure
MIN_PERIODS = 8  # whole periods of the slowest output in the window


class MeasureError(Exception):
    pass


def rises(time, values, level, start, stop):
    found, _ = crossings(time, values, level)
    return found[(found >= start) & (found < stop)]


def divide_errors(reference, output, ratio, start, stop):
    """Output periods that do not hold exactly ratio input rises.

    The partial periods at either end of the window may hold fewer. An output that stalls
    counts once for every stall, wherever it lies.
    """
    bounds = np.concatenate(([start], output, [stop]))
    counts = np.histogram(reference, bounds)[0]
    errors = int(np.count_nonzero(counts[1:-1] != ratio))
    ends = counts[[0, -1]] if output.size else counts[:1]
    return errors + int(np.count_nonzero(ends > ratio))


def wrap(degrees):
    """degrees folded into (-180, 180]"""
    return degrees - 360 * np.ceil(degrees / 360 - 0.5)


def quadrature(reference_rises, other_rises, quarter, period, stop):
    """Phase of each rise of an output after each rise of the reference output, less quarter x 90 degrees."""
    errors = []
    for start in reference_rises[reference_rises + period <= stop]:
        later = other_rises[other_rises >= start]
        if not later.size:
            raise MeasureError(f"no rise {quarter} quarter periods after the reference rise at {start * 1e9:.3f} ns")
        errors.append(wrap((later[0] - start) / period * 360 - 90 * quarter))
    return errors


def mid_phase_swings(time, values, rails, level, start, stop):
    """High less low level, each read halfway between its crossings, over the rails there."""
    up, down = crossings(time, values, level)
    up = up[(up >= start) & (up < stop)]
    down = down[(down >= start) & (down < stop)]
    found = []
    for rise in up:
        fall = down[down > rise]
        if not fall.size:
            break
        following = up[up > fall[0]]
        if not following.size:
            break
        high, low = (rise + fall[0]) / 2, (fall[0] + following[0]) / 2
        found.append((np.interp(high, time, values) - np.interp(low, time, values)) / np.interp(high, time, rails))
    if not found:
        raise MeasureError("an output has no whole period in the window, so its swing cannot be read")
    return found


def analyse(time, columns, settle=SETTLE):
    start, stop = time[0] + settle, time[-1]
    board = float(np.median(columns["v(vdd_board)"]))
    if board <= 0:
        raise MeasureError("the board supply is not positive")
    reference = rises(time, columns[INPUT], board / 2, start, stop)
    if reference.size < 2:
        raise MeasureError("the input clock does not toggle in the window")
    input_period = float(np.median(np.diff(reference)))
    slowest = max(ratio for ratio, _ in STAGES.values())
    if (stop - start) < MIN_PERIODS * slowest * input_period:
        raise MeasureError(f"the window of {(stop - start) * 1e9:.2f} ns holds fewer than {MIN_PERIODS} output periods")

    # The die's rails move together against the board's ground as the bank commutates, so every
    # output is read against the die's own vss.
    inside = (time >= start) & (time <= stop)
    supply = float(np.median(columns["v(vdd)"][inside] - columns["v(vss)"][inside]))
    if supply <= 0:
        raise MeasureError("the die supply is not positive")
    local = {name: columns[name] - columns["v(vss)"] for name in OUTPUTS}
    rails = columns["v(vdd)"] - columns["v(vss)"]

    figures = {"divide_errors": 0}
    swings = []
    worst = {}
    for stage, (ratio, outputs) in STAGES.items():
        period = ratio * input_period
        found = {name: rises(time, local[name], supply / 2, start, stop) for name in outputs}
        for name in outputs:
            figures["divide_errors"] += divide_errors(reference, found[name], ratio, start, stop)

        # SWING AT MID-PHASE
        for name in outputs:
            swings += mid_phase_swings(time, local[name], rails, supply / 2, start, stop)

        # QUADRATURE AGAINST THE I OUTPUT
        first = next(name for name, quarter in outputs.items() if quarter == 0)
        errors = []
        for name, quarter in outputs.items():
            if quarter:
                errors += quadrature(found[first], found[name], quarter, period, stop)
        if not errors:
            raise MeasureError(f"{first} has no whole period in the window, so its quadrature cannot be read")
        worst[stage] = float(np.max(np.abs(errors)))

    figures["swing_min_pct"] = 100 * min(swings)
    figures["quadrature8_deg"] = worst["8"]
    figures["quadrature4_deg"] = worst["4"]
    figures["quadrature_error_deg"] = max(worst.values())
    figures["input_mhz"] = 1e-6 / input_period
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("divider: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        time, columns = waves.read(os.path.join(folder, "divider.txt"), COLUMNS)
        figures = analyse(time, columns)
    except (waves.WaveformError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
