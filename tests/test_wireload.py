"""Wire-load table of make wireload"""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wireload  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wireload"
CONFIG = """include = "signoff/pll.limits.toml"

[library]
cells = ["dco", "tdc", "counter"]
schematic = "analog/{cell}.sp"

[[bench]]
name = "loop"
command = "python3 benches/pll_bench.py loop"
minutes = 120

[[bench]]
name = "dco"
deck = "benches/dco.sp"

[[bench]]
name = "tdc"
deck = "benches/tdc.sp"

[[spec]]
name = "tdc_clock_skew"
figure = "tdc.skew_ps"
max = 1

[[bench]]
name = "counter"
deck = "benches/counter.sp"

[[fault]]
name = "outbuf_fin_count"
patch = "tests/faults/outbuf_fin_count.patch"
fails = "spec:outbuf_edge"
"""


def make_tree(root, skip=None):
    for name in wireload.WIRED:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        text = ".subckt x a b params: cwire=0.15f\nC1 a b {cwire*cap_scale}\n.ends\n"
        path.write_text(text.replace("cwire=0.15f", "cwire=0.2f") if name == skip else text)
    return root


def test_double_wires_changes_every_default(tmp_path):
    print("every wired file doubled")
    tree = make_tree(tmp_path)
    (tree / "benches" / "sweep.py").write_text('DECK = ".param cwire=0.15f"\n')
    changed = wireload.double_wires(tree)
    assert sorted(changed) == sorted(wireload.WIRED + ["benches/sweep.py"])
    text = (tree / "analog" / "dco.sp").read_text()
    assert "cwire=0.3f" in text and "cwire=0.15f" not in text
    assert "cwire=0.3f" in (tree / "benches" / "sweep.py").read_text()


def test_double_wires_fails_where_a_block_lost_its_default(tmp_path):
    print("the TDC without a cwire default of 0.15f")
    with pytest.raises(RuntimeError):
        wireload.double_wires(make_tree(tmp_path, skip="analog/tdc.sp"))


def test_chosen_benches_keeps_the_order_and_refuses_an_unknown_name():
    print("no name runs every bench; dco alone; an unknown bench fails")
    assert wireload.chosen_benches(None) == wireload.BENCHES
    assert wireload.chosen_benches(["dco"]) == ["dco"]
    assert wireload.chosen_benches(["counter", "tdc", "dco"]) == wireload.BENCHES
    with pytest.raises(ValueError):
        wireload.chosen_benches(["dco", "retimer"])


def test_trim_config_keeps_all_but_the_other_benches():
    print("loop left out, rows, faults and library kept")
    trimmed = tomllib.loads(wireload.trim_config(CONFIG, ["dco", "tdc", "counter"]))
    assert trimmed["name"] == "pll"
    assert [bench["name"] for bench in trimmed["bench"]] == ["dco", "tdc", "counter"]
    assert [row["name"] for row in trimmed["spec"]] == ["tdc_clock_skew"]
    assert trimmed["fault"][0]["name"] == "outbuf_fin_count"
    assert trimmed["library"]["cells"] == ["dco", "tdc", "counter"]
    only_tdc = tomllib.loads(wireload.trim_config(CONFIG, ["tdc"]))
    assert [bench["name"] for bench in only_tdc["bench"]] == ["tdc"]


def test_trim_config_fails_without_a_named_bench():
    print("a configuration without the counter bench")
    with pytest.raises(RuntimeError):
        wireload.trim_config(CONFIG.replace('name = "counter"', 'name = "count"'), ["dco", "tdc", "counter"])


def test_read_report_takes_the_measured_rows():
    print("rows with a figure, their limit, point, range and verdict")
    rows = wireload.read_report(CASES / "normal.json")
    assert list(rows) == ["dco_fmax", "dco_band_order", "tdc_step", "dco_duty_fcw18", "counter_count",
                          "counter_settle"]
    fmax = rows["dco_fmax"]
    assert fmax["value"] == pytest.approx(5.58686) and fmax["unit"] == "GHz" and fmax["limit"] == "at least 4.5"
    assert fmax["where"] == "ss temp=100" and (fmax["low"], fmax["high"], fmax["count"]) == (5.5869, 8.7086, 6)
    assert fmax["status"] == "pass" and fmax["view"] == "schematic"
    assert rows["dco_band_order"]["unit"] == "" and rows["dco_band_order"]["limit"] == "at most 0"
    assert rows["dco_duty_fcw18"]["limit"] == "at least 48, at most 52"


