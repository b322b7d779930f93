"""Full retimer sweep record"""

import argparse
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

BENCH = "retimer_sweep_full"
FIGURES = ("skew_taps", "skew_spread_taps", "flip_taps", "count_errors", "skew12_taps", "tap_ps",
           "retimer_instant_ps", "tdc_offset_ps", "sweep_points")
INTEGERS = ("count_errors", "sweep_points")

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MODE = re.compile(r"^# corner (\w+), .*, (full|short) sweep$")
STARTED = re.compile(r"^# (\w+): FCW (\d+), (\d+) reference edges, ([0-9.]+) ns$")
FINISHED = re.compile(r"^# (\w+): (\d+) time points, ([0-9.]+) CPU-s, ")
JUDGED = re.compile(r"^# FCW (\d+): (\d+) points, (\d+) count errors, (\d+) inside the window$")
TOTAL = re.compile(r"^# (\d+) points, (\d+) time points, ([0-9.]+) CPU-minutes of ngspice$")
FAILED = re.compile(r"^retimer_sweep: (.+)$")


def log(text):
    print(f"# {text}", flush=True)


def parse_log(text):
    """State, figures and progress of one corner's full sweep log.

    The state is finished (every figure printed once), failed (the bench's error line) or not
    finished. Raises ValueError for a log of the short sweep, a figure printed twice or not a
    number, a finished log that lacks a figure or the CPU total, or any line it can't read."""
    corner = {"name": None, "figures": {}, "runs": [], "started": [], "judged": {}, "cpu_minutes": None,
              "error": None}
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        line = line.rstrip()

        # Take a crash's last line as its error
        if line == "Traceback (most recent call last):":
            corner["error"] = next(rest.strip() for rest in reversed(lines) if rest.strip())
            break

        if not line:
            continue
        if match := MODE.match(line):
            if match.group(2) != "full":
                raise ValueError(f"line {number}: a log of the short sweep")
            corner["name"] = match.group(1)
        elif match := STARTED.match(line):
            corner["started"].append({"run": match.group(1), "fcw": int(match.group(2)),
                                      "edges": int(match.group(3)), "ns": float(match.group(4))})
        elif match := FINISHED.match(line):
            corner["runs"].append({"run": match.group(1), "time_points": int(match.group(2)),
                                   "cpu_s": float(match.group(3))})
        elif match := JUDGED.match(line):
            corner["judged"][int(match.group(1))] = {"points": int(match.group(2)), "errors": int(match.group(3)),
                                                     "replaced": int(match.group(4))}
        elif match := TOTAL.match(line):
            corner["cpu_minutes"] = float(match.group(3))
        elif line.startswith("# "):
            continue
        elif match := FIGURE.match(line):
            name, value = match.groups()
            if name not in FIGURES:
                raise ValueError(f"line {number}: unknown figure {name}")
            if name in corner["figures"]:
                raise ValueError(f"line {number}: {name} printed twice")
            try:
                corner["figures"][name] = int(value) if name in INTEGERS else float(value)
            except ValueError:
                raise ValueError(f"line {number}: {name} is not a number ({value})") from None
        elif match := FAILED.match(line):
            corner["error"] = match.group(1)
        else:
            raise ValueError(f"line {number}: unread line: {line}")

    if corner["name"] is None:
        raise ValueError("no corner line: not a log of the full retimer sweep")
    missing = [name for name in FIGURES if name not in corner["figures"]]
    if corner["error"]:
        corner["state"] = "failed"
    elif not missing:
        corner["state"] = "finished"
    elif len(missing) < len(FIGURES):
        raise ValueError(f"figures {', '.join(missing)} missing from a log that printed others")
    else:
        corner["state"] = "not finished"
    if corner["state"] == "finished" and corner["cpu_minutes"] is None:
        raise ValueError("a finished log without its CPU-minutes")
    return corner


def reached(corner):
    """What a corner that did not finish reached, in a sentence."""
    cpu = sum(run["cpu_s"] for run in corner["runs"]) / 60
    done = ", ".join(run["run"] for run in corner["runs"]) or "none"
    if corner["started"]:
        last = corner["started"][-1]
        running = (f"The last run started was {last['run']} (FCW {last['fcw']}, {last['edges']} reference edges, "
                   f"{last['ns']:g} ns).")
    else:
        running = "No simulation run was started."
    return f"Runs completed: {done}, {cpu:.1f} CPU-minutes of ngspice. {running}"


