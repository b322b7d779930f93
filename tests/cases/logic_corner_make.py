"""Corner files of the logic bench"""

import argparse
import hashlib
import json
import re
import sys
from dataclasses import asdict, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from corner import Corner, read  # noqa: E402
from corner_runs import dco_ports  # noqa: E402

HERE = Path(__file__).resolve().parent
DCO = ROOT / "analog" / "dco.sp"
GENERATOR = "tests/cases/logic_corner_make.py"
STAND_IN = f"written by {GENERATOR} from the model's stand-in (model_corner.json), measured by no bench"
MEASURED = {"logic_ss": "measured_ss.json", "logic_ff": "measured_ff.json"}
DCO_HASH = re.compile(r"analog/dco\.sp sha256 ([0-9a-f]+)")


def dco_hash(path=DCO):
    """First 16 hex digits of the SHA-256 of the DCO netlist."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def dco_fine_units(path=DCO):
    return dco_ports(Path(path).read_text())[1]


def recorded_hash(run):
    """The analog/dco.sp hash that a run text names; raises unless it names exactly one."""
    found = set(DCO_HASH.findall(run))
    if len(found) != 1:
        raise ValueError(f"the run text names {len(found)} analog/dco.sp hashes, not one: {run}")
    return found.pop()


def check_dco(data, source, dco=DCO):
    """Refuse a corner measured on another DCO netlist or with another fine unit count."""
    if recorded_hash(data["run"]) != dco_hash(dco):
        raise ValueError(f"{source} was measured on another analog/dco.sp (sha256 {recorded_hash(data['run'])}, "
                         f"now {dco_hash(dco)}); run make logic_corners")
    if data["fine_units"] != dco_fine_units(dco):
        raise ValueError(f"{source} has {data['fine_units']} fine units and analog/dco.sp "
                         f"{dco_fine_units(dco)}; run make logic_corners")


def take(path, process, source, dco=DCO):
    """The model bench's corner file, whole, with the run, commit and DCO hash added to its run text."""
    data = json.loads(Path(path).read_text())
    Corner(**data).check()
    if data["kind"] != "schematic" or data["process"] != process:
        raise ValueError(f"{path}: a {data['kind']} corner at {data['process']}, not a schematic one at {process}")
    data["run"] = f"{data['run']}; {source}, analog/dco.sp sha256 {dco_hash(dco)}"
    check_dco(data, path, dco)
    return data


def measured(stem, folder=HERE, dco=DCO):
    """A logic bench corner copied whole from its measured file, with its own name and run text."""
    name = MEASURED[stem]
    data = json.loads((folder / name).read_text())
    check_dco(data, name, dco)
    return dict(data, name=stem,
                run=f"written by {GENERATOR} from {name} (analog/dco.sp sha256 {dco_hash(dco)}); {data['run']}")


def stand_ins():
    base = read(HERE / "model_corner.json")

    # Every code of this ring runs below 4.5 GHz, so FCW 18 lies outside its range
    narrow = replace(base, name="standin_narrow", period_top_s=260e-12,
                     run=f"stand-in whose fastest code runs below 4.5 GHz, {STAND_IN}")

    # Only the two fastest bands of this ring reach 4.5 GHz
    top = replace(base, name="standin_top", period_top_s=1 / 4.56e9,
                  run=f"stand-in that reaches 4.5 GHz in its two fastest bands only, {STAND_IN}")

    return {"logic_narrow": asdict(narrow), "logic_top": asdict(top)}


def corners(folder=HERE, dco=DCO):
    """Every corner file of the logic bench, as the JSON objects to write."""
    found = {stem: measured(stem, folder, dco) for stem in MEASURED}
    found.update(stand_ins())
    return found


def text(data):
    return json.dumps(data, indent=1) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--take", nargs=2, metavar=("PROCESS", "CORNER_JSON"),
                        help="copy a model bench corner file to measured_PROCESS.json")
    parser.add_argument("--source", help="the run and commit that made CORNER_JSON")
    arguments = parser.parse_args()

    try:
        # Copy one measured corner in
        if arguments.take:
            process, path = arguments.take
            if not arguments.source:
                parser.error("--take needs --source")
            target = HERE / f"measured_{process}.json"
            target.write_text(text(take(path, process, arguments.source)))
            print(f"wrote {target.name} from {path}")
            return 0

        # Write the logic bench's corners, each checked by the model's own reader
        for stem, data in corners().items():
            path = HERE / f"{stem}.json"
            path.write_text(text(data))
            corner = read(path)
            print(f"wrote {path.name}: {corner.kind}, {corner.tap_mean_s() * 1e12:.2f} ps taps, "
                  f"{corner.fine_units} fine units")
    except (OSError, KeyError, TypeError, ValueError) as error:
        print(f"logic_corner_make: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
