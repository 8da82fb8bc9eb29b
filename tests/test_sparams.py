import numpy as np
import pytest

from measure import sparams, waves
from synthetic import F0, PORTS, port_run

ZERO = {port: 0j for port in PORTS}
CIRCULATOR = {"tx": 0j, "ant": -1j, "rx": 0j}
RECIPROCAL = {"tx": 0.1 + 0j, "ant": 0.5 * np.exp(1j * 0.7), "rx": 0.5 * np.exp(-1j * 2.1)}
FEEDTHROUGH = {"tx": 0.004 + 0j, "ant": -0.018 + 0j, "rx": 0.01j}
PERIOD = 1 / F0


def measured(folder, drive, direct, image, feedthrough, **options):
    path = folder / "sparams.txt"
    port_run(path, drive, direct, image, feedthrough, **options)
    return sparams.measure(*waves.read(path), drive)


def check(result, direct, image, tolerance=1e-3):
    for port in PORTS:
        assert abs(result[port][0] - direct[port]) < tolerance, port
        assert abs(result[port][1] - image[port]) < tolerance, port


def test_ideal_circulator(tmp_path):
    result = measured(tmp_path, "tx", CIRCULATOR, ZERO, ZERO)
    check(result, CIRCULATOR, ZERO)
    figures = sparams.figures(result, "tx")
    assert abs(figures["tx_ant_loss_db"]) < 0.01
    assert figures["isolation_db"] > 60


def test_reciprocal_with_image(tmp_path):
    image = {"tx": 0j, "ant": 0.05j, "rx": -0.02 + 0j}
    result = measured(tmp_path, "tx", RECIPROCAL, image, ZERO)
    check(result, RECIPROCAL, image)
    assert sparams.figures(result, "tx")["isolation_db"] == pytest.approx(6.02, abs=0.01)


def test_feedthrough_is_taken_out(tmp_path):
    # direct 0.785 with an image 33 dB below and feedthrough of 0.018 opposing it
    direct = {"tx": 0j, "ant": 0.785 + 0j, "rx": 0.03 + 0j}
    image = {"tx": 0j, "ant": 0.785 * 10 ** (-33 / 20) + 0j, "rx": 0j}
    feedthrough = {"tx": 0.004 + 0j, "ant": -0.018 + 0j, "rx": 0.01j}
    result = measured(tmp_path, "tx", direct, image, feedthrough)
    check(result, direct, image)
    assert sparams.figures(result, "tx")["image_rejection_db"] == pytest.approx(33.0, abs=0.1)


def test_swapped_quadrature_drives_give_the_same_answer(tmp_path):
    image = {"tx": 0j, "ant": 0.05j, "rx": 0j}
    check(measured(tmp_path, "tx", RECIPROCAL, image, ZERO, phases=(np.pi / 2, 0.0)), RECIPROCAL, image)


def test_sign_and_factor_of_two(tmp_path):
    direct = {"tx": 0j, "ant": -0.8 + 0j, "rx": 0j}
    result = measured(tmp_path, "tx", direct, ZERO, ZERO)
    assert result["ant"][0].real == pytest.approx(-0.8, abs=1e-3)


def test_drive_at_ant(tmp_path):
    direct = {"tx": 0.02 + 0j, "ant": 0.05 + 0j, "rx": 0.9j}
    figures = sparams.figures(measured(tmp_path, "ant", direct, ZERO, ZERO), "ant")
    assert figures["ant_rx_loss_db"] == pytest.approx(-20 * np.log10(0.9), abs=0.01)


def test_drives_of_one_phase_fail(tmp_path):
    with pytest.raises(waves.WaveformError):
        measured(tmp_path, "tx", RECIPROCAL, ZERO, ZERO, phases=(0.3, 0.3))


def test_drives_not_in_quadrature_fail():
    with pytest.raises(ValueError):
        sparams.solve(0.1 + 0j, {"tx": 0j}, -0.1 + 0j, {"tx": 0j})


def test_unsettled_run_fails(tmp_path):
    with pytest.raises(sparams.UnsettledError):
        measured(tmp_path, "tx", RECIPROCAL, ZERO, ZERO, drift=0.5)


