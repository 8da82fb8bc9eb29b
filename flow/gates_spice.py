import argparse
import json
import re
import sys


def kit_ports(path):
    ports = {}
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_names(module):
    # PORTS FIRST
    # A bus bit takes the name without brackets (stagger[1] becomes stagger1), as the wrapper has it.
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}{index}"
            if bit in ("0", "1", "x", "z"):
                sys.exit(f"port {label} is tied to {bit}; the netlist needs a tie cell there")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {label} are one net; insert a buffer between them")
            names[bit] = label
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if bit not in names and isinstance(bit, int):
                clean = re.sub(r"\W", "_", name if len(net["bits"]) == 1 else f"{name}_{index}")
                names[bit] = f"n_{clean}"
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", default="test_ctrl")
    parser.add_argument("--name", default="test_ctrl_gates")
    args = parser.parse_args()

    module = json.load(open(args.netlist))["modules"][args.top]
    ports = kit_ports(args.cells)
    names = net_names(module)
    # buses MSB first
    listed = [names[bit] for port in module["ports"].values() for bit in port["bits"][::-1]]

    lines = [f".subckt {args.name} {' '.join(listed)} vdd vss"]
    counts = {}
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"{kind} ({name}) is not a cell of {args.cells}")
        nets = []
        for pin in ports[kind]:
            if pin in ("VDD", "VSS"):
                nets.append(pin.lower())
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                sys.exit(f"{kind} ({name}) has no single net on pin {pin}")
            bit = bits[0]
            if bit in ("0", "1", "x", "z"):
                sys.exit(f"{kind} ({name}) pin {pin} is tied to {bit}")
            nets.append(names.setdefault(bit, f"n{bit}"))
        if extra := set(cell["connections"]) - set(ports[kind]):
            sys.exit(f"{kind} ({name}) has pins {sorted(extra)} that the kit's subcircuit lacks")
        lines.append(f"x{number} {' '.join(nets)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    lines.append(f".ends {args.name}")

    with open(args.output, "w") as stream:
        stream.write(f"* {args.top} as kit standard cells, {sum(counts.values())} instances\n")
        stream.write("\n".join(lines) + "\n")
    for kind, count in sorted(counts.items()):
        print(f"{count:4d} {kind}")
    print(f"{sum(counts.values()):4d} cells")


if __name__ == "__main__":
    main()
