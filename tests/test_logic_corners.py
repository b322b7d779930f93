"""Measured corners of the logic bench"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "model"))

import logic_corner_make as make  # noqa: E402
from corner import read  # noqa: E402


def dco_netlist(folder, fines=127, comment=""):
    ports = " ".join(["VDD VSS DCO_EN"] + [f"BAND{k}" for k in range(7)] + [f"FINE{k}" for k in range(fines)]
                     + ["DCO_O DCO_C DCO_T DCO_R"])
    path = folder / "dco.sp"
    path.write_text(f"* DCO{comment}\n.subckt dco {ports} params: cwire=0.15f\n.ends dco\n")
    return path


def bench_corner(folder, process="ss"):
    """The model's stand-in as the model bench would write it at a corner."""
    data = json.loads((CASES / "model_corner.json").read_text())
    data.update(name=process, process=process, kind="schematic", run=f"corner_params at {process}")
    path = folder / "corner.json"
    path.write_text(json.dumps(data))
    return path


# Taking a model bench run in
def test_take_names_the_run_and_the_dco(tmp_path):
    dco = dco_netlist(tmp_path)
    data = make.take(bench_corner(tmp_path), "ss", "signoff sim model --corner ss on abc1234", dco)
    assert data["run"] == (f"corner_params at ss; signoff sim model --corner ss on abc1234, "
                           f"analog/dco.sp sha256 {make.dco_hash(dco)}")
    assert len(make.dco_hash(dco)) == 16
    assert make.recorded_hash(data["run"]) == make.dco_hash(dco)


def test_take_refuses_another_process_or_a_stand_in(tmp_path):
    dco = dco_netlist(tmp_path)
    with pytest.raises(ValueError):
        make.take(bench_corner(tmp_path, "ff"), "ss", "run", dco)
    path = bench_corner(tmp_path)
    data = json.loads(path.read_text())
    path.write_text(json.dumps(dict(data, kind="stand-in")))
    with pytest.raises(ValueError):
        make.take(path, "ss", "run", dco)


def test_take_refuses_a_garbled_or_short_file(tmp_path):
    dco = dco_netlist(tmp_path)
    path = bench_corner(tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError):
        make.take(path, "ss", "run", dco)
    data = json.loads(bench_corner(tmp_path).read_text())
    del data["tap_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        make.take(path, "ss", "run", dco)


def test_take_refuses_a_fine_count_other_than_the_dco(tmp_path):
    with pytest.raises(ValueError, match="fine units"):
        make.take(bench_corner(tmp_path), "ss", "run", dco_netlist(tmp_path, fines=63))


# Copying a measured corner through
def measured_folder(tmp_path, dco, extra=None):
    folder = tmp_path / "cases"
    folder.mkdir()
    for process in ("ss", "ff"):
        data = make.take(bench_corner(tmp_path, process), process, f"run at {process}", dco)
        data.update(extra or {})
        (folder / f"measured_{process}.json").write_text(json.dumps(data))
    return folder


def test_measured_corner_is_copied_whole(tmp_path):
    dco = dco_netlist(tmp_path)
    folder = measured_folder(tmp_path, dco, {"tap_other_s": [1e-12, 2e-12]})
    source = json.loads((folder / "measured_ff.json").read_text())
    copy = make.measured("logic_ff", folder, dco)
    assert copy["tap_other_s"] == [1e-12, 2e-12]
    assert {key for key in source if source[key] != copy[key]} == {"name", "run"}
    assert copy["name"] == "logic_ff"
    assert copy["run"].startswith(f"written by {make.GENERATOR} from measured_ff.json")
    assert copy["run"].endswith(source["run"])


def test_measured_corner_refuses_a_changed_dco(tmp_path):
    dco = dco_netlist(tmp_path)
    folder = measured_folder(tmp_path, dco)
    dco_netlist(tmp_path, comment=" with a new comment")
    with pytest.raises(ValueError, match="make logic_corners"):
        make.measured("logic_ss", folder, dco)


def test_run_text_with_no_hash_or_two_fails():
    with pytest.raises(ValueError):
        make.recorded_hash("corner_params at ss")
    with pytest.raises(ValueError):
        make.recorded_hash("analog/dco.sp sha256 0123456789abcdef, analog/dco.sp sha256 fedcba9876543210")


# The committed files against the present DCO
@pytest.mark.parametrize("process", ["ss", "ff"])
def test_measured_files_match_the_dco(process):
    data = json.loads((CASES / f"measured_{process}.json").read_text())
    fines = make.dco_fine_units()
    assert data["fine_units"] == fines, f"measured_{process}.json has {data['fine_units']} fine units, " \
        f"analog/dco.sp {fines}: run make logic_corners"
    assert make.recorded_hash(data["run"]) == make.dco_hash(), \
        f"analog/dco.sp changed since measured_{process}.json was measured: run make logic_corners"
    corner = read(CASES / f"measured_{process}.json")
    assert (corner.kind, corner.process) == ("schematic", process)
    assert "signoff sim" in corner.run and " on " in corner.run


def test_logic_corners_match_their_generator():
    for stem, data in make.corners().items():
        assert json.loads((CASES / f"{stem}.json").read_text()) == data, f"{stem}.json: run {make.GENERATOR}"


def test_logic_corners_are_the_measured_ones():
    for process, temperature in (("ss", 100.0), ("ff", 0.0)):
        logic = read(CASES / f"logic_{process}.json")
        source = read(CASES / f"measured_{process}.json")
        assert (logic.kind, logic.process, logic.temp_c) == ("schematic", process, temperature)
        assert logic.tap_s == source.tap_s and logic.band_bit_s == source.band_bit_s
        assert logic.fine_unit_points == source.fine_unit_points
        assert logic.temp_coeff_per_c == source.temp_coeff_per_c
        assert f"from measured_{process}.json" in logic.run and make.dco_hash() in logic.run
    for stem in ("logic_narrow", "logic_top"):
        corner = read(CASES / f"{stem}.json")
        assert corner.kind == "stand-in" and "measured by no bench" in corner.run
