"""Block bench decks that stop early"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["dco", "counter", "tdc", "retimer", "refbuf", "outbuf"]
PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT is not set")) / "asap7"


def rows(bench):
    """Project rows of pll.toml whose figure the bench prints, as {figure: (min, max)}."""
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    found = {}
    for row in config.get("spec", []):
        name, _, figure = row["figure"].partition(".")
        if name == bench:
            found[figure] = (row.get("min"), row.get("max"))
    return found


def fails(value, limits):
    low, high = limits
    return (low is not None and value < low) or (high is not None and value > high)


def run_stopped(folder, bench, stop_at):
    """Run a bench deck at tt, 25 C with every transient stopped at stop_at, and return its figures."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    header = [
        f".include {PDK / 'models' / 'ngspice' / '7nm_TT.pm'}",
        ".temp 25",
        ".param vdd=0.7",
        ".param cap_scale=1.0",
    ] + [f".include {ROOT / 'analog' / f'{cell}.sp'}" for cell in CELLS]
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith("tran "):
            body.append(f"stop when time > {stop_at}")
        body.append(line)
    (folder / "run.sp").write_text("\n".join([lines[0]] + header + body) + "\n")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    assert "condition met" in text, f"{bench}: the transient was not stopped early"
    figures = {}
    for name, value in re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", text, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.mark.parametrize("bench, stop_at", [("retimer", "3n"), ("outbuf", "1n"), ("refbuf", "3n"), ("counter", "2n")])
def test_early_stop_prints_failing_figures(tmp_path, bench, stop_at):
    print(f"{bench} stopped at {stop_at}")
    figures = run_stopped(tmp_path, bench, stop_at)
    limits = rows(bench)
    assert limits, f"no rows of pll.toml use the {bench} bench"
    for figure, bounds in limits.items():
        assert figure in figures, f"{bench} printed no {figure}"
        assert all(fails(value, bounds) for value in figures[figure]), f"{bench}.{figure} = {figures[figure]} passes"


def test_tdc_stopped_early_fails_in_post(tmp_path):
    print("tdc stopped at 0.3n, before the edge reaches tap 47")
    run_stopped(tmp_path, "tdc", "0.3n")
    plan = (tmp_path / "tdc_plan.txt").read_text()
    assert "sweep samples" not in plan, "the sweep ran after a span run that stopped early"
    result = subprocess.run(["python3", str(ROOT / "benches" / "tdc_post.py")], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0, "tdc_post passed a run that stopped early"
    assert not re.search(r"^[a-z_]+ = ", result.stdout, re.M), "tdc_post printed figures for a run that stopped early"


def test_counter_restart_holds_every_internal_net():
    """A sample run that restarts from the carry search must hold every net of the counter."""
    cell = (ROOT / "analog" / "counter.sp").read_text()
    header = re.search(r"^\.subckt\s+counter\s+(.*?)(?=^[^+])", cell, re.M | re.S).group(1)
    ports = {name.lower() for name in header.replace("+", " ").split() if "=" not in name and name != "params:"}
    nets = set()
    for line in cell.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn":
            nets.update(field.lower() for field in fields[1:5])
    internal = nets - ports - {"vdd", "vss"}
    deck = (ROOT / "benches" / "counter.sp").read_text().lower()
    held = set(re.findall(r"v\(xdut\.(\w+)\)=\{ic_", deck))
    saved = set(re.search(r"foreach node (bit0 .*?)\n\s+let value = v\(xdut", deck, re.S).group(1)
                .replace("+", " ").split())
    assert internal and internal == held == saved
