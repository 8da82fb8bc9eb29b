import numpy as np
import pytest

from measure import quiet, waves
from synthetic import F0, write


def test_worst_in_both_orders():
    assert quiet.worst({1: -80.0, 2: -50.0}) == (2, -50.0)
    assert quiet.worst({2: -50.0, 1: -80.0}) == (2, -50.0)
    assert quiet.worst({1: -50.0, 2: -80.0}) == (1, -50.0)
    with pytest.raises(ValueError):
        quiet.worst({})


def feedthrough_run(path, drift=0.0):
    time = np.arange(0, 40e-9, 2e-12)
    # 1 mV peak at 433.92 MHz (-50 dBm) and 0.1 mV at the third harmonic (-70 dBm)
    ant = 1e-3 * np.cos(2 * np.pi * F0 * time) * (1 + drift * time / time[-1]) + 1e-4 * np.sin(6 * np.pi * F0 * time)
    supply = np.full_like(time, 1.2)
    write(path, time, {"v(ant)": ant, "v(vdd)": supply, "i(vdd)": np.full_like(time, -5e-3)})


def test_known_levels(tmp_path):
    feedthrough_run(tmp_path / "quiet.txt")
    time, columns = waves.read(tmp_path / "quiet.txt")
    levels = quiet.feedthrough(time, columns["v(ant)"])
    assert levels[1] == pytest.approx(-50.0, abs=0.05)
    assert levels[3] == pytest.approx(-70.0, abs=0.05)
    assert levels[2] < -120
    assert quiet.power_mw(time, columns["v(vdd)"], columns["i(vdd)"]) == pytest.approx(6.0, rel=1e-6)


def test_unsettled_fails(tmp_path):
    feedthrough_run(tmp_path / "quiet.txt", drift=1.0)
    time, columns = waves.read(tmp_path / "quiet.txt")
    with pytest.raises(quiet.UnsettledError):
        quiet.feedthrough(time, columns["v(ant)"])


@pytest.mark.parametrize("text", [None, "time v(ant)\n", " time v(ant) v(vdd) i(vdd)\n 0 1 x 2\n"])
def test_bad_file_fails(text, tmp_path):
    if text is not None:
        (tmp_path / "quiet.txt").write_text(text)
    assert quiet.main(["--folder", str(tmp_path)]) == 1


def test_ant_and_rx_are_not_swapped(tmp_path, capsys):
    time = np.arange(0, 40e-9, 2e-12)
    # Ant: -50 dBm at 433.92 MHz; Rx: -40 dBm at 8 x 433.92 MHz
    ant = 1e-3 * np.cos(2 * np.pi * F0 * time)
    rx = np.sqrt(10) * 1e-3 * np.cos(16 * np.pi * F0 * time)
    board = np.full_like(time, 1.2)
    test = np.where(time > 3e-9, 1.2, 0.0)
    write(tmp_path / "quiet.txt", time, {"v(ant)": ant, "v(rx)": rx, "v(vdd)": board - 0.003, "v(vss)": np.zeros_like(time),
                                         "v(vdd_board)": board, "i(vdd)": np.full_like(time, -5e-3), "v(test)": test})
    assert quiet.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["feedthrough_dbm"]) == pytest.approx(-50.0, abs=0.05)
    assert printed["feedthrough_harmonic"] == "1"
    assert float(printed["feedthrough_rx_dbm"]) == pytest.approx(-40.0, abs=0.05)
    assert printed["feedthrough_rx_harmonic"] == "8"
    assert float(printed["droop_mv"]) == pytest.approx(3.0, abs=0.01)
