import re

import numpy as np
import pytest

from measure import phases
from synthetic import settling
from synthetic import write as synthetic_write

CASES = "tests/cases"
PERIOD = phases.PERIOD
SLOT = phases.SLOT
EDGE = 30e-12
VDD = 1.2

# the bench order: cw, then ccw, then rec
SEGMENTS = [("cw", 2, (0, 1)), ("ccw", 6, (1, 0)), ("rec", 0, (0, 0))]
STOPS = [3.2 * PERIOD, 6.4 * PERIOD, 9.6 * PERIOD]


def trapezoid(centres, widths, stop):
    """Breakpoints of 0-to-VDD pulses whose half-VDD crossings sit at centre -/+ width/2."""
    times, values = [0.0], [0.0]
    for centre, width in sorted(zip(centres, widths)):
        rise, fall = centre - width / 2, centre + width / 2
        if rise - EDGE <= times[-1] or fall + EDGE >= stop:
            continue
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


def synthetic(width=262e-12, narrow=None, skews=None, order=None, current=-5e-3, disturb=(0.0, 0.0)):
    """Gate waveforms of the three staggers; narrow = {path: width}, skews = {name: {path: error}}.

    current is the supply current, a number or an array on the returned time grid. disturb is
    (extra width, time constant) of every output pulse after a stagger change, and of every input
    pulse from t = 0.
    """
    narrow = narrow or {}
    skews = skews or {}
    order = order or list(range(8))
    stop = STOPS[-1]
    waves = {}
    for k in range(8):
        centres = np.arange(-1, 11) * PERIOD + k * SLOT + 100e-12
        widths = settling(centres, [(-PERIOD, narrow.get(k, width))], 0.0, disturb)
        waves[phases.INPUTS[k]] = trapezoid(centres, widths, stop)
    for k in range(8):
        centres, widths = [], []
        start = 0.0
        for (name, offset, _), end in zip(SEGMENTS, STOPS):
            base = np.arange(-1, 11) * PERIOD + order[k] * SLOT + 100e-12 + offset * SLOT + skews.get(name, {}).get(k, 0.0)
            keep = (base > start + 200e-12) & (base < end - 200e-12)
            centres += list(base[keep])
            widths += list(settling(base[keep] - start, [(-PERIOD, width)], 0.0, disturb))
            start = end
        waves[phases.OUTPUTS[k]] = trapezoid(centres, widths, stop)
    for n, name in enumerate(phases.CONTROLS):
        times, values = [0.0], [VDD * SEGMENTS[0][2][n]]
        for (_, _, code), change in zip(SEGMENTS[1:], STOPS[:-1]):
            times += [change - EDGE / 2, change + EDGE / 2]
            values += [values[-1], VDD * code[n]]
        times.append(stop)
        values.append(values[-1])
        waves[name] = (np.array(times), np.array(values))
    grid = np.unique(np.round(np.concatenate([times for times, _ in waves.values()]), 17))
    columns = {name: np.interp(grid, times, values) for name, (times, values) in waves.items()}
    columns["v(vdd_board)"] = np.full(grid.size, VDD)
    columns["i(vdd)"] = current(grid) if callable(current) else np.full(grid.size, current)
    return grid, columns


def write(path, time, columns):
    synthetic_write(path, time, {name: columns[name] for name in phases.COLUMNS})


def sweep(threshold, points=None):
    """Replica sweep whose current per square is exponential in the gate and crosses 100 nA at threshold."""
    gate = np.arange(0, 1.0005, 0.002) if points is None else points
    return gate, phases.THRESHOLD_CURRENT * np.exp((gate - threshold) / 0.045)


def write_sweep(path, gate, per_square):
    synthetic_write(path, gate, {"per_square": per_square})


def test_known_widths_gaps_skews_and_power():
    time, columns = synthetic(narrow={3: 259e-12}, skews={"cw": {5: 3e-12}, "ccw": {2: -4e-12}, "rec": {1: 1e-12}})
    figures = phases.analyse(time, columns, VDD / 2)
    assert figures["width_min_ps"] == pytest.approx(259, abs=0.05)
    assert figures["width_max_ps"] == pytest.approx(262, abs=0.05)
    assert figures["width_spread_ps"] == pytest.approx(3, abs=0.05)
    assert figures["gap_min_ps"] == pytest.approx((SLOT - 262e-12) * 1e12 - 4, abs=0.05)
    assert figures["gap_max_ps"] == pytest.approx((SLOT - 262e-12) * 1e12 + 4, abs=0.05)
    assert figures["skew_cw_ps"] == pytest.approx(3, abs=0.05)
    assert figures["skew_ccw_ps"] == pytest.approx(-4, abs=0.05)
    assert figures["skew_rec_ps"] == pytest.approx(1, abs=0.05)
    assert figures["skew_worst_ps"] == pytest.approx(4, abs=0.05)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("cw, ccw", [(-6e-12, 2e-12), (2e-12, -6e-12)])
