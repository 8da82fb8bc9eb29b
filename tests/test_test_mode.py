import numpy as np
import pytest

from measure import test_mode
from synthetic import F0, write

VDD = 1.2
DWELL = 16 / F0


def sequence_run(path, codes=("00", "11", "01", "10", "00"), readings=(0.300, 0.330, 0.301, 0.340, 0.300), latency=1.2e-9):
    """test rises at 10 ns, the normal-mode code 01 stands for latency, then each code holds for
    one dwell with its detector reading and an rx sine."""
    time = np.arange(0, 10e-9 + 2e-9 + len(codes) * DWELL, 5e-12)
    mode1, mode0, det, rx = (np.zeros_like(time) for _ in range(4))
    mode0[time < 10e-9 + latency] = VDD
    amplitude = {"00": 0.003, "11": 0.046, "01": 0.002, "10": 0.08}
    for n, code in enumerate(codes):
        inside = (time >= 10e-9 + latency + n * DWELL) & (time < 10e-9 + latency + (n + 1) * DWELL)
        mode1[inside] = VDD * int(code[0])
        mode0[inside] = VDD * int(code[1])
        det[inside] = readings[n]
        rx[inside] = amplitude[code] * np.cos(2 * np.pi * F0 * time[inside])
    test = np.where(time >= 10e-9, VDD, 0.0)
    write(path, time, {"v(test)": test, "v(mode1)": mode1, "v(mode0)": mode0, "v(det)": det, "v(rx)": rx})


def test_figures(tmp_path, capsys):
    sequence_run(tmp_path / "test_mode.txt")
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["mode_errors"]) == 0
    assert float(printed["detector_step_mv"]) == pytest.approx(29.0, abs=0.01)
    assert float(printed["screen"]) == pytest.approx(1 / 30, abs=1e-4)
    assert float(printed["reversal_db"]) == pytest.approx(20 * np.log10(40), abs=0.01)


def test_wrong_order_counts_errors():
    time = np.arange(0, 100e-9, 1e-11)
    found = [("00", 0, 1), ("01", 1, 2), ("11", 2, 3), ("10", 3, 4)]
    assert test_mode.mode_errors(found) == 2
    assert test_mode.mode_errors(found[:1]) == 3
    assert test_mode.mode_errors([("00", 0, 1), ("11", 1, 2), ("01", 2, 3), ("10", 3, 4)]) == 0


def test_stuck_sequence_prints_errors_only(tmp_path, capsys):
    sequence_run(tmp_path / "test_mode.txt", codes=("00", "00", "00", "00", "00"))
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["mode_errors"]) == 3
    assert "screen" not in printed


def test_missing_file_fails(tmp_path):
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / "test_mode.txt").write_text(open("tests/cases/waves_garbled.txt").read())
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_normal_code_standing_too_long_is_an_error(tmp_path, capsys):
    sequence_run(tmp_path / "test_mode.txt", latency=5e-9)
    assert test_mode.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["mode_errors"]) > 0
