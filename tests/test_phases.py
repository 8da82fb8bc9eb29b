import numpy as np
import pytest

from measure import phases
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


def synthetic(width=262e-12, narrow=None, skews=None, order=None, current=-5e-3):
    """Gate waveforms of the three staggers; narrow = {path: width}, skews = {name: {path: error}}."""
    narrow = narrow or {}
    skews = skews or {}
    order = order or list(range(8))
    stop = STOPS[-1]
    waves = {}
    for k in range(8):
        centres = np.arange(-1, 11) * PERIOD + k * SLOT + 100e-12
        waves[phases.INPUTS[k]] = trapezoid(centres, [narrow.get(k, width)] * len(centres), stop)
    for k in range(8):
        centres, widths = [], []
        start = 0.0
        for (name, offset, _), end in zip(SEGMENTS, STOPS):
            base = np.arange(-1, 11) * PERIOD + order[k] * SLOT + 100e-12 + offset * SLOT + skews.get(name, {}).get(k, 0.0)
            keep = (base > start + 200e-12) & (base < end - 200e-12)
            centres += list(base[keep])
            widths += [width] * int(keep.sum())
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
    columns["v(vdd)"] = np.full(grid.size, VDD)
    columns["i(vdd)"] = np.full(grid.size, current)
    return grid, columns


def write(path, time, columns):
    synthetic_write(path, time, {name: columns[name] for name in phases.COLUMNS})


def test_known_widths_gaps_skews_and_power():
    time, columns = synthetic(narrow={3: 259e-12}, skews={"cw": {5: 3e-12}, "ccw": {2: -4e-12}, "rec": {1: 1e-12}})
    figures = phases.analyse(time, columns)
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
    figures = phases.analyse(time, columns)
    assert figures["skew_cw_ps"] == pytest.approx(cw * 1e12, abs=0.05)
    assert figures["skew_ccw_ps"] == pytest.approx(ccw * 1e12, abs=0.05)
    assert figures["skew_worst_ps"] == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("narrow, expected", [({0: 255e-12, 6: 258e-12}, 255), ({0: 258e-12, 6: 255e-12}, 255)])
def test_narrowest_either_order(narrow, expected):
    figures = phases.analyse(*synthetic(narrow=narrow))
    assert figures["width_min_ps"] == pytest.approx(expected, abs=0.05)
    assert figures["width_spread_ps"] == pytest.approx(262 - expected, abs=0.05)


def test_output_set_a_slot_late():
    time, columns = synthetic(skews={name: {k: SLOT for k in range(8)} for name in ("cw", "ccw", "rec")})
    figures = phases.analyse(time, columns)
    assert figures["skew_cw_ps"] == pytest.approx(SLOT * 1e12, abs=0.05)
    assert figures["skew_rec_ps"] == pytest.approx(SLOT * 1e12, abs=0.05)


def test_error_beyond_half_a_period_wraps():
    time, columns = synthetic(skews={"cw": {k: 5 * SLOT for k in range(8)}})
    assert phases.analyse(time, columns)["skew_cw_ps"] == pytest.approx(-3 * SLOT * 1e12, abs=0.05)


def test_phases_out_of_order_fail():
    with pytest.raises(phases.MeasureError):
        phases.analyse(*synthetic(order=[0, 2, 1, 3, 4, 5, 6, 7]))


def test_inverted_gate_fails():
    time, columns = synthetic()
    columns[phases.INPUTS[4]] = VDD - columns[phases.INPUTS[4]]
    with pytest.raises(phases.MeasureError):
        phases.analyse(time, columns)


def test_missing_stagger_fails():
    time, columns = synthetic()
    columns["v(stagger1)"] = np.zeros(time.size)
    with pytest.raises(phases.MeasureError):
        phases.analyse(time, columns)


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    write(tmp_path / "gates.txt", *synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phases.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert sorted(line.split(" = ")[0] for line in lines) == sorted(phases.analyse(*synthetic()))


@pytest.mark.parametrize("case", [None, "phases_truncated.txt", "phases_garbled.txt", "phases_short.txt"])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, case):
    if case:
        (tmp_path / "gates.txt").write_text(open(f"{CASES}/{case}").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phases.main() == 1
    assert capsys.readouterr().out == ""
