"""Synthetic port waveforms of a known network, written as ngspice's wrdata writes them."""

import numpy as np

F0 = 433.92e6
PORTS = ("tx", "ant", "rx")


def settling(time, steps, time_constant=0.0, startup=(0.0, 0.0)):
    """A level that steps at each (time, level) of steps and approaches every new level exponentially.

    Before the first step the level is zero. A zero time_constant gives clean steps. startup is
    (amplitude, time constant) of a transient added from t = 0. Levels may be complex, for the
    envelope of a carrier.
    """
    dtype = complex if any(np.iscomplexobj(level) for _, level in steps) or np.iscomplexobj(startup[0]) else float
    values = np.zeros(time.size, dtype=dtype)
    ordered = sorted(steps, key=lambda step: step[0])
    for n, (moment, level) in enumerate(ordered):
        following = ordered[n + 1][0] if n + 1 < len(ordered) else np.inf
        inside = (time >= moment) & (time < following)
        # the level reached just before this step, which the new level is approached from
        earlier = values[time < moment][-1] if np.any(time < moment) else 0.0
        if time_constant > 0:
            values[inside] = level + (earlier - level) * np.exp(-(time[inside] - moment) / time_constant)
        else:
            values[inside] = level
    amplitude, decay = startup
    if amplitude and decay > 0:
        values = values + amplitude * np.exp(-time / decay)
    return values


def carrier(time, envelope, frequency=F0):
    """Real waveform of a complex peak envelope on a carrier, as phasor.phasor reads it."""
    return np.real(envelope * np.exp(2j * np.pi * frequency * time))


def port_run(path, drive, direct, image, feedthrough, phases=(0.0, np.pi / 2), amplitude=0.2,
             start=12e-9, change=35e-9, stop=60e-9, step=2e-12, drift=0.0, time_constant=0.0,
             startup=None, wander=None):
    """Write one run: no drive until start, amplitude*cos(w t - phase) from 50 ohm after it, with
    the first phase until change and the second after it.

    direct, image and feedthrough map each port to its S, S' and b0 (volts); a port's b0 may also
    be a list of (time, level) steps. drift scales the response by (1 + drift * t / stop) to
    imitate a run that has not settled. Each response settles with time_constant after the drive
    starts and after its phase changes, and startup maps ports to (amplitude, time constant) of a
    feedthrough transient from t = 0. wander maps (port, 0 for S or 1 for S') to a function of
    time that is added to that one term, to imitate a single term that has not settled.
    """
    time = np.arange(0, stop + step / 2, step)
    phase = np.where(time < change, phases[0], phases[1])
    on = time >= start
    source = np.where(on, amplitude * np.cos(2 * np.pi * F0 * time - phase), 0.0)
    first, second = (amplitude / 2 * np.exp(-1j * value) for value in phases)
    incident = settling(time, [(start, first), (change, second)])
    columns = {"v(src)": source}
    for port in PORTS:
        def response(a):
            return direct[port] * a + image[port] * np.conj(a)

        envelope = settling(time, [(start, response(first)), (change, response(second))], time_constant)
        for (place, term), added in (wander or {}).items():
            if place == port:
                envelope = envelope + added(time) * (np.conj(incident) if term else incident)
        b = carrier(time, envelope) * (1 + drift * time / stop)
        transient = (startup or {}).get(port, (0.0, 0.0))
        steps = feedthrough[port] if isinstance(feedthrough[port], list) else [(0.0, feedthrough[port])]
        b = b + carrier(time, settling(time, steps, 0.0, transient))
        columns[f"v({port})"] = b + (source / 2 if port == drive else 0.0)
    write(path, time, columns)


def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *names]) + "\n")
        for n, moment in enumerate(time):
            stream.write(" ".join(f"{value:.12e}" for value in [moment, *(columns[name][n] for name in names)]) + "\n")
