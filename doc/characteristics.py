"""Electrical characteristics table of the datasheet from the run folders of a signoff run.

Usage: build/venv/bin/python doc/characteristics.py SPEC COMMIT > doc/characteristics.rst
where SPEC is the signoff run's spec folder (build/signoff/circulator/spec) and COMMIT names the
tree that it ran on. Every figure is read from what a bench printed.
"""

import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
TRANSISTORS = "transistors, extracted bank"

# label, bench, figure, unit, source
ROWS = [
    ("Tx to Ant insertion loss", "sparams_tx", "tx_ant_loss_db", "dB", TRANSISTORS),
    ("Ant to Rx insertion loss", "sparams_ant", "ant_rx_loss_db", "dB", TRANSISTORS),
    ("Tx to Rx isolation", "sparams_tx", "isolation_db", "dB", TRANSISTORS),
    ("Ant to Tx isolation", "sparams_ant", "ant_tx_isolation_db", "dB", TRANSISTORS),
    ("Image at Ant below direct, Tx drive", "sparams_tx", "image_rejection_db", "dB", TRANSISTORS),
    ("Return loss at Tx", "sparams_tx", "tx_return_loss_db", "dB", TRANSISTORS),
    ("Return loss at Ant", "sparams_ant", "ant_return_loss_db", "dB", TRANSISTORS),
    ("Circulation, Ant over Rx for a Tx drive", "sparams_tx", "circulation_db", "dB", TRANSISTORS),
    ("Reversal, Rx counter-clockwise over clockwise", "test_mode", "reversal_db", "dB", TRANSISTORS),
    ("Clock feedthrough at Ant, worst harmonic", "quiet", "feedthrough_dbm", "dBm", TRANSISTORS),
    ("Clock feedthrough at the Rx port, worst of 1 to 16 x 433.92 MHz", "quiet", "feedthrough_rx_dbm", "dBm", TRANSISTORS),
    ("Clock feedthrough at the Rx port, 8 x 433.92 MHz", "quiet", "feedthrough_rx_8_dbm", "dBm", TRANSISTORS),
    ("Die supply bounce at 8 x 433.92 MHz, peak", "quiet", "bounce_8_mv", "mV", TRANSISTORS),
    ("Die ground bounce at 8 x 433.92 MHz, peak", "quiet", "ground_bounce_8_mv", "mV", TRANSISTORS),
    ("Supply power, circulating, controller as gates", "quiet", "power_mw", "mW", TRANSISTORS),
    ("On-chip supply droop", "quiet", "droop_mv", "mV", TRANSISTORS),
    ("Detector step, reciprocal less clockwise", "test_mode", "detector_step_mv", "mV", TRANSISTORS),
    ("Detector gain K", "detector", "gain_per_v2", "1/V²", "transistors, detector block"),
    ("Screen", "test_mode", "screen", "", TRANSISTORS),
    ("Switch-gate pulse width, narrowest", "phase_gen", "width_min_ps", "ps", TRANSISTORS),
    ("Switch-gate pulse width, widest", "phase_gen", "width_max_ps", "ps", TRANSISTORS),
    ("Least gap between phases", "phase_gen", "gap_min_ps", "ps", TRANSISTORS),
    ("Worst stagger error", "phase_gen", "skew_worst_ps", "ps", TRANSISTORS),
    ("Divider quadrature error at 1.3 times the clock", "div2_margin", "quadrature_error_deg", "deg", "transistors, schematic"),
    ("Tx to Rx isolation, error model", "model", "isolation_db", "dB", "model"),
    ("Ant to Rx noise figure, estimate", "model", "ant_rx_noise_figure_estimate_db", "dB", "model"),
    ("Tx to Rx isolation, Ant at VSWR 1.5, worst phase", "model", "isolation_vswr1p5_worst_db", "dB", "model"),
    ("Tx to Rx isolation, Ant at VSWR 1.5, median phase", "model", "isolation_vswr1p5_median_db", "dB", "model"),
    ("Tx to Rx isolation, Ant at VSWR 2, worst phase", "model", "isolation_vswr2_worst_db", "dB", "model"),
    ("Tx to Rx isolation, Ant at VSWR 2, median phase", "model", "isolation_vswr2_median_db", "dB", "model"),
]


def point(folder):
    """(corner, sampled) of a run folder, from its name (CORNER, or CORNER with a sample number)."""
    for corner in CORNERS:
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner, "sample" in folder.name
    raise ValueError(f"{folder} is not a run of a locked corner")


def values(folder):
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = VALUE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def collect(spec):
    table = {}
    folders = {path.parent for pattern in ("*/*/run.log", "*/*/command.log") for path in Path(spec).glob(pattern)}
    if not folders:
        raise ValueError(f"no runs under {spec}")
    for folder in sorted(folders):
        corner, sample = point(folder)
        for name, value in values(folder).items():
            table.setdefault((folder.parent.name, name), []).append((corner, sample, value))
    return table


def cell(entries, corner, sampled):
    picked = [value for where, sample, value in entries if where == corner and sample == sampled]
    if not picked:
        return ""
    low, high = min(picked), max(picked)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, commit = argv
    try:
        table = collect(spec)
    except (OSError, IndexError, ValueError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    lines = [".. Generated file, written by doc/characteristics.py from a signoff run. Edit the generator.", "",
             f"From ``signoff run signoff/circulator.toml`` in the clean-clone CI of commit {commit}. Corners",
             "are the locked four; the mismatch column is the six fixed samples at typical.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Characteristic", "     - Unit", *[f"     - {corner}" for corner in CORNERS],
             "     - Six samples", "     - Source"]
    missing = []
    for label, bench, figure, unit, source in ROWS:
        entries = table.get((bench, figure))
        if not entries:
            missing.append(f"{bench}.{figure}")
            continue
        lines += [f"   * - {label}", f"     - {unit}", *[f"     - {cell(entries, corner, False)}" for corner in CORNERS],
                  f"     - {cell(entries, 'typical', True)}", f"     - {source} ({bench})"]
    if missing:
        print(f"characteristics: the run printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
