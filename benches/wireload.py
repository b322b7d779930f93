"""make wireload: the DCO, TDC and counter benches with every wire load doubled, against the normal loads.

On ASAP7 no analog block is drawn, so the 0.15 fF wire load on every local net (cwire) stands in
for the layout, and doubling it stands in for an extraction. This script copies the project's
tracked files twice under the output folder, doubles cwire in one copy (every subcircuit's
default and every bench deck that sets it), runs the DCO, TDC and counter benches through
`signoff sim` in both at tt, ss and ff, and prints one line a row and corner: the limit, the
figure with normal and with doubled loads, and each margin as a share of the limit.

    margin = (figure - min) / |min|   for a lower limit
    margin = (max - figure) / |max|   for an upper limit

The nearer of the two for a row with both. A limit of zero (a count that must stay at zero) has
no share, so its margin is left blank and only met or not met is printed.
"""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The counter counts at each corner's highest DCO frequency, which the doubled loads move
BENCHES = ["dco", "tdc", "counter"]
CORNERS = "tt,ss,ff"
NORMAL = "0.15f"
DOUBLED = "0.3f"
WIRE = re.compile(r"\bcwire=0\.15f\b")
# Files that must carry the wire load's default: each block, the top, and the TDC bench's own
WIRED = ["analog/dco.sp", "analog/tdc.sp", "analog/counter.sp", "analog/retimer.sp", "analog/refbuf.sp",
         "analog/outbuf.sp", "analog/pll_analog.sp", "benches/tdc.sp"]


