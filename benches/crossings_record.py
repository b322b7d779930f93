"""Crossings record"""

import argparse
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ("counter", "retimer", "refbuf", "outbuf", "tdc", "dco")
CROSSINGS = {
    "ss_cold": "ss, 0.665 V, 0 C, capacitors +15 %",
    "ff_hot_low": "ff, 0.665 V, 100 C, capacitors -15 %",
    "ff_cap_high": "ff, 0.735 V, 0 C, capacitors +15 %",
    "ss_cap_low": "ss, 0.665 V, 100 C, capacitors -15 %",
}
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STAMP = re.compile(r"^(status|commit|changed|note) (.+)$")


def log(text):
    print(f"# {text}", flush=True)


def parse_values(text):
    """Rows of signoff's spec/values.csv as a list of dicts with a float value."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise ValueError(f"values.csv: header {header}, expected {VALUES_HEADER}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"values.csv line {number}: {len(fields)} fields")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise ValueError(f"values.csv line {number}: {row['row']} is not a number ({row['value']})") from None
        rows.append(row)
    return rows


def parse_table(text):
    """Rows of signoff's spec/table.md as a list of dicts keyed by its column names."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("table.md: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise ValueError(f"table.md: header {header}, expected {TABLE_HEADER}")
    if not re.fullmatch(r"\|(-+\|)+", lines[1].replace(" ", "")):
        raise ValueError("table.md: no rule under the header")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise ValueError(f"table.md line {number}: unread line: {line}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def row_names(config, root=Path(".")):
    """Row name of each row text (its about) in a configuration and the files it includes.

    Included paths are relative to the project's root, as signoff reads them."""
    names = {}
    seen = set()
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(Path(root) / data["include"])
        for row in data.get("spec", []):
            about = row.get("about", row["name"])
            names.setdefault(about, set()).add(row["name"])
    return names


def join(values, table, names):
    """Each table.md row with its value from values.csv, in the same order.

    A row that signoff could not measure has no worst in table.md and no line in values.csv, so
    it takes its name from the configuration. A run at one crossing gives one value a row, so the
    table's worst must equal it."""
    remaining = list(values)
    joined = []
    for row in table:
        if not row["Worst"]:
            candidates = names.get(row["Row"], set())
            if len(candidates) != 1:
                raise ValueError(f"table.md: no single row named for {row['Row']!r}")
            joined.append({"row": candidates.pop(), "value": None, "unit": row["Unit"], "limit": row["Limit"],
                           "status": row["Status"], "netlist": None})
            continue
        if not remaining:
            raise ValueError(f"table.md: {row['Row']!r} has no line in values.csv")
        value = remaining.pop(0)
        try:
            worst = float(row["Worst"])
        except ValueError:
            raise ValueError(f"table.md: worst of {value['row']} is not a number ({row['Worst']})") from None
        if abs(worst - value["value"]) > 1e-3 * max(1.0, abs(worst)):
            raise ValueError(f"{value['row']}: {value['value']} in values.csv against {worst} in table.md")
        if row["Unit"] != value["unit"]:
            raise ValueError(f"{value['row']}: unit {value['unit']} in values.csv against {row['Unit']} in table.md")
        joined.append({"row": value["row"], "value": value["value"], "unit": value["unit"],
                       "limit": row["Limit"], "status": row["Status"], "netlist": value["netlist"]})
    if remaining:
        raise ValueError(f"{len(remaining)} rows in values.csv beyond those of table.md")
    return joined


def parse_stamp(text):
    """Exit status, commit, changed files and note of one run, from the stamp that make writes."""
    stamp = {"status": None, "commit": None, "changed": [], "note": None}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = STAMP.match(line)
        if not match:
            raise ValueError(f"stamp line {number}: unread line: {line}")
        key, value = match.groups()
        if key == "changed":
            stamp["changed"].append(value)
        elif key == "status":
            if not value.isdigit():
                raise ValueError(f"stamp line {number}: status {value} is not a number")
            stamp["status"] = int(value)
        else:
            stamp[key] = value
    if stamp["status"] is None or stamp["commit"] is None:
        raise ValueError("stamp without its status or commit")
    return stamp


def run_error(log_path, bench, crossing):
    """The bench's own summary line in a signoff sim log, else its last line."""
    if not log_path.is_file():
        return "no log"
    lines = [line.strip() for line in log_path.read_text(errors="replace").splitlines() if line.strip()]
    summary = [line for line in lines if line.startswith(f"{bench} {crossing}")]
    if summary:
        return summary[-1]
    return lines[-1] if lines else "empty log"


def read_run(folder, bench, crossing, names):
    """One bench at one crossing: its stamp, its rows and its state (met, missed, failed or not run)."""
    stamp_path = folder / bench / f"{crossing}.stamp"
    if not stamp_path.is_file():
        return {"state": "not run"}
    run = {"stamp": parse_stamp(stamp_path.read_text()), "rows": []}
    spec = folder / bench / crossing / "spec"
    if (spec / "values.csv").is_file() and (spec / "table.md").is_file():
        run["rows"] = join(parse_values((spec / "values.csv").read_text()),
                           parse_table((spec / "table.md").read_text()), names)
    if not run["rows"] or any(row["value"] is None for row in run["rows"]):
        run["state"] = "failed"
        run["error"] = run_error(folder / bench / f"{crossing}.log", bench, crossing)
    elif any(not row["status"].startswith("met") for row in run["rows"]):
        run["state"] = "missed"
    elif run["stamp"]["status"] != 0:
        run["state"] = "failed"
        run["error"] = f"signoff sim exited with status {run['stamp']['status']}"
    else:
        run["state"] = "met"
    return run


def table(rows):
    width = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * size for size in width)
    lines = [rule, " ".join(cell.ljust(size) for cell, size in zip(rows[0], width)).rstrip(), rule]
    lines += [" ".join(cell.ljust(size) for cell, size in zip(row, width)).rstrip() for row in rows[1:]]
    return lines + [rule]


