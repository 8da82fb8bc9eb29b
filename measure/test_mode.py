"""Detector readings in each test-mode state, as the controller steps them, with the Tx drive on and off."""

import argparse
import os
import sys

import numpy as np

from . import phasor, waves

CODES = ("00", "11", "01", "10")  # passive, reciprocal, clockwise, counter-clockwise
NAMES = dict(zip(CODES, ("passive", "reciprocal", "clockwise", "counter_clockwise")))
SEQUENCE = CODES + ("00", "11", "01")  # the Tx-on pass, then the Tx-off pass as far as it is read
TX_ON = range(0, 4)
TX_OFF = {"11": 5, "01": 6}  # position in SEQUENCE of each Tx-off reading
SETTLE_PERIODS = 11  # from the start of a state to its reading
READ_PERIODS = 4
GLITCH = 1e-9  # a code held for less is a transition, not a state
LATENCY_PERIODS = 1  # the normal-mode code may stand this long after test rises


def states(time, mode1, mode0, threshold, after):
    """[(code, start, end)] of the mode code after the time after, glitches dropped."""
    keep = time >= after
    time, bits = time[keep], [(np.asarray(mode1)[keep] > threshold).astype(int), (np.asarray(mode0)[keep] > threshold).astype(int)]
    codes = bits[0] * 2 + bits[1]
    edges = np.flatnonzero(np.diff(codes)) + 1
    starts, ends = np.r_[0, edges], np.r_[edges, len(codes) - 1]
    found = []
    for first, last in zip(starts, ends):
        code = f"{codes[first] >> 1}{codes[first] & 1}"
        if time[last] - time[first] < GLITCH:
            continue
        if found and found[-1][0] == code:
            found[-1] = (code, found[-1][1], time[last])
        else:
            found.append((code, time[first], time[last]))
    return found


def mode_errors(found):
    """States of the expected sequence that were missed or came in the wrong order."""
    seen = [code for code, _, _ in found[:len(SEQUENCE)]]
    return sum(1 for n, code in enumerate(SEQUENCE) if n >= len(seen) or seen[n] != code)


def window(state, run_end):
    """(start, stop) of the reading in a state (code, start, end), which must still hold at its stop."""
    _, begin, end = state
    start = begin + SETTLE_PERIODS / phasor.F0
    stop = start + READ_PERIODS / phasor.F0
    if stop > run_end or (end < run_end and stop > end):
        raise waves.WaveformError(f"state {state[0]} from {begin * 1e9:.2f} ns ends before its reading")
    return start, stop


def reading(time, values, state):
    """Mean over the reading window of a state."""
    start, stop = window(state, time[-1])
    grid, sampled = waves.resample(time, values, start, stop, READ_PERIODS * phasor.POINTS)
    return float(np.mean(sampled))


def amplitude(time, values, state):
    """Peak amplitude at 433.92 MHz over the reading window of a state."""
    start, _ = window(state, time[-1])
    return abs(phasor.phasor(time, values, start, READ_PERIODS))


def figures(time, columns, vdd):
    test_high = time[np.argmax(columns["v(test)"] > vdd / 2)] if np.any(columns["v(test)"] > vdd / 2) else None
    if test_high is None:
        raise waves.WaveformError("test never rose")
    found = states(time, columns["v(mode1)"], columns["v(mode0)"], vdd / 2, test_high)
    # The controller takes test at its next clock, so the normal-mode code can stand briefly.
    if found and found[0][0] != SEQUENCE[0] and found[0][2] - test_high < LATENCY_PERIODS / phasor.F0:
        found = found[1:]
    result = {"mode_errors": mode_errors(found)}
    if result["mode_errors"]:
        return result, found
    on = {code: found[n] for n, code in zip(TX_ON, CODES)}
    det = {code: reading(time, columns["v(det)"], state) for code, state in on.items()}
    offset = {code: reading(time, columns["v(det)"], found[n]) for code, n in TX_OFF.items()}
    rx = {code: amplitude(time, columns["v(rx)"], state) for code, state in on.items()}
    incident = amplitude(time, columns["v(src)"], on["11"]) / 2
    result["detector_step_mv"] = 1e3 * (det["11"] - det["01"])
    result["reversal_db"] = 20 * np.log10(rx["10"] / rx["01"])
    result["screen"] = (det["01"] - offset["01"]) / (det["11"] - offset["11"])
    # a square-law reading scales with |S31|^2, so the screen and the reciprocal S31 give the isolation
    if result["screen"] > 0:
        result["screen_isolation_db"] = -10 * np.log10(result["screen"]) - 20 * np.log10(rx["11"] / incident)
    for code in CODES:
        result[f"reading_{NAMES[code]}_mv"] = 1e3 * det[code]
    for code in TX_OFF:
        result[f"offset_{NAMES[code]}_mv"] = 1e3 * offset[code]
    return result, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.test_mode")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd):
        print("error: no supply voltage given (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 1
    try:
        time, columns = waves.read(os.path.join(args.folder, "test_mode.txt"), ["v(src)", "v(test)", "v(mode1)", "v(mode0)", "v(det)", "v(rx)"])
        result, found = figures(time, columns, args.vdd)
    except waves.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code, start, end in found:
        print(f"state {code} from {start * 1e9:.2f} ns to {end * 1e9:.2f} ns")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
