"""Block simulations that set the error model's parameters at one corner.

Runs in a signoff command bench: every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs
in $SIGNOFF_DIR on one thread, and the parameters land in parameters.json there.
"""

import json
import os
import re
import subprocess
import sys

import numpy as np

from measure import phases, waves

from . import circulator, netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PUMP_HZ = 1735.68e6 / 4
SAMPLES = 1024  # gate waveform points a period
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GATE_STEP = 0.02  # gate voltage step of the switch tables, V
PIN_COLUMNS = [f"{part}(i(v{name}m))" for name in ("vx", "rx", "mim", "decap") for part in ("real", "imag")]


class BlockError(Exception):
    pass


def environment():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])


def run(folder, name, title, body):
    """Write and run one deck; ngspice must finish cleanly and write what the deck asks."""
    header, cells, _, _ = environment()
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(f"{title}\n.include {header}\n.include {cells}\n.include {stdcells}\n{body}\n.end\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", text, re.I | re.M):
        raise BlockError(f"ngspice failed on {deck}; see {log}")


# BANK NETLIST
def bank(cells_text):
    """Switches, MIM units and capacitors of the bank's netlist."""
    ports, body = netlist.subcircuit(cells_text, "bank")
    switches, units, capacitors, devices = [], {}, [], {}
    unit_size = set()
    for words in body:
        positional, keyed = netlist.split_parameters(words)
        if words[0].startswith("c"):
            capacitors.append((positional[1], positional[2], netlist.number(positional[3])))
        elif positional[-1] == "cap_cmim":
            a, b = positional[1], positional[2]
            unit_size.add((netlist.number(keyed["w"]), netlist.number(keyed["l"])))
            units[(a, b)] = units.get((a, b), 0) + int(netlist.number(keyed.get("m", "1")))
        elif positional[-1] == "sg13_lv_nmos" and ({positional[1], positional[3]} & {"rx", "vx"}):
            device = " ".join(f"{key}={keyed[key]}" for key in sorted(keyed))
            devices.setdefault(device, f"device{len(devices)}")
            switches.append({"drain": positional[1], "gate": positional[2], "source": positional[3],
                             "device": devices[device]})
    if len(switches) != 16:
        raise BlockError(f"the bank's netlist holds {len(switches)} switches at rx and vx, not 16")
    if len(unit_size) != 1:
        raise BlockError(f"the bank's MIM units are not of one size: {sorted(unit_size)}")
    return {"switches": switches, "devices": {name: text for text, name in devices.items()},
            "placed": [[a, b, count] for (a, b), count in sorted(units.items())],
            "unit": unit_size.pop(), "capacitors": capacitors}