def table(rows):
    width = [max(len(row[column]) for row in rows) for column in range(2)]
    rule = " ".join("=" * size for size in width)
    lines = [rule, " ".join(cell.ljust(size) for cell, size in zip(rows[0], width)).rstrip(), rule]
    lines += [" ".join(cell.ljust(size) for cell, size in zip(row, width)).rstrip() for row in rows[1:]]
    return lines + [rule]


def corner_section(name, corner, stopped=False):
    lines = [name, "-" * len(name), ""]
    if corner is None:
        return lines + ["The corner has no log, so it was not run.", ""]
    if corner["state"] != "finished":
        text = "The sweep failed" if corner["state"] == "failed" else "The sweep did not finish"
        if stopped and corner["state"] == "not finished":
            text = "The run was stopped before the sweep finished"
        if corner["error"]:
            text += f" with ``{corner['error']}``"
        return lines + [f"{text}, so the corner has no figures. {reached(corner)}", ""]

    figures = corner["figures"]
    rows = [("figure", "value"),
            ("count errors", str(figures["count_errors"])),
            ("points", str(figures["sweep_points"]))]
    for fcw in sorted(corner["judged"], reverse=True):
        judged = corner["judged"][fcw]
        rows.append((f"points at FCW {fcw} (inside the flip window)", f"{judged['points']} ({judged['replaced']})"))
    rows += [("SKEW at FCW 18", f"{figures['skew_taps']:.2f} taps"),
             ("SKEW at FCW 12", f"{figures['skew12_taps']:.2f} taps"),
             ("SKEW spread", f"{figures['skew_spread_taps']:.2f} taps"),
             ("flip width", f"{figures['flip_taps']:.2f} taps"),
             ("mean tap", f"{figures['tap_ps']:.2f} ps"),
             ("CPU-minutes of ngspice", f"{corner['cpu_minutes']:.1f}")]
    return lines + table(rows) + [""]


def write_record(path, corners, folder, commit, finished_at, stopped=()):
    names = list(corners)
    names = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    lines = [f".. Generated by make retimer_sweep_full (benches/retimer_sweep_record.py) from the signoff sim",
             f".. run of bench {BENCH} in {folder} at commit {commit}, logs last written {finished_at}.",
             ".. Edits are overwritten by the next run.",
             "",
             "Full retimer sweep",
             "==================",
             "",
             "The full sweep runs the reference buffer, TDC, retimer and counter on transistors (schematic) and moves "
             "FREF one tap apart over a whole DCO period at FCW 12 and 18, with 2 ps steps across the count flip. "
             "SKEW is taken from FCW 18, and every point at both words is judged by the count rule with the wider "
             "flip. Points whose dT_R + SKEW lies within 1 + FLIP/2 taps of half a period are replaced by the "
             "logic's prediction and are not counted as errors.",
             "",
             f"You can rerun it with ``make retimer_sweep_full``, which runs {names} side by side, one ngspice "
             "process each. The signoff bench ``retimer_sweep`` runs the short form of the same sweep.",
             ""]
    for name, corner in corners.items():
        lines += corner_section(name, corner, name in stopped)
    Path(path).write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="record of the full retimer sweep")
    parser.add_argument("folder", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--stopped", default="", help="corners whose run was stopped before it ended")
    options = parser.parse_args(arguments)

    corners = {}
    stamps = []
    for name in options.corners.split(","):
        path = options.folder / "spec" / BENCH / name / "command.log"
        if not path.is_file():
            log(f"{name}: no log at {path}")
            corners[name] = None
            continue
        corners[name] = parse_log(path.read_text(errors="replace"))
        if corners[name]["name"] != name:
            raise ValueError(f"{path}: a log of corner {corners[name]['name']}")
        stamps.append(path.stat().st_mtime)
        log(f"{name}: {corners[name]['state']}")
    finished_at = (datetime.fromtimestamp(max(stamps), timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
                   if stamps else "never")
    stopped = [name for name in options.stopped.split(",") if name]
    unknown = [name for name in stopped if name not in corners]
    if unknown:
        raise ValueError(f"stopped corners {', '.join(unknown)} are not among {options.corners}")
    write_record(options.output, corners, options.folder, options.commit, finished_at, stopped)
    log(f"wrote {options.output}")
    incomplete = [name for name, corner in corners.items() if corner is None or corner["state"] != "finished"]
    if incomplete:
        log(f"not finished: {', '.join(incomplete)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"retimer_sweep_record: {error}", file=sys.stderr)
        sys.exit(1)
