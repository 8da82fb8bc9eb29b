import numpy as np
import pytest

from measure import divider
from synthetic import write as synthetic_write

CASES = "tests/cases"
VDD = 1.08
FCLK = 1.3 * 1735.68e6
TCLK = 1 / FCLK
EDGE = 30e-12
STOP = 24e-9


def square(rises, falls, low=0.0, high=VDD):
    """Breakpoints of a wave with its mid-level crossings at the given rises and falls."""
    moments = sorted([(t, high) for t in rises] + [(t, low) for t in falls])
    start = low if moments[0][1] == high else high
    times, values = [0.0], [start]
    for moment, level in moments:
        times += [moment - EDGE / 2, moment + EDGE / 2]
        values += [values[-1], level]
    times.append(STOP)
    values.append(values[-1])
    return np.array(times), np.array(values)


def divide(rises, falls):
    """Outputs of an ideal master-slave divider, i toggling on rises and q on falls."""
    i_rises, i_falls = rises[0::2], rises[1::2]
    q_rises, q_falls = falls[0::2], falls[1::2]
    return {"i": (i_rises, i_falls), "ib": (i_falls, i_rises), "q": (q_rises, q_falls), "qb": (q_falls, q_rises)}


def synthetic(missed=None, shifts=None, levels=None, halves=False):
    """Input clock and both stages; missed drops one input period, shifts = {output: {edge: delay}}
    moves every rise or fall of an output, levels = {output: (low, high)}, and halves clocks
    the second stage from the input, as the first."""
    shifts = shifts or {}
    levels = levels or {}
    count = int((STOP - 0.2e-9) / TCLK)
    rises = 0.1e-9 + TCLK * np.arange(count)
    falls = rises + TCLK / 2
    seen = np.ones(count, dtype=bool)
    if missed is not None:
        seen[missed] = False
    stage8 = divide(rises[seen] + 20e-12, falls[seen] + 20e-12)
    if halves:
        stage4 = divide(rises[seen] + 40e-12, falls[seen] + 40e-12)
    else:
        stage4 = divide(stage8["i"][0] + 20e-12, stage8["i"][1] + 20e-12)
    waves = {"v(clkp)": square(rises, falls)}
    for stage, outputs in (("8", stage8), ("4", stage4)):
        for name, (up, down) in outputs.items():
            column = f"v({name[0]}{stage}{name[1:]})"
            moved = shifts.get(column, {})
            waves[column] = square(up + moved.get("rise", 0.0), down + moved.get("fall", 0.0), *levels.get(column, (0.0, VDD)))
    grid = np.unique(np.round(np.concatenate([times for times, _ in waves.values()]), 16))
    columns = {name: np.interp(grid, times, values) for name, (times, values) in waves.items()}
    columns["v(vdd)"] = np.full(grid.size, VDD)
    columns["v(vss)"] = np.zeros(grid.size)
    columns["v(vdd_board)"] = np.full(grid.size, VDD)
    return grid, columns


def degrees(stage_period, delay):
    return delay / stage_period * 360


def write(path, time, columns):
    synthetic_write(path, time, {name: columns[name] for name in divider.COLUMNS})


