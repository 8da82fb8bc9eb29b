"""Synthetic port waveforms of a known network, written as ngspice's wrdata writes them."""

import numpy as np

F0 = 433.92e6
PORTS = ("tx", "ant", "rx")


def port_run(path, drive, direct, image, feedthrough, phases=(0.0, np.pi / 2), amplitude=0.2,
             start=12e-9, change=35e-9, stop=60e-9, step=2e-12, drift=0.0):
    """Write one run: no drive until start, amplitude*cos(w t - phase) from 50 ohm after it, with
    the first phase until change and the second after it.

    direct, image and feedthrough map each port to its S, S' and b0 (volts). drift scales the
    response by (1 + drift * t / stop) to imitate a run that has not settled.
    """
    time = np.arange(0, stop + step / 2, step)
    omega = 2 * np.pi * F0
    phase = np.where(time < change, phases[0], phases[1])
    on = time >= start
    source = np.where(on, amplitude * np.cos(omega * time - phase), 0.0)
    a = amplitude / 2 * np.exp(-1j * phase)
    columns = {"v(src)": source}
    for port in PORTS:
        response = direct[port] * a + image[port] * np.conj(a)
        b = np.where(on, np.real(response * np.exp(1j * omega * time)) * (1 + drift * time / stop), 0.0)
        b = b + np.real(feedthrough[port] * np.exp(1j * omega * time))
        columns[f"v({port})"] = b + (source / 2 if port == drive else 0.0)
    write(path, time, columns)


def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *names]) + "\n")
        for n, moment in enumerate(time):
            stream.write(" ".join(f"{value:.12e}" for value in [moment, *(columns[name][n] for name in names)]) + "\n")
