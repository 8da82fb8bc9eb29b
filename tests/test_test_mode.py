import numpy as np
import pytest

from measure import test_mode
from synthetic import F0, settling, write

VDD = 1.2
DWELL = 16 / F0
TEST_RISE = 3.1e-9


CODES = ("00", "11", "01", "10", "00", "11", "01")
READINGS = (0.300, 0.330, 0.301, 0.340, 0.2995, 0.3002, 0.3004)
TX_ON_STATES = 4


def sequence_run(path, codes=CODES, readings=READINGS, latency=1.2e-9, settling_time=1.5e-9, startup=0.05):
    """test rises at 3.1 ns as in the bench, the normal-mode code 01 stands for latency, then each
    code holds for one dwell with its detector reading and an rx sine. The Tx drive is on for the
    first four states. det settles exponentially (time constant settling_time) towards each
    state's reading and starts the run startup volts away from the first."""
    begin = TEST_RISE + latency
    time = np.arange(0, begin + (len(codes) - 0.05) * DWELL, 5e-12)
    mode1, mode0, rx, source = (np.zeros_like(time) for _ in range(4))
    mode0[time < begin] = VDD
    amplitude = {"00": 0.003, "11": 0.046, "01": 0.002, "10": 0.08}
    steps = [(0.0, readings[0])]
    for n, code in enumerate(codes):
        inside = (time >= begin + n * DWELL) & (time < begin + (n + 1) * DWELL)
        mode1[inside] = VDD * int(code[0])
        mode0[inside] = VDD * int(code[1])
        steps.append((begin + n * DWELL, readings[n]))
        if n < TX_ON_STATES:
            rx[inside] = amplitude[code] * np.cos(2 * np.pi * F0 * time[inside])
            source[inside] = 0.2 * np.cos(2 * np.pi * F0 * time[inside])
    det = settling(time, steps, settling_time, (startup, settling_time))
    test = np.where(time >= TEST_RISE, VDD, 0.0)
    write(path, time, {"v(src)": source, "v(test)": test, "v(mode1)": mode1, "v(mode0)": mode0, "v(det)": det, "v(rx)": rx})


def printed_figures(folder, capsys):
    assert test_mode.main(["--folder", str(folder), "--vdd", str(VDD)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_figures(tmp_path, capsys):
    sequence_run(tmp_path / "test_mode.txt")
    printed = printed_figures(tmp_path, capsys)
    assert int(printed["mode_errors"]) == 0
    assert float(printed["detector_step_mv"]) == pytest.approx(29.0, abs=0.01)
    screen = (0.301 - 0.3004) / (0.330 - 0.3002)
    assert float(printed["screen"]) == pytest.approx(screen, rel=1e-3)
    assert float(printed["reversal_db"]) == pytest.approx(20 * np.log10(40), abs=0.01)
    # 46 mV at rx for 0.1 V incident is the reciprocal S31
    assert float(printed["screen_isolation_db"]) == pytest.approx(-10 * np.log10(screen) - 20 * np.log10(0.46), abs=0.02)
    assert float(printed["offset_clockwise_mv"]) == pytest.approx(300.4, abs=0.01)


def test_offsets_are_the_tx_off_readings_of_the_same_state(tmp_path, capsys):
    # swapping the two Tx-off readings must change the screen, not leave it as it was
    readings = READINGS[:5] + (READINGS[6], READINGS[5])
    sequence_run(tmp_path / "test_mode.txt", readings=readings)
    printed = printed_figures(tmp_path, capsys)
    assert float(printed["screen"]) == pytest.approx((0.301 - 0.3002) / (0.330 - 0.3004), rel=1e-3)


def test_slow_settling_moves_the_readings(tmp_path, capsys):
    # with a 6.5 ns detector the 11-period wait leaves a residue the screen must show
    sequence_run(tmp_path / "test_mode.txt", settling_time=6.5e-9)
    printed = printed_figures(tmp_path, capsys)
    screen = (0.301 - 0.3004) / (0.330 - 0.3002)
    assert abs(float(printed["screen"]) - screen) > 0.01


def test_window_moved_into_the_settling_is_caught(tmp_path, capsys, monkeypatch):
    sequence_run(tmp_path / "test_mode.txt")
    monkeypatch.setattr(test_mode, "SETTLE_PERIODS", 1)
    printed = printed_figures(tmp_path, capsys)
    screen = (0.301 - 0.3004) / (0.330 - 0.3002)
    assert abs(float(printed["screen"]) - screen) > 0.05 * screen


def test_run_ending_before_the_last_reading_fails(tmp_path):
    sequence_run(tmp_path / "test_mode.txt", codes=CODES[:6] + ("01",), readings=READINGS)
    text = (tmp_path / "test_mode.txt").read_text().splitlines()
    (tmp_path / "test_mode.txt").write_text("\n".join(text[:-2000]) + "\n")
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_wrong_order_counts_errors():
    time = np.arange(0, 100e-9, 1e-11)
    found = [("00", 0, 1), ("01", 1, 2), ("11", 2, 3), ("10", 3, 4), ("00", 4, 5), ("11", 5, 6), ("01", 6, 7)]
    assert test_mode.mode_errors(found) == 2
    assert test_mode.mode_errors(found[:1]) == 6
    right = [(code, n, n + 1) for n, code in enumerate(CODES)]
    assert test_mode.mode_errors(right) == 0
    assert test_mode.mode_errors(right[:6]) == 1


def test_stuck_sequence_prints_errors_only(tmp_path, capsys):
    sequence_run(tmp_path / "test_mode.txt", codes=("00",) * 7)
    printed = printed_figures(tmp_path, capsys)
    assert int(printed["mode_errors"]) == 6
    assert "screen" not in printed


def test_missing_file_fails(tmp_path):
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / "test_mode.txt").write_text(open("tests/cases/waves_garbled.txt").read())
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_normal_code_standing_too_long_is_an_error(tmp_path, capsys):
    sequence_run(tmp_path / "test_mode.txt", latency=5e-9)
    printed = printed_figures(tmp_path, capsys)
    assert int(printed["mode_errors"]) > 0
