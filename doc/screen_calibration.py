"""Screen calibration table from the runs of make screen-calibration.

Usage: build/venv/bin/python doc/screen_calibration.py slow-hot FOLDER
       build/venv/bin/python doc/screen_calibration.py table FOLDER --output doc/screen_calibration.rst

FOLDER holds one log of signoff sim for each run, named PART.BENCH.CORNER.log. slow-hot prints the
slow_hot runs of the mechanism whose screen at 20 dB of isolation is lowest at typical.
"""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = os.path.join(ROOT, "tests", "calibration")
MECHANISMS = {
    "capacitor": "fewer MIM units in every path",
    "switch": "narrower switches",
    "last_stage": "output-set last stages loaded",
}
BENCHES = ("sparams_tx", "test_mode")
FIGURES = {"sparams_tx": ("isolation_db",), "test_mode": ("screen", "screen_isolation_db")}
CORNERS = ("typical", "slow_hot")
ISOLATION = 20.0


class RunError(Exception):
    pass


def mechanism(part):
    for prefix in MECHANISMS:
        if part.startswith(prefix + "_"):
            return prefix
    raise RunError(f"part {part} names no known mechanism")


def change(part):
    """Second line of the part's patch, which states the change."""
    with open(os.path.join(PATCHES, part + ".patch")) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 2 or not lines[1].strip():
        raise RunError(f"the patch of {part} does not state its change on its second line")
    return lines[1].strip().rstrip(".")


def read_log(path, bench):
    """({figure: value}, notes) from one log, which must end in an exit status.

    signoff sim exits non-zero when a degraded part misses a row, so a run counts as failed only
    when a figure is missing.
    """
    with open(path) as handle:
        text = handle.read()
    name = os.path.basename(path)
    if not re.search(r"^exit status \d+$", text, re.M):
        raise RunError(f"{name} has no exit status")
    values = {}
    for figure in FIGURES[bench]:
        found = re.findall(rf"(?<![\w]){re.escape(figure)}\s*=\s*([-+0-9.eE]+|nan|inf)", text)
        if not found:
            first = text.splitlines()[0] if text.strip() else "empty log"
            raise RunError(f"{name} prints no {figure}: {first}")
        values[figure] = float(found[-1])
    notes = [line[len("note: "):] for line in text.splitlines() if line.startswith("note: ")]
    commits = re.findall(r"^commit (.+)$", text, re.M)
    if not commits:
        raise RunError(f"{name} does not name the commit of its tree")
    values["commit"] = commits[0]
    return values, notes


def runs(folder):
    """{(part, corner): {figure: value or RunError}} for every log in folder."""
    table = {}
    for name in sorted(os.listdir(folder)):
        match = re.fullmatch(r"(\w+)\.(\w+)\.(\w+)\.log", name)
        if not match:
            continue
        part, bench, corner = match.groups()
        if bench not in BENCHES:
            raise RunError(f"{name} names no known bench")
        row = table.setdefault((part, corner), {})
        try:
            values, notes = read_log(os.path.join(folder, name), bench)
        except RunError as error:
            row[bench] = error
            continue
        row.setdefault("commits", set()).add(values.pop("commit"))
        row.update(values)
        row.setdefault("notes", []).extend(f"{part}, {bench} at {corner}: {note}" for note in notes)
    if not table:
        raise RunError(f"{folder} holds no run logs")
    return table


def complete(row):
    return all(name in row for bench in BENCHES for name in FIGURES[bench])


def screen_at(points):
    """Screen at ISOLATION dB, log-linear between the parts of one mechanism."""
    points = sorted(points)
    if len(points) == 1:
        return points[0][1]
    (x1, y1), (x2, y2) = points[0], points[-1]
    if x1 == x2 or y1 <= 0 or y2 <= 0:
        return min(y1, y2)
    slope = (math.log(y2) - math.log(y1)) / (x2 - x1)
    return math.exp(math.log(y1) + slope * (ISOLATION - x1))


def lowest_mechanism(table):
    """(mechanism, its parts) with the lowest screen at ISOLATION dB at typical."""
    points = {}
    for (part, corner), row in table.items():
        if corner == "typical" and complete(row):
            points.setdefault(mechanism(part), []).append((part, row["isolation_db"], row["screen"]))
    if not points:
        return None, []
    chosen = min(points, key=lambda key: screen_at([(x, y) for _, x, y in points[key]]))
    return chosen, sorted({part for part, corner in table if corner == "typical" and mechanism(part) == chosen})