def test_worst_skew_either_order(cw, ccw):
    time, columns = synthetic(skews={"cw": {4: cw}, "ccw": {6: ccw}})
    figures = phases.analyse(time, columns, VDD / 2)
    assert figures["skew_cw_ps"] == pytest.approx(cw * 1e12, abs=0.05)
    assert figures["skew_ccw_ps"] == pytest.approx(ccw * 1e12, abs=0.05)
    assert figures["skew_worst_ps"] == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("narrow, expected", [({0: 255e-12, 6: 258e-12}, 255), ({0: 258e-12, 6: 255e-12}, 255)])
def test_narrowest_either_order(narrow, expected):
    figures = phases.analyse(*synthetic(narrow=narrow), VDD / 2)
    assert figures["width_min_ps"] == pytest.approx(expected, abs=0.05)
    assert figures["width_spread_ps"] == pytest.approx(262 - expected, abs=0.05)


def test_output_set_a_slot_late():
    time, columns = synthetic(skews={name: {k: SLOT for k in range(8)} for name in ("cw", "ccw", "rec")})
    figures = phases.analyse(time, columns, VDD / 2)
    assert figures["skew_cw_ps"] == pytest.approx(SLOT * 1e12, abs=0.05)
    assert figures["skew_rec_ps"] == pytest.approx(SLOT * 1e12, abs=0.05)


def test_error_beyond_half_a_period_wraps():
    time, columns = synthetic(skews={"cw": {k: 5 * SLOT for k in range(8)}})
    assert phases.analyse(time, columns, VDD / 2)["skew_cw_ps"] == pytest.approx(-3 * SLOT * 1e12, abs=0.05)


def test_phases_out_of_order_fail():
    with pytest.raises(phases.MeasureError):
        phases.analyse(*synthetic(order=[0, 2, 1, 3, 4, 5, 6, 7]), VDD / 2)


def test_inverted_gate_fails():
    time, columns = synthetic()
    columns[phases.INPUTS[4]] = VDD - columns[phases.INPUTS[4]]
    with pytest.raises(phases.MeasureError):
        phases.analyse(time, columns, VDD / 2)


def test_missing_stagger_fails():
    time, columns = synthetic()
    columns["v(stagger1)"] = np.zeros(time.size)
    with pytest.raises(phases.MeasureError):
        phases.analyse(time, columns, VDD / 2)


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    write(tmp_path / "gates.txt", *synthetic())
    write_sweep(tmp_path / "switch.txt", *sweep(0.43))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phases.main() == 0
    lines = capsys.readouterr().out.splitlines()
    expected = ["switch_threshold_v", "level_v", *phases.analyse(*synthetic(), 0.33)]
    assert sorted(line.split(" = ")[0] for line in lines) == sorted(expected)