# SWITCH
def switch_tables(folder, devices, vdd):
    """Conductance at 1 mV and capacitances at 433.92 MHz against gate voltage, per device."""
    gates = np.round(np.arange(0, vdd + 0.2 + 1e-9, GATE_STEP), 4)
    lines = []
    probes = []
    for name, text in devices.items():
        for k, gate in enumerate(gates):
            for side in ("d", "s"):
                tag = f"{name}_{side}{k}"
                drive, quiet = (f"d_{tag}", f"s_{tag}") if side == "d" else (f"s_{tag}", f"d_{tag}")
                lines += [f"vg_{tag} g_{tag} 0 {gate}",
                          f"vdrive_{tag} {drive} 0 dc 1m ac 1",
                          f"vquiet_{tag} {quiet} 0 0",
                          f"x_{tag} d_{tag} g_{tag} s_{tag} 0 sg13_lv_nmos {text}"]
                probes.append(tag)
    dc_prints = "\n".join(f"print i(vquiet_{tag}) >> device_dc.txt" for tag in probes)
    ac_prints = "\n".join(f"print real(i(vdrive_{tag})) imag(i(vdrive_{tag})) real(i(vquiet_{tag})) imag(i(vquiet_{tag}))"
                          f" >> device_ac.txt" for tag in probes)
    body = "\n".join(lines) + f"""
.control
op
{dc_prints}
ac lin 1 {PUMP_HZ} {PUMP_HZ}
{ac_prints}
.endc"""
    for name in ("device_dc.txt", "device_ac.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    run(folder, "device", "switch conductance and capacitance against gate voltage", body)
    dc = printed(os.path.join(folder, "device_dc.txt"))
    ac = printed(os.path.join(folder, "device_ac.txt"))
    omega = 2 * np.pi * PUMP_HZ
    tables = {}
    for name in devices:
        table = {"vg": gates.tolist()}
        for side in ("d", "s"):
            tags = [f"{name}_{side}{k}" for k in range(len(gates))]
            # the quiet terminal's source takes the current through the channel
            conductance = np.array([dc[f"i(vquiet_{tag})"] for tag in tags]) / 1e-3
            through = np.array([complex(ac[f"real(i(vquiet_{tag}))"], ac[f"imag(i(vquiet_{tag}))"]) for tag in tags])
            into = -np.array([complex(ac[f"real(i(vdrive_{tag}))"], ac[f"imag(i(vdrive_{tag}))"]) for tag in tags])
            channel = through.imag / omega
            table[f"conductance_{side}"] = conductance.tolist()
            table[f"c_channel_{side}"] = channel.tolist()
            table["c_drain" if side == "d" else "c_source"] = (into.imag / omega - channel).tolist()
        table["conductance"] = (0.5 * (np.array(table["conductance_d"]) + np.array(table["conductance_s"]))).tolist()
        table["c_channel"] = (0.5 * (np.array(table["c_channel_d"]) + np.array(table["c_channel_s"]))).tolist()
        on, off = table["conductance"][-1], table["conductance"][0]
        if not on > 1e3 * abs(off):
            raise BlockError(f"{name} conducts {off:.3g} S off and {on:.3g} S on, not a switch")
        tables[name] = table
    return tables


def printed(path):
    """{name: value} from an ngspice print of one point (name = value lines)."""
    found = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise BlockError(f"{path} holds no printed values")
    return found


# PINS AND MIM UNIT
def pin_tables(folder, unit):
    """Admittance of each pad with the detector off at rx, of one MIM unit and of the decoupling."""
    body = f"""vsupply vdd 0 {{vdd}}
ven en 0 0
vvx vx_drive 0 dc 0 ac 1
vrx rx_drive 0 dc 0 ac 1
vvxm vx_drive vx 0
vrxm rx_drive rx 0
xpadvx vx vdd 0 rf_pad
xpadrx rx vdd 0 rf_pad
xdetector rx en det vdd 0 detector
cdet det 0 10p
vmim mim_drive 0 dc 0 ac 1
vmimm mim_drive mim 0
xunit mim 0 cap_cmim w={unit[0]} l={unit[1]}
vdecap decap_drive 0 dc {{vdd}} ac 1
vdecapm decap_drive decap 0
xdecap decap 0 decap
.include {os.path.join(ROOT, 'spice', 'circulator.sp')}
.control
set wr_singlescale
set wr_vecnames
ac dec 30 10meg 40g
wrdata pins.txt {' '.join(PIN_COLUMNS)}
.endc"""
    run(folder, "pins", "rf pads and detector input, one MIM unit, the decoupling", body)
    return waves.read(os.path.join(folder, "pins.txt"), PIN_COLUMNS)


# BOARD AND PACKAGE
def board(ring_path, package_path):
    """Ring and package cards over one parameter dictionary, the package's first, as the benches include them."""
    package_text, ring_text = open(package_path).read(), open(ring_path).read()
    values = netlist.parameters(ring_text, netlist.parameters(package_text))
    ports, package = netlist.passives(package_text, "package", values)
    if tuple(ports) != circulator.PACKAGE_PORTS:
        raise BlockError(f"the package's ports are {' '.join(ports)}, not {' '.join(circulator.PACKAGE_PORTS)}")
    ports, ring = netlist.passives(ring_text, "ring", values)
    if tuple(ports) != circulator.RING_PORTS:
        raise BlockError(f"the ring's ports are {' '.join(ports)}, not {' '.join(circulator.RING_PORTS)}")
    missing = [name for name in ("ring_vx_chip", "ring_rx_chip") if name not in values]
    if missing:
        raise BlockError(f"{ring_path} sets no {' or '.join(missing)}")
    return {"ring": ring, "ring_chip": {"vx": values["ring_vx_chip"], "rx": values["ring_rx_chip"]}, "package": package}


# GATES
def gate_waves(folder):
    """Gate voltage of every switch over the last period of each stagger, from the phase_gen bench."""
    deck = open(os.path.join(ROOT, "benches", "phase_gen.sp")).read().splitlines()
    body = []
    for line in deck[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.normpath(os.path.join(ROOT, 'benches', match.group(1)))}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    run(folder, "gates", "phase_gen, drivers and bank", "\n".join(body))
    time, columns = waves.read(os.path.join(folder, "gates.txt"), phases.COLUMNS)
    gate_sweep, per_square = waves.read(os.path.join(folder, "switch.txt"), phases.SWEEP)
    level = phases.threshold(gate_sweep, per_square["per_square"]) - phases.BELOW_THRESHOLD
    timing = phases.analyse(time, columns, level)
    vdd = float(np.median(columns["v(vdd_board)"]))
    period = 1 / PUMP_HZ
    found = {}
    for name, _, start, stop in phases.segments(time, columns["v(stagger1)"], columns["v(stagger0)"], vdd / 2):
        if stop - start < 2 * period:
            raise BlockError(f"stagger {name} lasts {(stop - start) * 1e9:.2f} ns, under two periods")
        found[name] = {}
        for column in phases.INPUTS + phases.OUTPUTS:
            gate = column[len("v(xbank."):-1]
            _, samples = waves.resample(time, columns[column], stop - period, stop, SAMPLES)
            found[name][gate] = samples.tolist()
    return found, timing


def main():
    try:
        _, cells, folder, vdd = environment()
        cards = board(os.path.join(ROOT, "benches", "ring.sp"), os.path.join(ROOT, "benches", "package.sp"))
        cells_text = open(cells).read()
        found = bank(cells_text)
        devices = switch_tables(folder, found["devices"], vdd)
        gates, timing = gate_waves(folder)
        frequency, columns = pin_tables(folder, found["unit"])
    except (BlockError, netlist.NetlistError, waves.WaveformError, phases.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    unit = complex(np.interp(PUMP_HZ, frequency, columns["real(i(vmimm))"]),
                   np.interp(PUMP_HZ, frequency, columns["imag(i(vmimm))"]))
    impedance = 1 / unit
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "pump_hz": PUMP_HZ,
        "vdd": vdd,
        **cards,
        "pins": {"frequency": frequency.tolist(),
                 **{pin: {"real": columns[f"real(i(v{pin}m))"].tolist(), "imag": columns[f"imag(i(v{pin}m))"].tolist()}
                    for pin in ("vx", "rx", "decap")}},
        "mim": {"farads": -1 / (2 * np.pi * PUMP_HZ * impedance.imag), "esr": impedance.real, "placed": found["placed"]},
        "capacitors": found["capacitors"],
        "switches": found["switches"],
        "devices": devices,
        "gates": gates,
        "timing": timing,
    }
    with open(os.path.join(folder, "parameters.json"), "w") as stream:
        json.dump(parameters, stream)
    return 0


if __name__ == "__main__":
    sys.exit(main())