def cell(row, name, form):
    if name in row:
        return form.format(row[name])
    for bench in BENCHES:
        if name in FIGURES[bench] and bench in row:
            return "failed"
    return "not run"


def grid(header, rows):
    widths = [max(len(str(line[n])) for line in [header] + rows) for n in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    out = [rule, "| " + " | ".join(str(text).ljust(width) for text, width in zip(header, widths)) + " |",
           rule.replace("-", "=")]
    for line in rows:
        out += ["| " + " | ".join(str(text).ljust(width) for text, width in zip(line, widths)) + " |", rule]
    return out


def table_text(table):
    order = {corner: n for n, corner in enumerate(CORNERS)}
    keys = sorted(table, key=lambda key: (list(MECHANISMS).index(mechanism(key[0])), key[0], order.get(key[1], 9)))
    rows, failures = [], []
    for part, corner in keys:
        row = table[(part, corner)]
        failures += [f"{part} at {corner}: {row[bench]}" for bench in BENCHES if isinstance(row.get(bench), RunError)]
        failures += [f"{part} at {corner}: no {bench} log" for bench in BENCHES
                     if bench not in row and not all(name in row for name in FIGURES[bench])]
        difference = f"{row['screen_isolation_db'] - row['isolation_db']:+.2f}" if complete(row) else ""
        rows.append([part, MECHANISMS[mechanism(part)], corner, cell(row, "isolation_db", "{:.2f}"),
                     cell(row, "screen", "{:.4f}"), cell(row, "screen_isolation_db", "{:.2f}"), difference])
    commits = sorted(set().union(*(row.get("commits", set()) for row in table.values())))
    lines = [
        ".. Generated file, written by doc/screen_calibration.py from the runs of make screen-calibration.",
        "   Edit the generator or the parts in tests/calibration, not this table.",
        "",
        "Screen calibration",
        "==================",
        "",
        "Parts degraded on the chip, each a patch in tests/calibration, run on the schematic with "
        "``signoff sim signoff/circulator.toml BENCH --corner CORNER --samples 0 --schematic``. "
        "The isolation is sparams_tx's, and the screen and the isolation that it implies are test_mode's.",
        "",
        f"Made by ``make screen-calibration`` on the tree of commit {' and of commit '.join(commits) or 'unknown'}.",
        "",
    ]
    lines += grid(["Part", "Mechanism", "Corner", "Isolation (dB)", "Screen", "Screen isolation (dB)",
                   "Difference (dB)"], rows)
    lines += ["", "Changes:", ""]
    lines += [f"- {part}: {change(part)}." for part in sorted({part for part, _ in keys})]
    window = limit_window(table)
    if window:
        lines += ["", f"The parts under 20 dB read a screen of at least {window[0]:.4f} and those above 20 dB "
                  f"at most {window[1]:.4f}, over every corner run."]
    notes = [note for key in keys for note in table[key].get("notes", [])]
    if notes:
        lines += ["", "Notes on single runs:", ""] + [f"- {note}" for note in notes]
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n", failures


def limit_window(table):
    """(least screen of a part under ISOLATION, greatest screen of a part above it), complete rows only."""
    bad = [row["screen"] for row in table.values() if complete(row) and row["isolation_db"] < ISOLATION]
    good = [row["screen"] for row in table.values() if complete(row) and row["isolation_db"] >= ISOLATION]
    if not bad or not good:
        return None
    return min(bad), max(good)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="screen_calibration")
    parser.add_argument("command", choices=("slow-hot", "table"))
    parser.add_argument("folder")
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    try:
        table = runs(args.folder)
        if args.command == "slow-hot":
            chosen, parts = lowest_mechanism(table)
            if chosen is None:
                print("error: no mechanism has a complete typical run", file=sys.stderr)
                return 1
            print(f"{chosen}: slow_hot runs of {' '.join(parts)}", file=sys.stderr)
            print(" ".join(os.path.join(args.folder, f"{part}.{bench}.slow_hot.log") for part in parts for bench in BENCHES))
            return 0
        if not args.output:
            print("error: table needs --output", file=sys.stderr)
            return 1
        text, failures = table_text(table)
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