@pytest.mark.parametrize("case", [None, "phases_truncated.txt", "phases_garbled.txt", "phases_short.txt"])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, case):
    write_sweep(tmp_path / "switch.txt", *sweep(0.43))
    if case:
        (tmp_path / "gates.txt").write_text(open(f"{CASES}/{case}").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phases.main() == 1
    assert capsys.readouterr().out == ""


# SWITCH THRESHOLD
@pytest.mark.parametrize("threshold", [0.412, 0.521])
def test_threshold_of_a_known_sweep(threshold):
    assert phases.threshold(*sweep(threshold)) == pytest.approx(threshold, abs=1e-4)


def test_threshold_between_coarse_points():
    gate, per_square = sweep(0.4567, np.arange(0, 1.0001, 0.05))
    assert phases.threshold(gate, per_square) == pytest.approx(0.4567, abs=1e-4)


@pytest.mark.parametrize("threshold", [1.5, -0.2])
def test_sweep_that_does_not_cross_fails(threshold):
    with pytest.raises(phases.MeasureError):
        phases.threshold(*sweep(threshold))


def test_sweep_with_no_current_below_threshold_fails():
    gate, per_square = sweep(0.43)
    per_square[gate < 0.43] = 0.0
    with pytest.raises(phases.MeasureError):
        phases.threshold(gate, per_square)


def test_gates_are_read_below_the_threshold():
    # a 30 ps edge over 1.2 V puts the crossing at 0.33 V 6.75 ps outside the half-supply one
    time, columns = synthetic(narrow={3: 259e-12}, skews={"cw": {5: 3e-12}})
    figures = phases.analyse(time, columns, 0.33)
    wider = 2 * EDGE * (VDD / 2 - 0.33) / VDD * 1e12
    assert figures["width_max_ps"] == pytest.approx(262 + wider, abs=0.05)
    assert figures["width_min_ps"] == pytest.approx(259 + wider, abs=0.05)
    assert figures["gap_min_ps"] == pytest.approx((SLOT - 262e-12) * 1e12 - wider - 3, abs=0.05)
    assert figures["skew_cw_ps"] == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize("threshold", [0.43, 0.5])
def test_main_reads_at_threshold_less_a_tenth(tmp_path, monkeypatch, capsys, threshold):
    write(tmp_path / "gates.txt", *synthetic())
    write_sweep(tmp_path / "switch.txt", *sweep(threshold))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phases.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    level = threshold - 0.1
    assert float(printed["switch_threshold_v"]) == pytest.approx(threshold, abs=1e-3)
    assert float(printed["level_v"]) == pytest.approx(level, abs=1e-3)
    assert float(printed["width_max_ps"]) == pytest.approx(262 + 2 * EDGE * (VDD / 2 - level) / VDD * 1e12, abs=0.01)


@pytest.mark.parametrize("case", [None, "switch_garbled.txt", "switch_truncated.txt"])
def test_bad_sweep_fails(tmp_path, monkeypatch, capsys, case):
    write(tmp_path / "gates.txt", *synthetic())
    if case:
        (tmp_path / "switch.txt").write_text(open(f"{CASES}/{case}").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phases.main() == 1
    assert capsys.readouterr().out == ""


def test_level_outside_the_supply_fails():
    with pytest.raises(phases.MeasureError):
        phases.analyse(*synthetic(), -0.05)


def test_replica_matches_the_bank_switch():
    deck = open("benches/phase_gen.sp").read()
    bank = open("xschem/bank.sch").read()
    switches = set(re.findall(r"name=Msw(?:in|out)\d l=(\S+) w=(\S+) ng=(\d+)", bank))
    assert len(switches) == 1
    length, width, fingers = switches.pop()
    assert re.search(rf"\.param switch_w={width} switch_l={length}\n", deck)
    assert re.search(rf"^Xreplica .* sg13_lv_nmos w={{switch_w}} l={{switch_l}} ng={fingers}$", deck, re.M)


# SETTLING
def test_widths_are_read_once_settled():
    # every pulse is 12 ps wide when a stagger starts and settles with 0.3 ns, so an early window reads wide
    figures = phases.analyse(*synthetic(disturb=(12e-12, 0.3e-9)), VDD / 2)
    assert figures["width_max_ps"] == pytest.approx(262, abs=0.05)
    assert figures["gap_min_ps"] == pytest.approx((SLOT - 262e-12) * 1e12, abs=0.05)


def test_power_is_averaged_over_settled_windows():
    # 5, 6 and 4 mA after the three stagger changes and 20 mA of start-up, each settling with 0.3 ns
    def current(time):
        return settling(time, [(0.0, -5e-3), (STOPS[0], -6e-3), (STOPS[1], -4e-3)], 0.3e-9, (-20e-3, 0.3e-9))

    figures = phases.analyse(*synthetic(current=current), VDD / 2)
    assert figures["power_mw"] == pytest.approx(VDD * 5, rel=1e-3)


def test_stagger_glitch_at_a_change_is_not_a_segment():
    # 01 to 10 with stagger0 falling 30 ps before stagger1 rises shows 00 for 30 ps
    time = np.arange(0, 10e-9, 5e-12)
    stagger0 = np.where(time < 4e-9, VDD, 0.0)
    stagger1 = np.where((time >= 4.03e-9) & (time < 8e-9), VDD, 0.0)
    found = phases.segments(time, stagger1, stagger0, VDD / 2)
    assert [segment[0] for segment in found] == ["cw", "ccw", "rec"]
    assert found[2][2] == pytest.approx(8e-9, abs=6e-12)


def test_stagger_held_past_the_glitch_time_counts():
    time = np.arange(0, 10e-9, 5e-12)
    stagger0 = np.where(time < 4e-9, VDD, 0.0)
    stagger1 = np.where((time >= 4.3e-9) & (time < 8e-9), VDD, 0.0)
    with pytest.raises(phases.MeasureError):
        phases.segments(time, stagger1, stagger0, VDD / 2)