def source(stamp):
    text = f"commit {stamp['commit']}"
    if stamp["changed"]:
        text += " with " + ", ".join(stamp["changed"]) + " changed in the working tree"
    if stamp["note"]:
        text += f" ({stamp['note']})"
    return text


def bench_section(bench, runs):
    lines = [bench, "-" * len(bench), ""]
    done = {crossing: run for crossing, run in runs.items() if run["state"] != "not run"}
    if not done:
        return lines + ["The bench was not run at the crossings.", ""]

    names = []
    for run in done.values():
        for row in run["rows"]:
            if row["row"] not in names:
                names.append(row["row"])
    rows = [["row", "limit"] + list(done)]
    for name in names:
        cells = [name, ""]
        for run in done.values():
            found = [row for row in run["rows"] if row["row"] == name]
            if not found:
                cells.append("no figure")
                continue
            row = found[0]
            cells[1] = cells[1] or f"{row['limit']} {row['unit']}".strip()
            if row["value"] is None:
                cells.append("not measured")
                continue
            mark = "" if row["status"].startswith("met") else " (missed)"
            cells.append(f"{row['value']:g}{mark}")
        rows.append(cells)
    if names:
        lines += table(rows) + [""]

    sources = {source(run["stamp"]) for run in done.values()}
    if len(sources) == 1:
        lines += [f"The runs were made on {sources.pop()}.", ""]
    else:
        for crossing, run in done.items():
            lines += [f"The {crossing} run was made on {source(run['stamp'])}.", ""]
    for crossing, run in done.items():
        if run["state"] == "failed":
            lines += [f"The {crossing} run failed: ``{run['error']}``.", ""]
    missing = [crossing for crossing, run in runs.items() if run["state"] == "not run"]
    if missing:
        lines += [f"Not run at {', '.join(missing)}.", ""]
    return lines


def write_record(path, results, commit):
    crossings = list(next(iter(results.values())))
    lines = [f".. Generated by make crossings (benches/crossings_record.py) at commit {commit} from the signoff sim",
             ".. runs under build/crossings. Edits are overwritten by the next run.",
             "",
             "Crossings",
             "=========",
             "",
             "The corners tt, ss and ff move process, supply, temperature and capacitors together. The crossings "
             "below move them apart, within the same ranges, and each block's shortest bench is run once at each "
             "of them, outside CI. Every figure is from the schematic.",
             ""]
    lines += table([["crossing", "process, supply, temperature, capacitors"]]
                   + [[name, CROSSINGS[name]] for name in crossings]) + [""]
    lines += ["A row that the corners hold at 0 and 100 C is run at the crossing's own temperature only. "
              "A value marked missed fails the row's limit.",
              "",
              "You can rerun every bench with ``make crossings``, or some of them with "
              "``make crossings CROSSING_BENCHES=\"counter retimer\"``, which keeps the other benches' runs and "
              "rewrites this record from all of them.",
              ""]
    for bench, runs in results.items():
        lines += bench_section(bench, runs)
    Path(path).write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="record of the block benches at the crossings")
    parser.add_argument("folder", type=Path, help="the folder that make crossings runs in")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--config", type=Path, default=Path("signoff/pll.toml"),
                        help="the configuration whose rows the runs judged, for rows that were not measured")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    options = parser.parse_args(arguments)
    crossings = options.crossings.split(",")
    unknown = [name for name in crossings if name not in CROSSINGS]
    if unknown:
        raise ValueError(f"unknown crossings {', '.join(unknown)}")

    names = row_names(options.config)
    results = {}
    for bench in options.benches.split(","):
        results[bench] = {}
        for crossing in crossings:
            run = read_run(options.folder, bench, crossing, names)
            results[bench][crossing] = run
            log(f"{bench} at {crossing}: {run['state']}")
    write_record(options.output, results, options.commit)
    log(f"wrote {options.output}")
    open_runs = [f"{bench} at {crossing}" for bench, runs in results.items() for crossing, run in runs.items()
                 if run["state"] != "met"]
    if open_runs:
        log(f"not met: {', '.join(open_runs)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"crossings_record: {error}", file=sys.stderr)
        sys.exit(1)