def test_clean_dividers():
    figures = divider.analyse(*synthetic())
    assert figures["divide_errors"] == 0
    assert figures["swing_min_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["quadrature_error_deg"] == pytest.approx(0, abs=1e-3)
    assert figures["input_mhz"] == pytest.approx(FCLK * 1e-6, rel=1e-6)


def test_known_quadrature_of_each_stage():
    # q8 late by 10 ps is 3.25 degrees of i8, i4b's rise early by 10 ps is 1.62 degrees of i4
    shifts = {"v(q8)": {"rise": 10e-12}, "v(i4b)": {"rise": -10e-12}}
    figures = divider.analyse(*synthetic(shifts=shifts))
    assert figures["quadrature8_deg"] == pytest.approx(degrees(2 * TCLK, 10e-12), abs=1e-3)
    assert figures["quadrature4_deg"] == pytest.approx(degrees(4 * TCLK, 10e-12), abs=1e-3)
    assert figures["quadrature_error_deg"] == pytest.approx(degrees(2 * TCLK, 10e-12), abs=1e-3)
    assert figures["divide_errors"] == 0


def test_falling_edge_is_not_read():
    figures = divider.analyse(*synthetic(shifts={"v(q8b)": {"fall": 15e-12}}))
    assert figures["quadrature_error_deg"] == pytest.approx(0, abs=1e-3)


def test_quadrature_wraps_past_half_a_period():
    # qb8 a quarter period and 10 ps early: its rise follows an i8 rise by 180 degrees less 3.25
    figures = divider.analyse(*synthetic(shifts={"v(q8b)": {"rise": -TCLK / 2 - 10e-12, "fall": -TCLK / 2 - 10e-12}}))
    assert figures["quadrature8_deg"] == pytest.approx(90 + degrees(2 * TCLK, 10e-12), abs=1e-3)


def test_missed_input_period_is_one_wrong_period_of_every_output():
    assert divider.analyse(*synthetic(missed=20))["divide_errors"] == 8


def test_second_stage_dividing_by_two_fails_every_period():
    time, columns = synthetic(halves=True)
    expected = 0
    for name in ("v(i4)", "v(q4)", "v(i4b)", "v(q4b)"):
        found = divider.rises(time, columns[name], VDD / 2, divider.SETTLE, time[-1])
        expected += found.size - 1
    assert expected > 40
    assert divider.analyse(time, columns)["divide_errors"] == expected


def test_stalled_output_counts():
    time, columns = synthetic()
    rise = divider.rises(time, columns["v(i4)"], VDD / 2, 12e-9, time[-1])[0]
    columns["v(i4)"] = np.where(time > rise + TCLK, VDD, columns["v(i4)"])
    assert divider.analyse(time, columns)["divide_errors"] == 1


def test_known_swing():
    figures = divider.analyse(*synthetic(levels={"v(i4b)": (0.1, 0.98)}))
    assert figures["swing_min_pct"] == pytest.approx(100 * 0.88 / VDD, abs=1e-3)
    assert figures["divide_errors"] == 0


def test_overshoot_at_an_edge_is_not_swing():
    time, columns = synthetic()
    for rise in divider.rises(time, columns["v(i8)"], VDD / 2, 0.0, time[-1]):
        columns["v(i8)"] += 0.08 * np.exp(-np.clip(time - rise, 0, None) / 15e-12) * (time >= rise)
    assert divider.analyse(time, columns)["swing_min_pct"] == pytest.approx(100, abs=1e-3)


def test_swing_is_read_against_the_die_ground():
    time, columns = synthetic()
    bounce = 0.05 * np.sin(2 * np.pi * 200e6 * time)
    for name in [*divider.OUTPUTS, "v(vdd)", "v(vss)"]:
        columns[name] = columns[name] + bounce
    figures = divider.analyse(time, columns)
    assert figures["swing_min_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["quadrature_error_deg"] == pytest.approx(0, abs=0.05)


def test_short_run_fails():
    time, columns = synthetic()
    keep = time < 14e-9
    with pytest.raises(divider.MeasureError):
        divider.analyse(time[keep], {name: values[keep] for name, values in columns.items()})


def test_dead_stage_fails():
    time, columns = synthetic()
    for name in ("v(i4)", "v(q4)"):
        columns[name] = np.zeros(time.size)
    with pytest.raises(divider.MeasureError):
        divider.analyse(time, columns)


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    write(tmp_path / "divider.txt", *synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divider.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert sorted(line.split(" = ")[0] for line in lines) == sorted(divider.analyse(*synthetic()))
    assert "divide_errors = 0" in lines


@pytest.mark.parametrize("case", [None, "divider_truncated.txt", "divider_garbled.txt", "divider_short.txt"])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, case):
    if case:
        (tmp_path / "divider.txt").write_text(open(f"{CASES}/{case}").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divider.main() == 1
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    time, columns = synthetic()
    del columns["v(q4b)"]
    synthetic_write(tmp_path / "divider.txt", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divider.main() == 1
    assert capsys.readouterr().out == ""
