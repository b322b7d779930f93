#!/usr/bin/env python3
"""Logic bench runner"""

import argparse
import json
import os
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import input_paths  # noqa: E402
import measure  # noqa: E402

CASES = (
    "cold_lock_fcw12_ss", "cold_lock_fcw18_ss", "cold_lock_fcw12_ff", "cold_lock_fcw18_ff",
    "relock_drift_ss", "relock_drift_ff", "drift_range_ss", "drift_range_ff", "fcw_new_word", "fcw_known_word",
    "target_out_of_range", "target_at_range_edge", "loss_of_lock", "band_edge_drift",
    "sleep_and_toggle_offsets", "sleep_during_search", "gear_shift",
)

# fine_pins, band_pins, dco_en and reg_rdata, every one counted unknown when the reset test can't run
OUTPUT_BITS = 127 + 7 + 1 + 16
SEED = 1


def log(text):
    print(text, flush=True)


def sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def reset_test(folder):
    """Build and run tb/reset_test.sv in Icarus; returns unknown_outputs, or None if it can't run."""
    log("== reset test (Icarus)")
    image = folder / "reset_test.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                                str(ROOT / "tb" / "reset_test.sv"), *sources()],
                               capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        log(f"reset test: iverilog did not start: {error}")
        return None
    (folder / "reset_test_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        log("reset test: iverilog failed")
        log("\n".join(line for line in build.stderr.splitlines() if "sorry:" not in line)[-3000:])
        return None
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        log(f"reset test: vvp did not start: {error}")
        return None
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    log(run.stdout.strip())
    found = measure.read_unknown_outputs(run.stdout)
    if found is None:
        log(f"reset test: no unknown_outputs line (exit {run.returncode})")
    return found


def path_checks(folder):
    """Paths from SLEEP, REG_TOGGLE, TDC_Q and CNT_Q to the flops, in Yosys; None if it can't run."""
    log("== input paths (Yosys)")
    result = input_paths.check(sources(), log_path=folder / "input_paths.log")
    if result is None:
        log("input paths: Yosys did not run or listed no flops, see input_paths.log")
        return None
    failed, rules = result
    for rule, detail in failed:
        log(f"input paths: {rule}: {detail}")
    log(f"input paths: {rules - len(failed)} of {rules} rules hold")
    return failed, rules


def cocotb_cases(folder, cases):
    """Build pll_ctrl and run the cases; returns (results, verdicts), or None if the bench can't build."""
    log("== cocotb cases (Icarus)")
    build_dir = folder / "sim_build"

    # The runner exits the interpreter when it finds no simulator, so that is caught too
    try:
        from cocotb_tools.runner import get_runner

        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel="pll_ctrl", build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=folder / "cocotb_build.log")
    except (Exception, SystemExit) as error:  # noqa: BLE001 - any build failure fails every case
        log(f"cocotb build failed: {error!r}")
        log((folder / "cocotb_build.log").read_text()[-3000:] if (folder / "cocotb_build.log").exists() else "")
        return None

    records = folder / "cases.jsonl"
    records.unlink(missing_ok=True)
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    environment = {"LOGIC_RUN_DIR": str(folder),
                   "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT / "model"), os.environ.get("PYTHONPATH", "")]),
                   "COCOTB_LOG_LEVEL": os.environ.get("COCOTB_LOG_LEVEL", "INFO")}
    try:
        runner.test(test_module="test_logic", hdl_toplevel="pll_ctrl", build_dir=build_dir, test_dir=folder,
                    results_xml=str(xml), testcase=list(cases), seed=SEED, extra_env=environment,
                    timescale=("1ps", "1ps"))
    except (Exception, SystemExit) as error:  # noqa: BLE001 - a crashed simulator leaves the cases unrun
        log(f"cocotb run failed: {error!r}")

    results = {}
    if records.exists():
        for line in records.read_text().splitlines():
            record = json.loads(line)
            results[record["case"]] = record
    return results, read_verdicts(xml)


def read_verdicts(path):
    """Pass (True) or fail (False) of each test in cocotb's results.xml; empty if there is none."""
    verdicts = {}
    if not path.exists():
        return verdicts
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError:
        return verdicts
    for test in tree.iter("testcase"):
        bad = any(child.tag in ("failure", "error", "skipped") for child in test)
        verdicts[test.get("name")] = not bad
    return verdicts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/logic_bench)")
    args = parser.parse_args()
    cases = tuple(args.case or CASES)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)

    unknown = reset_test(folder)
    paths = path_checks(folder)
    ran = cocotb_cases(folder, cases)
    broken = unknown is None or ran is None or paths is None

    log("== cases")
    if ran is None:
        lines, failures, count = [f"FAIL {name}: the bench did not build" for name in cases], len(cases), 0
    else:
        lines, failures, count = measure.summarise(cases, *ran)
    if paths is None:
        lines.append("FAIL input_paths: Yosys did not run")
        failures += 1
    elif paths[0]:
        lines.append("FAIL input_paths: " + "; ".join(f"{rule}: {detail}" for rule, detail in paths[0]))
        failures += len(paths[0])
    else:
        lines.append(f"PASS input_paths ({paths[1]} rules)")
    for line in lines:
        log(line)
    if ran is not None and not ran[0]:
        broken = True

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"cpu time {usage.ru_utime + usage.ru_stime:.0f} s")
    if unknown is None:
        log(f"reset test did not run: all {OUTPUT_BITS} output bits counted unknown")
    log(f"failures = {failures}")
    log(f"cases = {count}")
    log(f"unknown_outputs = {OUTPUT_BITS if unknown is None else unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
