import os
import sys

import numpy as np

from measure import waves

PERIOD = 4 / 1735.68e6  # i4, 433.92 MHz
SLOT = PERIOD / 8
WINDOW = 2 * PERIOD
SETTLE = PERIOD
GLITCH = 100e-12  # a stagger code held for less is the buffers' skew at a change

INPUTS = [f"v(xbank.swin{k})" for k in range(8)]
OUTPUTS = [f"v(xbank.swout{k})" for k in range(8)]
CONTROLS = ["v(stagger1)", "v(stagger0)"]
SUPPLY = ["v(vdd_board)", "i(vdd)"]
COLUMNS = INPUTS + OUTPUTS + CONTROLS + SUPPLY

# switch threshold: gate voltage for 100 nA per square (W/L) at 50 mV drain to source
THRESHOLD_CURRENT = 100e-9
BELOW_THRESHOLD = 0.1  # the gates are read this far under the threshold
SWEEP = ["per_square"]

# stagger code (stagger1, stagger0): name and output set offset in slots
STAGGERS = {(0, 1): ("cw", 2), (1, 0): ("ccw", 6), (0, 0): ("rec", 0)}


class MeasureError(Exception):
    pass


def crossings(time, values, level):
    """Rising and falling crossing times of level, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = values[edges], values[edges + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[edges + 1]
    return at[rising], at[~rising]


def pulses(time, values, level, start, stop):
    """(rise, fall) pairs of the positive pulses lying wholly in [start, stop]."""
    rises, falls = crossings(time, values, level)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size and later[0] <= stop:
            found.append((rise, later[0]))
    return found


def wrap(delay):
    """delay folded into (-PERIOD/2, PERIOD/2]"""
    return delay - PERIOD * np.ceil(delay / PERIOD - 0.5)


def segments(time, stagger1, stagger0, level):
    """(name, offset, start, stop) for each stretch of one stagger code"""
    codes = 2 * (stagger1 > level) + (stagger0 > level)
    changes = np.flatnonzero(codes[1:] != codes[:-1]) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [len(time) - 1]))
    found = []
    for first, last in zip(starts, stops):
        code = (int(codes[first]) >> 1, int(codes[first]) & 1)
        if code in STAGGERS and time[last] - time[first] >= GLITCH:
            name, offset = STAGGERS[code]
            found.append((name, offset, time[first], time[last]))
    names = [segment[0] for segment in found]
    for name, _ in STAGGERS.values():
        if names.count(name) != 1:
            raise MeasureError(f"stagger {name} appears {names.count(name)} times in the run, not once")
    return found


def gaps(sets):
    """Gaps from each pulse to the next phase's pulse in one set of eight paths."""
    merged = sorted((rise, fall, k) for k, found in enumerate(sets) for rise, fall in found)
    result = []
    for (_, fall, k), (rise, _, following) in zip(merged, merged[1:]):
        if following != (k + 1) % 8:
            raise MeasureError(f"path {following} follows path {k}; the phases are out of order")
        result.append(rise - fall)
    return result


def check_period(found, path):
    rises = np.array([rise for rise, _ in found])
    if rises.size > 1 and np.any(np.abs(np.diff(rises) - PERIOD) > 0.02 * PERIOD):
        raise MeasureError(f"{path} does not pulse once every {PERIOD * 1e9:.4f} ns")


def threshold(gate, per_square):
    """Gate voltage at which the swept replica switch first reaches THRESHOLD_CURRENT per square."""
    above = np.flatnonzero(per_square >= THRESHOLD_CURRENT)
    if not above.size or above[0] == 0:
        raise MeasureError(f"the replica switch does not cross {THRESHOLD_CURRENT * 1e9:.0f} nA per square inside the sweep")
    low, high = above[0] - 1, above[0]
    if per_square[low] <= 0:
        raise MeasureError("the replica switch current is not positive below its threshold")
    # log-linear, because the crossing lies near weak inversion
    share = np.log(THRESHOLD_CURRENT / per_square[low]) / np.log(per_square[high] / per_square[low])
    return float(gate[low] + share * (gate[high] - gate[low]))


def analyse(time, columns, level):
    vdd = float(np.median(columns["v(vdd_board)"]))
    if not 0 < level < vdd:
        raise MeasureError(f"the reading level {level:.3f} V lies outside the supply")
    widths, spacings, power = [], [], []
    skews = {}
    for name, offset, start, stop in segments(time, columns["v(stagger1)"], columns["v(stagger0)"], vdd / 2):
        if stop - WINDOW < start + SETTLE:
            raise MeasureError(f"stagger {name} lasts {(stop - start) * 1e9:.2f} ns, too short to settle and measure")
        window = (stop - WINDOW, stop)
        sets = []
        for names in (INPUTS, OUTPUTS):
            found = [pulses(time, columns[path], level, *window) for path in names]
            for path, pulses_of_path in zip(names, found):
                if not pulses_of_path:
                    raise MeasureError(f"{path} has no whole pulse in the stagger {name} window")
                check_period(pulses_of_path, path)
                widths += [fall - rise for rise, fall in pulses_of_path]
            spacings += gaps(found)
            sets.append(found)
        errors = []
        for inputs, outputs in zip(*sets):
            centres = np.array([(rise + fall) / 2 for rise, fall in inputs])
            for rise, fall in outputs:
                delay = (rise + fall) / 2 - centres - offset * SLOT
                errors.append(wrap(delay[np.argmin(np.abs(delay))]))
        skews[name] = errors[int(np.argmax(np.abs(errors)))]
        inside = (time >= window[0]) & (time <= window[1])
        supply = -columns["v(vdd_board)"][inside] * columns["i(vdd)"][inside]
        power.append(np.trapezoid(supply, time[inside]) / (time[inside][-1] - time[inside][0]))
    worst = max(skews.values(), key=abs)
    return {
        "width_min_ps": min(widths) * 1e12,
        "width_max_ps": max(widths) * 1e12,
        "width_spread_ps": (max(widths) - min(widths)) * 1e12,
        "gap_min_ps": min(spacings) * 1e12,
        "gap_max_ps": max(spacings) * 1e12,
        "skew_cw_ps": skews["cw"] * 1e12,
        "skew_ccw_ps": skews["ccw"] * 1e12,
        "skew_rec_ps": skews["rec"] * 1e12,
        "skew_worst_ps": abs(worst) * 1e12,
        "power_mw": float(np.mean(power)) * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phases: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        gate, sweep = waves.read(os.path.join(folder, "switch.txt"), SWEEP)
        switch_threshold = threshold(gate, sweep["per_square"])
        level = switch_threshold - BELOW_THRESHOLD
        time, columns = waves.read(os.path.join(folder, "gates.txt"), COLUMNS)
        figures = {"switch_threshold_v": switch_threshold, "level_v": level, **analyse(time, columns, level)}
    except (waves.WaveformError, MeasureError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