# SETTLING
def test_settling_drives_are_read_once_settled(tmp_path):
    # 1.5 ns settling after each drive change; a window started at the change would be off by about 0.1
    image = {"tx": 0j, "ant": 0.05j, "rx": -0.02 + 0j}
    result = measured(tmp_path, "tx", RECIPROCAL, image, FEEDTHROUGH, time_constant=1.5e-9)
    check(result, RECIPROCAL, image)


def test_drives_that_settle_too_slowly_fail(tmp_path):
    with pytest.raises(sparams.UnsettledError, match="between the two windows"):
        measured(tmp_path, "tx", RECIPROCAL, ZERO, FEEDTHROUGH, time_constant=4e-9)


def test_start_up_transient_is_left_out_of_b0(tmp_path):
    # 50 mV of start-up transient, gone before the quiet windows open at 10.8 ns
    startup = {port: (0.05 + 0.02j, 0.8e-9) for port in PORTS}
    result = measured(tmp_path, "tx", RECIPROCAL, ZERO, FEEDTHROUGH, start=20e-9, startup=startup)
    check(result, RECIPROCAL, ZERO)


def test_unsettled_b0_fails(tmp_path):
    # the drives are settled, so only the quiet windows can see this
    startup = {"ant": (0.05, 4e-9)}
    with pytest.raises(sparams.UnsettledError, match="feedthrough"):
        measured(tmp_path, "tx", RECIPROCAL, ZERO, FEEDTHROUGH, startup=startup)


@pytest.mark.parametrize("late", [0.01j, 0j])
@pytest.mark.parametrize("share, fails", [(0.5, False), (1.5, True)])
def test_b0_change_at_the_limit(tmp_path, late, share, fails):
    # b0 at rx steps between the two quiet windows by a share of the allowed 2% of b0 plus 2e-4 of a
    start = 12e-9
    change = share * (sparams.SETTLED_RELATIVE * abs(late) + sparams.SETTLED_FLOOR * 0.1)
    feedthrough = dict(FEEDTHROUGH, rx=[(0.0, late - change), (start - sparams.QUIET_PERIODS * PERIOD, late)])
    if fails:
        with pytest.raises(sparams.UnsettledError, match="feedthrough b0 at rx"):
            measured(tmp_path, "tx", RECIPROCAL, ZERO, feedthrough, start=start)
    else:
        # tight enough to see b0 taken from the earlier window
        result = measured(tmp_path, "tx", RECIPROCAL, ZERO, feedthrough, start=start)
        check(result, RECIPROCAL, ZERO, tolerance=0.2 * change / 0.1)


def test_quiet_windows_end_where_a_ramped_drive_begins(tmp_path):
    # a drive ramped over 6 ns is 1% up 0.4 ns in; b0 read up to that point would take in part of it
    path = tmp_path / "sparams.txt"
    port_run(path, "tx", RECIPROCAL, ZERO, ZERO)
    time, columns = waves.read(path)
    ramp = np.clip((time - 12e-9) / 6e-9, 0, 1)
    envelope = 0.5 * (1 - np.cos(np.pi * ramp))
    for name in columns:
        columns[name] = columns[name] * envelope
    quiet = sparams.parts(time, columns["v(src)"])[0]
    assert quiet[1] + sparams.QUIET_PERIODS * PERIOD == pytest.approx(12e-9, abs=10e-12)


@pytest.mark.parametrize("case", ["truncated", "garbled", "missing"])
def test_bad_files_fail(case, tmp_path):
    source = f"tests/cases/waves_{case}.txt"
    if case != "missing":
        (tmp_path / "sparams.txt").write_text(open(source).read())
    assert sparams.main(["--drive", "tx", "--folder", str(tmp_path)]) == 1


# PRINTED TERMS
TX_DIRECT = {"tx": 0.1 + 0j, "ant": 0.785 * np.exp(-1j * 1.2), "rx": 0.03j}
TX_IMAGE = {"tx": 0.002 + 0j, "ant": 0.0044j, "rx": 1e-4 + 0j}
ANT_DIRECT = {"tx": 0.15 + 0j, "ant": 0.08j, "rx": 0.8 * np.exp(1j * 2.0)}
ANT_IMAGE = {"tx": 0.001j, "ant": 0.003 + 0j, "rx": 0.002 + 0j}
NETWORKS = {"tx": (TX_DIRECT, TX_IMAGE), "ant": (ANT_DIRECT, ANT_IMAGE)}
JUDGED = {"tx": {("tx", 0), ("ant", 0), ("ant", 1), ("rx", 0)}, "ant": {("tx", 0), ("ant", 0), ("rx", 0)}}
SPAN = sparams.WINDOW_PERIODS * PERIOD


