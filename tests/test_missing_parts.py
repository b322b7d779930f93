"""Benches and tests with a part missing"""

import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$", re.M)


def tracked_copy(destination):
    """Copy the tracked files of the working tree."""
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    names = [name for name in listing.stdout.split("\0") if name]
    assert names, "git lists no tracked files"
    for name in names:
        source = ROOT / name
        if not source.exists():
            continue
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    return destination


def model_bench(tree, folder):
    """Run the model bench in tree at tt, with an ngspice that only leaves a mark that it ran."""
    tools = folder / "tools"
    tools.mkdir()
    mark = folder / "ngspice_ran"
    ngspice = tools / "ngspice"
    ngspice.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    ngspice.chmod(0o755)

    # Give the bench the corner that signoff would
    run = folder / "run"
    run.mkdir()
    header = folder / "header.spice"
    header.write_text(".temp 25\n")
    netlist = folder / "netlist.spice"
    netlist.write_text("".join((tree / "analog" / f"{block}.sp").read_text()
                               for block in ("dco", "counter", "tdc", "retimer", "refbuf", "outbuf")))
    environment = {**os.environ, "PATH": f"{tools}{os.pathsep}{os.environ.get('PATH', '')}",
                   "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt"}
    result = subprocess.run([sys.executable, "benches/model_bench.py"], cwd=tree, env=environment,
                            capture_output=True, text=True, timeout=120)
    return result, mark.exists()


def test_model_bench_stops_without_the_retimer_search(tmp_path):
    tree = tracked_copy(tmp_path / "tree")
    (tree / "benches" / "skew_parts.py").unlink()
    result, ran = model_bench(tree, tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "skew_parts" in result.stderr
    assert not ran, "ngspice ran before the bench found the search missing"


def test_model_bench_reaches_ngspice_with_the_search(tmp_path):
    # Show that the corner given above is enough to start a run, so the test before fails for the search alone
    tree = tracked_copy(tmp_path / "tree")
    result, ran = model_bench(tree, tmp_path)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert ran


def test_logic_tests_fail_without_the_cosimulation_wrapper(tmp_path):
    tree = tracked_copy(tmp_path / "tree")
    (tree / "benches" / "cosim" / "pll_cosim.sv").unlink()
    environment = {**os.environ, "BUILD_DIR": str(tmp_path / "build"), "STOP_ON_FAILURE": "1"}

    # Run the script in a session of its own, so a time-out also stops its compilers
    script = subprocess.Popen(["bash", "tb/run_tests.sh"], cwd=tree, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = script.communicate(timeout=600)
    except subprocess.TimeoutExpired:
        os.killpg(script.pid, signal.SIGKILL)
        script.communicate()
        raise
    print(output)
    assert script.returncode != 0
    assert "FAIL lint pll_cosim" in output
    assert "MISS" not in output
