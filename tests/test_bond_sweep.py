import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("bond_sweep", ROOT / "doc" / "bond_sweep.py")
bond_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bond_sweep)

EXTRACTED = "* The cells of bench sparams_tx\n* bank, extracted by the project\n.subckt bank vx rx\n.ends\n"
SCHEMATIC = "* The cells of bench sparams_tx\n* bank\n.subckt bank vx rx\n.ends\n"


def run_folders(log, netlist=EXTRACTED):
    """A netlist in the run folder of every run that the log prints, where signoff sim leaves it."""
    lines = log.read_text().splitlines()
    out = lines[1].split("--out ")[1].split()[0]
    for line in lines[2:]:
        match = re.match(r"^sparams_tx (\w+(?: \w+=\S+)*): ", line)
        if match:
            folder = Path(out, "spec", "sparams_tx", re.sub(r"[^\w.+-]", "_", match[1]))
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(netlist)


def table(path):
    """The list-table's rows after its header, as lists of cells."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[len("     - "):])
    return rows[1:]


def sweep(tmp_path, monkeypatch, logs, netlist=EXTRACTED):
    monkeypatch.chdir(tmp_path)
    for log in logs:
        run_folders(log, netlist)
    status = bond_sweep.main([str(log) for log in logs] + ["--output", "bond_sweep.rst"])
    return status, table(tmp_path / "bond_sweep.rst"), (tmp_path / "bond_sweep.rst").read_text()


def test_known_values(tmp_path, monkeypatch):
    logs = [CASES / "bond_sweep_scale.log", CASES / "bond_sweep_coupling.log"]
    status, rows, text = sweep(tmp_path, monkeypatch, logs)
    assert status == 0
    assert rows == [
        ["nominal", "typical", "38.20", "2.10", "36.10", "holds"],
        ["nominal", "slow_cold", "36.50", "2.40", "34.10", "holds"],
        ["every bond's inductance 30% short", "typical", "33.40", "2.20", "31.20", "holds"],
        ["every bond's inductance 30% short", "slow_cold", "31.90", "2.50", "29.40", "holds"],
        ["every bond's inductance 30% long", "typical", "29.60", "2.30", "27.30", "misses"],
        ["every bond's inductance 30% long", "slow_cold", "30.00", "2.60", "27.90", "holds"],
        ["mutual coupling off", "typical", "34.25", "2.15", "32.50", "holds"],
        ["mutual coupling off", "slow_cold", "28.75", "2.45", "26.50", "misses"],
    ]
    assert "``make bond-sweep`` on commit 0000000." in text
    assert "failed" not in text


def test_missing_values_fail(tmp_path, monkeypatch):
    status, rows, text = sweep(tmp_path, monkeypatch, [CASES / "bond_sweep_broken.log"])
    assert status == 1
    assert [row[:2] for row in rows] == [[case, corner] for case in ("nominal", "every bond's inductance 30% short",
                                                                     "every bond's inductance 30% long")
                                         for corner in ("typical", "slow_cold")]
    verdicts = {tuple(row[:2]): row[5] for row in rows}
    assert rows[0][2:] == ["38.20", "2.10", "36.10", "holds"]
    assert rows[1][2:5] == ["", "", ""]
    assert verdicts[("nominal", "slow_cold")].startswith("failed run: printed no isolation\\_db")
    assert verdicts[("every bond's inductance 30% short", "typical")].startswith("failed run: the post script exited")
    assert verdicts[("every bond's inductance 30% short", "slow_cold")].startswith(
        "failed run: signoff sim printed no line for it and exited with status 1")
    assert verdicts[("every bond's inductance 30% long", "typical")] == "failed run: isolation\\_db has no value"
    assert verdicts[("every bond's inductance 30% long", "slow_cold")] == "holds"
    assert "with uncommitted changes" in text
    assert "4 of 6 runs failed" in text


def test_schematic_bank_fails(tmp_path, monkeypatch):
    status, rows, _ = sweep(tmp_path, monkeypatch, [CASES / "bond_sweep_coupling.log"], SCHEMATIC)
    assert status == 1
    assert all(row[5].startswith("failed run: its netlist holds no extracted bank") for row in rows)