def log(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def copy_tree(root, dest):
    """The tracked files of the project, copied into dest."""
    names = subprocess.run(["git", "ls-files", "-z"], cwd=root, check=True, capture_output=True).stdout
    if dest.exists():
        shutil.rmtree(dest)
    for name in names.decode().split("\0"):
        if not name:
            continue
        source = root / name
        if not source.is_file():
            raise RuntimeError(f"tracked file {name} is missing from the working tree")
        target = dest / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    return dest


def double_wires(tree):
    """Every cwire default of 0.15f in the copy's blocks and bench decks made 0.3f.

    Fails unless each file of WIRED had at least one, so that a renamed parameter can't leave
    the doubled run at normal loads. Returns the number of defaults changed per file."""
    changed = {}
    for path in sorted(list(tree.glob("analog/*.sp")) + list(tree.glob("benches/*.sp"))):
        text = path.read_text()
        new, count = WIRE.subn(f"cwire={DOUBLED}", text)
        if count:
            path.write_text(new)
            changed[str(path.relative_to(tree))] = count
    missing = [name for name in WIRED if name not in changed]
    if missing:
        raise RuntimeError(f"no cwire={NORMAL} default in {', '.join(missing)}")
    return changed


def chosen_benches(names):
    """The benches to run, in the order of BENCHES; every one of them when none is named."""
    if not names:
        return list(BENCHES)
    unknown = [name for name in names if name not in BENCHES]
    if unknown:
        raise ValueError(f"no bench {', '.join(unknown)} in make wireload (only {', '.join(BENCHES)})")
    return [name for name in BENCHES if name in names]


def run_benches(tree, out, cores, benches=BENCHES):
    """signoff sim of the chosen benches at every corner, in the copy at tree."""
    command = ["signoff", "sim", "signoff/pll.toml", *benches, "--corner", CORNERS, "-j", str(cores),
               "--out", str(out)]
    log(f"{tree.name}: {' '.join(command)}")
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    (out.parent / f"{tree.name}.log").write_text(done.stdout + done.stderr)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise RuntimeError(f"{tree.name}: signoff sim wrote no values.csv (exit {done.returncode})")
    return values


def read_values(path):
    """{(row, where): (value, unit)} from a values.csv of signoff sim."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: value {line['value']!r} of {line['row']} at {line['where']}") from error
            key = (line["row"], line["where"])
            if key in table:
                raise ValueError(f"{path}: {line['row']} at {line['where']} given twice")
            table[key] = (value, line["unit"])
    if not table:
        raise ValueError(f"{path}: no figures")
    return table


def read_limits(config):
    """{row: (min, max)} of every spec row in the configuration and the files it includes."""
    limits = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(path.parent.parent / name if not Path(name).is_absolute() else Path(name))
        for row in data.get("spec", []):
            limits[row["name"]] = (row.get("min"), row.get("max"))
    return limits


def margin(value, low, high):
    """Share of the limit left, negative where the figure is outside it; None for a limit of 0."""
    shares = []
    for limit, sign in ((low, 1), (high, -1)):
        if limit is None:
            continue
        if limit == 0:
            return None
        shares.append(sign * (value - limit) / abs(limit))
    if not shares:
        raise ValueError("a row without a limit")
    return min(shares)


def met(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def compare(normal, doubled, limits):
    """One line a row and place, in the order of the normal run and then any the doubled run adds.

    A figure that one run did not give is printed as not measured, and counts as not met."""
    keys = list(normal) + [key for key in doubled if key not in normal]
    lines = []
    for key in keys:
        row, where = key
        if row not in limits:
            raise ValueError(f"row {row} has no limit in the configuration")
        low, high = limits[row]
        value, unit = normal.get(key, (None, doubled.get(key, (None, ""))[1]))
        twice = doubled.get(key, (None, unit))[0]
        before = None if value is None else margin(value, low, high)
        after = None if twice is None else margin(twice, low, high)
        lines.append({"row": row, "where": where, "unit": unit, "limit": limit_text(low, high),
                      "normal": value, "doubled": twice, "margin_normal": before, "margin_doubled": after,
                      "moved": None if before is None or after is None else after - before,
                      "met_normal": value is not None and met(value, low, high),
                      "met_doubled": twice is not None and met(twice, low, high)})
    return lines


def figure(value, passed):
    if value is None:
        return "not measured"
    return f"{value:.4g}" + ("" if passed else " (not met)")


def percent(share):
    return "" if share is None else f"{100 * share:+.1f} %"


def table(lines, heading):
    """The comparison as a Markdown table."""
    out = [heading, "",
           "| row | where | limit | normal | doubled | margin, normal | margin, doubled | moved |",
           "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        out.append(f"| {line['row']} | {line['where']} | {line['limit']} {line['unit']} | "
                   f"{figure(line['normal'], line['met_normal'])} | {figure(line['doubled'], line['met_doubled'])} | "
                   f"{percent(line['margin_normal'])} | {percent(line['margin_doubled'])} | {percent(line['moved'])} |")
    return "\n".join(out) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DCO, TDC and counter benches with doubled wire loads")
    parser.add_argument("--out", default=str(ROOT / "build" / "wireload"))
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--record", help="write the table here, headed by the run that made it")
    parser.add_argument("--bench", action="append", help="run only this bench (dco, tdc or counter), once for each")
    options = parser.parse_args(arguments)
    benches = chosen_benches(options.bench)
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.strip()

    normal_tree = copy_tree(ROOT, out / "normal")
    doubled_tree = copy_tree(ROOT, out / "doubled")
    changed = double_wires(doubled_tree)
    log(f"cwire {NORMAL} -> {DOUBLED}: " + ", ".join(f"{name} {count}" for name, count in changed.items()))
    normal = read_values(run_benches(normal_tree, out / "normal_runs", options.cores, benches))
    doubled = read_values(run_benches(doubled_tree, out / "doubled_runs", options.cores, benches))
    lines = compare(normal, doubled, read_limits(normal_tree / "signoff" / "pll.toml"))

    source = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    titles = [name if name == "counter" else name.upper() for name in benches]
    names = titles[0] if len(titles) == 1 else ", ".join(titles[:-1]) + " and " + titles[-1]
    heading = (f"{names} benches, schematic, with the wire load of every local net at {NORMAL}F and doubled to "
               f"{DOUBLED}F: `make wireload` (benches/wireload.py) on {source}. Margins are shares of the limit; "
               f"a limit of 0 has none.")
    text = table(lines, heading)
    print(text)
    if options.record:
        Path(options.record).write_text("<!-- Generated by benches/wireload.py (make wireload); do not edit. -->\n\n"
                                         + text)
    failed = [line for line in lines if not (line["met_doubled"] and line["met_normal"])]
    for line in failed:
        log(f"{line['row']} at {line['where']}: not met with normal or doubled loads ({figure(line['doubled'], False)} {line['unit']})")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(2)
