"""Doubled wire loads through signoff"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The counter counts at each corner's highest DCO frequency, which the doubled loads move
BENCHES = ["dco", "tdc", "counter"]
NORMAL = "0.15f"
DOUBLED = "0.3f"
WIRE = re.compile(r"\bcwire=0\.15f\b")
# Files that must carry the wire load's default: each block, the top, and the TDC bench's own
WIRED = ["analog/dco.sp", "analog/tdc.sp", "analog/counter.sp", "analog/retimer.sp", "analog/refbuf.sp",
         "analog/outbuf.sp", "analog/pll_analog.sp", "benches/tdc.sp"]
CONFIG = "signoff/pll.toml"
TRIMMED = "signoff/wireload.toml"
REPORT = "build/signoff/wireload"
# Item text of a measured row, as in "11.88 ps (at most 20) at ss temp=100; 6 values from 6.956 to 11.88"
ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)"
                  r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>[^,\s]+)(?:, \d+ outside)?)?$")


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
    """Every cwire default of 0.15f in the copy's blocks, decks and bench scripts made 0.3f.

    Fails unless each file of WIRED had at least one, so that a renamed parameter can't leave
    the doubled run at normal loads. Returns the number of defaults changed per file."""
    changed = {}
    paths = list(tree.glob("analog/*.sp")) + list(tree.glob("benches/*.sp")) + list(tree.glob("benches/*.py"))
    for path in sorted(paths):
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


def trim_config(text, benches):
    """The configuration with only the named benches, under the name pll.

    `signoff run --only` takes checks, not rows, so the other benches are left out of a copy of the
    configuration instead. Their rows then fail at once as having no bench, and are not tabulated."""
    chunks = re.split(r"(?m)^(?=\[)", text)
    kept = []
    for chunk in chunks:
        if chunk.startswith("[[bench]]") and tomllib.loads(chunk)["bench"][0]["name"] not in benches:
            continue
        kept.append(chunk)
    trimmed = 'name = "pll"\n' + "".join(kept)

    # Check that only the benches changed
    before, after = tomllib.loads(text), tomllib.loads(trimmed)
    found = [bench["name"] for bench in after.get("bench", [])]
    if sorted(found) != sorted(benches):
        raise RuntimeError(f"{CONFIG}: benches {', '.join(benches)} wanted, {', '.join(found) or 'none'} kept")
    before.pop("bench", None)
    after.pop("bench", None)
    after.pop("name")
    if before != after:
        raise RuntimeError(f"{CONFIG}: trimming the benches changed more than the benches")
    return trimmed


def run_signoff(tree, cores, benches):
    """signoff run --only spec on the trimmed configuration in the copy at tree; the path of its report."""
    (tree / TRIMMED).write_text(trim_config((tree / CONFIG).read_text(), benches))
    command = ["signoff", "run", TRIMMED, "--only", "spec", "-j", str(cores), "--out", REPORT]
    log(f"{tree.name}: {' '.join(command)}")
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    (tree.parent / f"{tree.name}.log").write_text(done.stdout + done.stderr)
    report = tree / REPORT / "report.json"
    if not report.is_file():
        raise RuntimeError(f"{tree.name}: signoff run wrote no report.json (exit {done.returncode})")
    log(f"{tree.name}: {done.stdout.strip().splitlines()[-1] if done.stdout.strip() else 'no verdict printed'}")
    return report


def read_report(path):
    """{row: figure} of every row that report.json gives a figure, with signoff's limit and verdict."""
    data = json.loads(Path(path).read_text())
    try:
        items = data["checks"]["spec"]["items"]
        figures = data["figures"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no spec check or no figures") from error
    notes = data["checks"]["spec"].get("notes", [])
    view = "schematic" if any("no layout extracted" in note for note in notes) else "extracted"
    rows = {}
    for item in items:
        key = f"spec.{item['name']}"
        if key not in figures:
            continue
        match = ITEM.match(item["text"])
        if not match:
            raise ValueError(f"{path}: {item['name']}: item text {item['text']!r} not understood")
        rows[item["name"]] = {
            "value": float(figures[key]), "shown": match["value"], "range": (match["low"], match["high"]),
            "unit": match["unit"] or "", "limit": match["limit"],
            "where": match["where"], "low": None if match["low"] is None else float(match["low"]),
            "high": None if match["high"] is None else float(match["high"]), "count": int(match["count"] or 1),
            "status": item["status"], "pending": item.get("pending"), "view": view}
    if not rows:
        raise ValueError(f"{path}: no row has a figure")
    return rows


def bench_of(row, benches):
    """The bench whose name starts the row's, the longest that does."""
    names = [bench for bench in benches if row.startswith(f"{bench}_")]
    if not names:
        raise ValueError(f"row {row} belongs to none of the benches {', '.join(benches)}")
    return max(names, key=len)


def unmoved_benches(normal, doubled, benches):
    """Benches every one of whose rows has the same worst figure and range under both loads."""
    same = {bench: True for bench in benches}
    seen = set()
    for row in set(normal) | set(doubled):
        bench = bench_of(row, benches)
        seen.add(bench)
        first, second = normal.get(row), doubled.get(row)
        if first is None or second is None:
            same[bench] = False
            continue
        if [first[key] for key in ("value", "low", "high")] != [second[key] for key in ("value", "low", "high")]:
            same[bench] = False
    return [bench for bench in benches if bench in seen and same[bench]]


def figure(row):
    """The worst figure and the range as signoff printed them, so that the two agree to the digit."""
    if row is None:
        return "not measured"
    text = f"{row['shown']} at {row['where']}"
    if row["low"] is not None and row["count"] > 1:
        text += f" ({row['count']} values, {row['range'][0]} to {row['range'][1]})"
    return text


def verdict(row):
    if row is None:
        return "not measured"
    return row["status"] + (" (pending)" if row["pending"] else "")


def table(normal, doubled, runs):
    """The two reports side by side as a Markdown table, in the normal report's order."""
    names = list(normal) + [row for row in doubled if row not in normal]
    out = [f"| row | limit | normal: {runs['normal']} | verdict | doubled: {runs['doubled']} | verdict |",
           "|---|---|---|---|---|---|"]
    for name in names:
        first, second = normal.get(name), doubled.get(name)
        either = first or second
        limit = f"{either['limit']} {either['unit']}".strip()
        out.append(f"| {name} | {limit} | {figure(first)} | {verdict(first)} | {figure(second)} | {verdict(second)} |")
    return "\n".join(out) + "\n"


def document(normal, doubled, runs, benches):
    names = [name if name == "counter" else name.upper() for name in benches]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return (f"<!-- Generated by benches/wireload.py (make wireload); do not edit. -->\n\n"
            f"# Doubled wire loads\n\n"
            f"The {listed} rows of the specification, as `signoff run --only spec` judged them at every corner in "
            f"two copies of the tracked files. In the normal copy every local net carries its {NORMAL}F wire load "
            f"(`cwire`), and in the doubled copy every `cwire` default of the blocks, decks and bench scripts is "
            f"{DOUBLED}F. Each figure is the row's worst over the corners, with the point where it fell and the "
            f"range of all its values, and each verdict is signoff's. You rebuild this page with `make wireload`.\n\n"
            + table(normal, doubled, runs))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DCO, TDC and counter rows with doubled wire loads")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--out", default=str(ROOT / "build" / "wireload"))
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--record", help="write the table here")
    parser.add_argument("--bench", action="append", help="run only this bench (dco, tdc or counter), once for each")
    options = parser.parse_args(arguments)
    benches = chosen_benches(options.bench)
    root = Path(options.root).resolve()
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, check=True,
                           capture_output=True, text=True).stdout.strip()
    source = f"commit {commit}" + (" with uncommitted changes" if dirty else "")

    # Copy the tree twice and double the loads in one copy
    log(f"copying the tracked files of {source}")
    normal_tree = copy_tree(root, out / "normal")
    doubled_tree = copy_tree(root, out / "doubled")
    changed = double_wires(doubled_tree)
    log(f"cwire {NORMAL} -> {DOUBLED}: " + ", ".join(f"{name} {count}" for name, count in changed.items()))

    # Run signoff in each copy
    normal = read_report(run_signoff(normal_tree, options.cores, benches))
    doubled = read_report(run_signoff(doubled_tree, options.cores, benches))

    # Tabulate both reports
    view = normal[next(iter(normal))]["view"]
    runs = {"normal": f"{source}, cwire {NORMAL}F, {view}",
            "doubled": f"{source}, cwire {DOUBLED}F, {doubled[next(iter(doubled))]['view']}"}
    text = document(normal, doubled, runs, benches)
    print(text)
    if options.record:
        Path(options.record).write_text(text)
        log(f"table written to {options.record}")

    # Fail where the doubled copy moved nothing, or signoff failed a row
    unmoved = unmoved_benches(normal, doubled, benches)
    for bench in unmoved:
        log(f"{bench}: every figure with doubled loads equals the normal one, so the loads were not doubled")
    failed = [(name, run) for run, rows in (("normal", normal), ("doubled", doubled)) for name in rows
              if rows[name]["status"] != "pass"]
    failed += [(name, "doubled") for name in normal if name not in doubled]
    failed += [(name, "normal") for name in doubled if name not in normal]
    for name, run in failed:
        log(f"{name}: not passed by signoff in the {run} copy")
    return 1 if unmoved or failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(2)