def test_read_report_fails_on_garbled_or_empty_input(tmp_path):
    print("an item text not understood, no spec check, no figure")
    data = json.loads((CASES / "normal.json").read_text())
    data["checks"]["spec"]["items"][0]["text"] = "5.58686 GHz at ss"
    (tmp_path / "garbled.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        wireload.read_report(tmp_path / "garbled.json")
    (tmp_path / "nospec.json").write_text(json.dumps({"figures": {}, "checks": {}}))
    with pytest.raises(ValueError):
        wireload.read_report(tmp_path / "nospec.json")
    data["figures"] = {}
    (tmp_path / "empty.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        wireload.read_report(tmp_path / "empty.json")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(ValueError):
        wireload.read_report(tmp_path / "broken.json")


def test_table_sets_both_runs_side_by_side():
    print("one line a row, with each run named in the heading")
    normal = wireload.read_report(CASES / "normal.json")
    doubled = wireload.read_report(CASES / "doubled.json")
    del doubled["counter_count"]
    doubled["tdc_step"]["status"] = "fail"
    doubled["tdc_step"]["pending"] = "over the TDC step"
    text = wireload.table(normal, doubled, {"normal": "commit abc, cwire 0.15fF, schematic",
                                            "doubled": "commit abc, cwire 0.3fF, schematic"})
    lines = text.splitlines()
    assert lines[0] == ("| row | limit | normal: commit abc, cwire 0.15fF, schematic | verdict "
                        "| doubled: commit abc, cwire 0.3fF, schematic | verdict |")
    assert ("| dco_fmax | at least 4.5 GHz | 5.58686 at ss temp=100 (6 values, 5.5869 to 8.7086) | pass "
            "| 5.048 at ss temp=100 (6 values, 5.048 to 8.236) | pass |") in lines
    assert ("| tdc_step | at most 20 ps | 11.88 at ss temp=100 (6 values, 6.956 to 11.88) | pass "
            "| 15.67 at ss temp=100 (6 values, 8.308 to 15.67) | fail (pending) |") in lines
    assert "| counter_count | at least 1 | 1 at tt temp=0 (6 values, 1 to 1) | pass | not measured | not measured |" in lines
    assert len(lines) == 2 + 6


def test_unmoved_benches_in_either_order():
    print("a bench whose figures all stay put, whichever run is given first")
    normal = wireload.read_report(CASES / "normal.json")
    doubled = wireload.read_report(CASES / "doubled.json")
    assert wireload.unmoved_benches(normal, doubled, wireload.BENCHES) == []
    assert wireload.unmoved_benches(normal, normal, wireload.BENCHES) == wireload.BENCHES
    partly = dict(normal, counter_settle=doubled["counter_settle"])
    assert wireload.unmoved_benches(normal, partly, wireload.BENCHES) == ["dco", "tdc"]
    assert wireload.unmoved_benches(partly, normal, wireload.BENCHES) == ["dco", "tdc"]
    tdc = {"tdc_step": normal["tdc_step"]}
    assert wireload.unmoved_benches(tdc, tdc, ["tdc"]) == ["tdc"]
    assert wireload.unmoved_benches(tdc, {"tdc_step": dict(tdc["tdc_step"], low=7.0)}, ["tdc"]) == []
    with pytest.raises(ValueError):
        wireload.unmoved_benches(normal, doubled, ["dco", "tdc"])


def make_project(root):
    """A git tree with the wired files and a configuration, for main()."""
    make_tree(root)
    (root / "signoff").mkdir()
    (root / "signoff" / "pll.toml").write_text(CONFIG)
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git + ["init", "-q"], cwd=root, check=True)
    subprocess.run(git + ["add", "."], cwd=root, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "tree"], cwd=root, check=True)
    return root


def run_main(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES}{os.pathsep}{os.environ['PATH']}")
    project = make_project(tmp_path / "project")
    record = tmp_path / "wireload.md"
    status = wireload.main(["--root", str(project), "--out", str(tmp_path / "runs"), "-j", "1",
                            "--record", str(record)])
    return status, record


def test_main_tabulates_both_copies(tmp_path, monkeypatch, capsys):
    print("both copies run through the signoff stand-in")
    status, record = run_main(tmp_path, monkeypatch)
    assert status == 0
    text = record.read_text()
    assert text.splitlines()[0] == "<!-- Generated by benches/wireload.py (make wireload); do not edit. -->"
    assert "| normal: commit " in text and ", cwire 0.15fF, schematic |" in text
    assert ", cwire 0.3fF, schematic |" in text
    assert "| counter_settle | at most 100 ps | 53.6168 at ss temp=100 (6 values, 29.008 to 53.617)" in text
    assert (tmp_path / "runs" / "doubled" / "signoff" / "wireload.toml").is_file()


def test_main_fails_on_a_copy_without_doubling(tmp_path, monkeypatch, capsys):
    print("the doubled copy left at normal loads")
    monkeypatch.setattr(wireload, "double_wires", lambda tree: {})
    status, record = run_main(tmp_path, monkeypatch)
    assert status == 1
    assert "dco: every figure with doubled loads equals the normal one" in capsys.readouterr().err


def test_main_fails_where_signoff_failed_a_row(tmp_path, monkeypatch, capsys):
    print("a row failed by signoff in the doubled copy")
    cases = tmp_path / "cases"
    cases.mkdir()
    for name in ("signoff", "normal.json"):
        (cases / name).write_bytes((CASES / name).read_bytes())
    (cases / "signoff").chmod(0o755)
    data = json.loads((CASES / "doubled.json").read_text())
    data["checks"]["spec"]["items"][0]["status"] = "fail"
    (cases / "doubled.json").write_text(json.dumps(data))
    monkeypatch.setattr(sys.modules[__name__], "CASES", cases)
    status, _ = run_main(tmp_path, monkeypatch)
    assert status == 1
    assert "dco_fmax: not passed by signoff in the doubled copy" in capsys.readouterr().err
