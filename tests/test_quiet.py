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


# WHOLE RUNS
def tones(time, parts):
    """Sum of cosines, each given as (millivolts peak, harmonic, phase)."""
    return sum((1e-3 * millivolts * np.cos(2 * np.pi * harmonic * F0 * time + phase)
                for millivolts, harmonic, phase in parts), np.zeros_like(time))


def quiet_run(path, ant, rx, supply=(), ground=(), growth=0.0, leave_out=()):
    """A run with test rising at 3 ns and the die's supply 3 mV under the board's.

    ant, rx, supply (v(vdd) - v(vss)) and ground (v(vss)) are lists of tones. growth scales the
    supply's and the ground's tones by (1 + growth * t / stop).
    """
    time = np.arange(0, 40e-9, 2e-12)
    board = np.full_like(time, 1.2)
    scale = 1 + growth * time / time[-1]
    vss = scale * tones(time, ground)
    columns = {"v(ant)": tones(time, ant), "v(rx)": tones(time, rx),
               "v(vdd)": board - 0.003 + vss + scale * tones(time, supply), "v(vss)": vss, "v(vdd_board)": board,
               "i(vdd)": np.full_like(time, -5e-3), "v(test)": np.where(time > 3e-9, 1.2, 0.0)}
    write(path, time, {name: values for name, values in columns.items() if name not in leave_out})


def printed(folder, capsys):
    assert quiet.main(["--folder", str(folder)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


ANT = [(1.0, 1, 0.0)]
RX = [(1.0, 8, 0.0)]


def test_ant_and_rx_are_not_swapped(tmp_path, capsys):
    # -50 dBm at 433.92 MHz at Ant and -40 dBm at 8 x 433.92 MHz at Rx
    quiet_run(tmp_path / "quiet.txt", ANT, [(np.sqrt(10), 8, 0.0)])
    figures = printed(tmp_path, capsys)
    assert float(figures["feedthrough_dbm"]) == pytest.approx(-50.0, abs=0.05)
    assert figures["feedthrough_harmonic"] == "1"
    assert float(figures["feedthrough_rx_dbm"]) == pytest.approx(-40.0, abs=0.05)
    assert figures["feedthrough_rx_harmonic"] == "8"
    assert float(figures["feedthrough_rx_8_dbm"]) == pytest.approx(-40.0, abs=0.05)
    assert float(figures["droop_mv"]) == pytest.approx(3.0, abs=0.01)


# HARMONICS 9 TO 16
def test_rx_worst_above_the_eighth(tmp_path, capsys):
    # -40 dBm at 12 x 433.92 MHz at both ports, with -50 dBm at 8 x at Rx and -60 dBm at 3 x at Ant
    ant = [(np.sqrt(10), 12, 0.0), (0.1 * np.sqrt(10), 3, 0.0)]
    rx = [(np.sqrt(10), 12, 0.4), (1.0, 8, 0.0)]
    quiet_run(tmp_path / "quiet.txt", ant, rx)
    figures = printed(tmp_path, capsys)
    assert float(figures["feedthrough_rx_dbm"]) == pytest.approx(-40.0, abs=0.05)
    assert figures["feedthrough_rx_harmonic"] == "12"
    assert float(figures["feedthrough_rx_8_dbm"]) == pytest.approx(-50.0, abs=0.05)
    assert float(figures["feedthrough_dbm"]) == pytest.approx(-60.0, abs=0.05)
    assert figures["feedthrough_harmonic"] == "3"


def test_harmonics_read_at_each_port():
    time = np.arange(0, 40e-9, 2e-12)
    volts = tones(time, [(1.0, 16, 0.0)])
    assert list(quiet.feedthrough(time, volts, "Rx")) == list(range(1, 17))
    assert list(quiet.feedthrough(time, volts, "Ant")) == list(range(1, 9))
    assert quiet.feedthrough(time, volts, "Rx")[16] == pytest.approx(-50.0, abs=0.05)
    assert max(quiet.feedthrough(time, volts, "Ant").values()) < -120


# SUPPLY BOUNCE
def test_bounce_known_amplitudes(tmp_path, capsys):
    # 5 mV at 8 x 433.92 MHz across the rails beside 7 mV at 4 x, and 2 mV at 8 x on vss, so vdd alone
    # carries 6.8 mV at 8 x
    quiet_run(tmp_path / "quiet.txt", ANT, RX, supply=[(5.0, 8, 0.8), (7.0, 4, 0.0)], ground=[(2.0, 8, 0.3)])
    figures = printed(tmp_path, capsys)
    assert float(figures["bounce_8_mv"]) == pytest.approx(5.0, abs=0.01)
    assert float(figures["ground_bounce_8_mv"]) == pytest.approx(2.0, abs=0.01)


def test_bounce_reads_the_eighth_harmonic_only():
    time = np.arange(0, 40e-9, 2e-12)
    assert quiet.bounce_mv(time, tones(time, [(3.0, 8, 0.0), (9.0, 16, 0.0), (9.0, 4, 0.0)]), "here") == \
        pytest.approx(3.0, abs=0.01)
    assert quiet.bounce_mv(time, tones(time, [(3.0, 4, 0.0)]), "here") < 0.01


def test_drifting_bounce_fails(tmp_path, capsys):
    # 5 mV at 8 x 433.92 MHz that grows by half over the run moves 0.29 mV a window against 0.16 mV allowed
    quiet_run(tmp_path / "quiet.txt", ANT, RX, supply=[(5.0, 8, 0.0)], growth=0.5)
    time, columns = waves.read(tmp_path / "quiet.txt")
    with pytest.raises(quiet.UnsettledError, match="supply"):
        quiet.bounce_mv(time, columns["v(vdd)"] - columns["v(vss)"], "of the die's supply")
    assert quiet.main(["--folder", str(tmp_path)]) == 1
    assert "harmonic 8 of the die's supply moved" in capsys.readouterr().err


def test_drifting_ground_bounce_fails(tmp_path, capsys):
    # the same drift on vss alone, which vdd follows, so only the ground reading sees it
    quiet_run(tmp_path / "quiet.txt", ANT, RX, ground=[(5.0, 8, 0.0)], growth=0.5)
    assert quiet.main(["--folder", str(tmp_path)]) == 1
    assert "harmonic 8 of the die's ground moved" in capsys.readouterr().err


def test_missing_vss_fails(tmp_path, capsys):
    quiet_run(tmp_path / "quiet.txt", ANT, RX, leave_out=["v(vss)"])
    assert quiet.main(["--folder", str(tmp_path)]) == 1
    assert "no column v(vss)" in capsys.readouterr().err
