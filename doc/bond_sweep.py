"""Bond sweep table from the logs of make bond-sweep.

Usage: build/venv/bin/python doc/bond_sweep.py LOG [LOG ...] --output doc/bond_sweep.rst
where each LOG holds one signoff sim of the sweep, with the commit of its tree on its first line,
the command on its second and its exit status on its last.
"""

import argparse
import dataclasses
import itertools
import re
import shlex
import sys
from pathlib import Path

ISOLATION_PLAN_DB = 30.0
FIGURES = ("isolation_db", "tx_ant_loss_db", "circulation_db")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(Exception):
    pass


@dataclasses.dataclass
class Run:
    case: str
    corner: str
    figures: dict
    fault: str = ""


# LOGS
def value(word):
    return float(word) if re.fullmatch(NUMBER, word) else word


def case(changes):
    words = []
    for name, number in changes:
        if name == "bond_scale" and number != 1:
            words.append(f"every bond's inductance {abs(number - 1) * 100:.0f}% {'short' if number < 1 else 'long'}")
        elif name == "bond_coupling" and number == 0:
            words.append("mutual coupling off")
        elif name == "bond_coupling" and number != 1:
            words.append(f"mutual coupling times {number:g}")
        elif name not in ("bond_scale", "bond_coupling"):
            words.append(f"{name} = {number}")
    return ", ".join(words) or "nominal"


def figures_of(text):
    """{name: number or None} where text is signoff's list of a run's figures, else None."""
    found = {}
    for word in re.sub(r" and \d+ more$", "", text).split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER}|none)", word)
        if not match:
            return None
        found[match[1]] = None if match[2] == "none" else float(match[2])
    return found


def fault(found):
    missing = [name for name in FIGURES if name not in found]
    empty = [name for name in FIGURES if name in found and found[name] is None]
    if missing:
        return f"printed no {', '.join(missing)} (only {', '.join(found) or 'nothing'})"
    if empty:
        return f"{', '.join(empty)} has no value"
    return ""


def netlist_fault(folder):
    """Why the run's netlist is not the extracted bank, or ""."""
    cells = folder / "cells.spice"
    if not cells.exists():
        return f"its run folder holds no netlist ({cells})"
    if not re.search(r"(?m)^\* bank, extracted\b", cells.read_text(errors="replace")):
        return f"its netlist holds no extracted bank ({cells})"
    return ""


def option(words, name):
    return [words[n + 1] for n, word in enumerate(words[:-1]) if word == name]


def read_log(path):
    """(commit, bench, [Run]) from one log, with a Run for every point that its command asked for."""
    lines = Path(path).read_text(errors="replace").splitlines()
    if len(lines) < 2 or not lines[0].startswith("commit "):
        raise SweepError(f"{path} does not name the commit of its tree on its first line")
    commit = lines[0][len("commit "):].strip()
    words = shlex.split(lines[1])
    corners, out = option(words, "--corner"), option(words, "--out")
    if words[:2] != ["signoff", "sim"] or len(words) < 4 or len(corners) != 1 or len(out) != 1:
        raise SweepError(f"{path} does not give its signoff sim command with one --corner and one --out on its second line")
    bench = words[3]
    sweeps = [[(name, value(word)) for word in values.split(",")]
              for name, values in (one.split("=", 1) for one in option(words, "--at"))]
    points = [(changes, corner) for changes in itertools.product(*sweeps) for corner in corners[0].split(",")]

    # signoff's own line for each run carries its fault, which the run folder's logs do not
    printed = {}
    label = re.compile(rf"^{re.escape(bench)} (\w+)((?: \w+=\S+)*): (.*)$")
    for line in lines[2:]:
        match = label.match(line)
        if match:
            changes = tuple((name, value(word)) for name, word in (one.split("=", 1) for one in match[2].split()))
            printed[(tuple(sorted(changes)), match[1])] = (match[1] + match[2], match[3])

    status = re.fullmatch(r"exit status (\d+)", lines[-1])
    output = [line for line in lines[2:-1] if line.strip()] if status else []
    ending = (f"signoff sim printed no line for it and exited with status {status[1]}"
              + (f" after: {output[-1]}" if output else "")) if status else "the log ends before signoff sim did"
    runs = []
    for changes, corner in points:
        where, text = printed.get((tuple(sorted(changes)), corner), ("", None))
        run = Run(case(changes), corner, {})
        if text is None:
            run.fault = ending
        elif (found := figures_of(text)) is None:
            run.fault = text
        else:
            run.figures = found
            run.fault = fault(found) or netlist_fault(Path(out[0], "spec", bench, re.sub(r"[^\w.+-]", "_", where)))
        runs.append(run)
    return commit, bench, runs


# TABLE
def escaped(text):
    return re.sub(r"([\\`*|_])", r"\\\1", text)


def number(run, name):
    return "" if run.fault else f"{run.figures[name]:.2f}"


def verdict(run):
    if run.fault:
        return f"failed run: {escaped(run.fault)}"
    return "holds" if run.figures["isolation_db"] >= ISOLATION_PLAN_DB else "misses"


def spoken(names):
    names = list(dict.fromkeys(names))
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def render(commits, benches, runs):
    failed = [run for run in runs if run.fault]
    lines = [
        ".. Generated file, written by doc/bond_sweep.py from the logs of make bond-sweep. Edit the generator.",
        "",
        "Bond sweep",
        "==========",
        "",
        "The Tx-to-Rx isolation is a cancellation at rx, so it depends on where the bank's return current "
        "flows and on the RF bonds at vx and rx. We ran " + spoken(benches) + " at "
        + spoken(run.corner for run in runs) + " for the package cases " + spoken(run.case for run in runs) + ".",
        "",
        f"Made by ``make bond-sweep`` on commit {spoken(commits)}. Every figure comes from a transistor run "
        "with the extracted bank, one corner and one case a run, without mismatch.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Corner",
        "     - Isolation (dB)",
        "     - Tx to Ant loss (dB)",
        "     - Circulation (dB)",
        f"     - Isolation against {ISOLATION_PLAN_DB:.0f} dB",
    ]
    for run in runs:
        lines += [f"   * - {run.case}", f"     - {run.corner}", *[f"     - {number(run, name)}".rstrip() for name in FIGURES],
                  f"     - {verdict(run)}"]
    lines += ["", f"The Budgets section of the nonreciprocal-ring architecture asks for {ISOLATION_PLAN_DB:.0f} dB of "
              "isolation with every bond's inductance 30% off either way, and the last column holds every case to it."]
    if failed:
        lines += ["", f"{len(failed)} of {len(runs)} runs failed and give no verdict."]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bond_sweep")
    parser.add_argument("logs", nargs="+")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    commits, benches, runs = [], [], []
    try:
        for path in args.logs:
            commit, bench, found = read_log(path)
            commits.append(commit)
            benches.append(bench)
            runs += found
    except (OSError, ValueError, SweepError) as error:
        print(f"bond_sweep: {error}", file=sys.stderr)
        return 1
    if not runs:
        print("bond_sweep: the logs asked for no runs", file=sys.stderr)
        return 1
    text, failed = render(commits, benches, runs)
    Path(args.output).write_text(text)
    print(text)
    for run in failed:
        print(f"bond_sweep: {run.case} at {run.corner} failed: {run.fault}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
