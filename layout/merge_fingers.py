import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined(lines):
    """Fold SPICE continuation lines into the line above."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(lines):
    groups = OrderedDict()
    body = []
    for line in joined(lines):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS_MODELS:
            body.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                raise ValueError(f"unexpected field {item!r} in: {line}")
            key, value = item.split("=", 1)
            params[key.lower()] = value
        if "m" in params and number(params["m"]) != 1:
            raise ValueError(f"a finger with m other than 1: {line}")
        if "ng" in params and number(params["ng"]) != 1:
            raise ValueError(f"a finger already merged: {line}")

        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source,
                           "width": 0.0, "fingers": 0, "area": {}, "perimeter": {},
                           "extra": {k: v for k, v in params.items()
                                     if k not in ("w", "l", "ad", "as", "pd", "ps")}}
        group = groups[key]
        group["width"] += number(params["w"])
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(params.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(params.get(perimeter, "0"))

    if not groups:
        raise ValueError("no transistor found")

    devices = []
    for (model, gate, bulk, length, _), group in groups.items():
        drain, source = group["drain"], group["source"]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        devices.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={group['width'] * 1e6:.6g}u l={length} ng={group['fingers']} m=1 "
            f"ad={group['area'][drain] * 1e12:.6g}p pd={group['perimeter'][drain] * 1e6:.6g}u "
            f"as={group['area'][source] * 1e12:.6g}p ps={group['perimeter'][source] * 1e6:.6g}u"
            + (f" {extra}" if extra else ""))

    # devices go in right after the .subckt line
    for index, line in enumerate(body):
        if line.lower().startswith(".subckt"):
            return body[:index + 1] + devices + body[index + 1:], len(devices)
    raise ValueError("no .subckt line")


# Fingers that share gate, bulk, model, length and the same pair of source and
# drain nets become one device with the total width and ng fingers. Junction
# areas and perimeters are summed per net, and every other line is copied.
def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    merged, count = merge(lines)
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{sys.argv[2]}: {count} transistors")


if __name__ == "__main__":
    main()
