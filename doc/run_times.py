"""Time of every simulation in a signoff output folder, for the README's CPU tally.

Each run is one single-threaded ngspice process, or a command bench whose tools run one at a time
on one thread, so with no more runs at once than cores its wall time from the deck (or the
command line) being written to the last file it wrote is its CPU time.
"""

import argparse
import os
import sys
from pathlib import Path


def runs(folder):
    """[(run folder relative to folder, seconds)] for every run.sp or command below folder."""
    found = []
    starts = sorted(Path(folder).rglob("run.sp")) + sorted(Path(folder).rglob("command.log.cmd"))
    for start in starts:
        log = start.with_name("run.log" if start.name == "run.sp" else "command.log")
        if not log.exists():
            raise FileNotFoundError(f"{start.parent} has a deck or command but no log")
        latest = max(os.path.getmtime(path) for path in start.parent.rglob("*") if path.is_file())
        found.append((str(start.parent.relative_to(folder)), latest - os.path.getmtime(start)))
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_times")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"error: no runs under {args.folder}", file=sys.stderr)
        return 1
    for name, seconds in found:
        print(f"{name} {seconds / 60:.1f} min")
    print(f"total {sum(seconds for _, seconds in found) / 60:.1f} min in {len(found)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