def wandering(folder, drive, port, term, change_per_window, change=35e-9):
    """A term that moves linearly by change_per_window from one window to the next.

    Under each drive it passes its nominal value at the centre of that drive's later window, so
    the result and the relative part of the allowance are those of the nominal value. A term that
    differed between the two drives' windows would also enter the other term of its port.
    """
    path = folder / "windows.txt"
    port_run(path, drive, ZERO, ZERO, ZERO, change=change)
    time, columns = waves.read(path)
    first, second = sparams.parts(time, columns["v(src)"])[1:]
    centres = (first[1] + SPAN / 2, second[1] + SPAN / 2)
    rate = change_per_window / SPAN
    return {(port, term): lambda time: rate * (time - np.where(time < change, *centres))}


def allowance(value):
    return sparams.SETTLED_RELATIVE * abs(value) + sparams.SETTLED_FLOOR


def test_judged_terms_are_those_printed():
    assert {drive: set(terms) for drive, terms in sparams.TERMS.items()} == JUDGED


@pytest.mark.parametrize("drive", ["tx", "ant"])
def test_figures_read_exactly_the_judged_terms(drive):
    direct, image = NETWORKS[drive]
    result = {port: (direct[port], image[port]) for port in PORTS}
    plain = sparams.figures(result, drive)
    for port in PORTS:
        for term in (0, 1):
            moved = dict(result)
            moved[port] = tuple(value * 3 if n == term else value for n, value in enumerate(result[port]))
            changed = sparams.figures(moved, drive) != plain
            assert changed == ((port, term) in JUDGED[drive]), (port, term)


def test_unprinted_image_at_rx_may_drift(tmp_path, capsys):
    # S' at rx moves by 10 times its allowance from one window to the next while the printed terms stay put
    wander = wandering(tmp_path, "tx", "rx", 1, 10 * allowance(TX_IMAGE["rx"]))
    result = measured(tmp_path, "tx", TX_DIRECT, TX_IMAGE, FEEDTHROUGH, wander=wander)
    for port, term in JUDGED["tx"]:
        assert abs(result[port][term] - (TX_DIRECT, TX_IMAGE)[term][port]) < 1e-4, (port, term)

    assert sparams.main(["--drive", "tx", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["tx_ant_loss_db", "isolation_db", "image_rejection_db", "circulation_db",
                             "tx_return_loss_db"]
    assert float(printed["isolation_db"]) == pytest.approx(-20 * np.log10(0.03), abs=0.01)


@pytest.mark.parametrize("drive, port, term", [(drive, port, term) for drive in ("tx", "ant")
                                               for port, term in sorted(JUDGED[drive])])
@pytest.mark.parametrize("share, fails", [(0.97, False), (1.03, True)])
def test_printed_term_change_at_the_limit(tmp_path, drive, port, term, share, fails):
    direct, image = NETWORKS[drive]
    nominal = (direct, image)[term][port]
    wander = wandering(tmp_path, drive, port, term, share * allowance(nominal))
    if fails:
        label = "S'" if term else "S"
        with pytest.raises(sparams.UnsettledError, match=f"^{label} at {port} moved"):
            measured(tmp_path, drive, direct, image, FEEDTHROUGH, wander=wander)
    else:
        result = measured(tmp_path, drive, direct, image, FEEDTHROUGH, wander=wander)
        assert abs(result[port][term] - nominal) < 0.05 * allowance(nominal)


@pytest.mark.parametrize("drive", ["tx", "ant"])
def test_printed_figures_carry_no_image_at_rx(drive):
    direct, image = NETWORKS[drive]
    figures = sparams.figures({port: (direct[port], image[port]) for port in PORTS}, drive)
    assert "rx_image_db" not in figures
