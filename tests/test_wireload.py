"""Tests of the wire-load comparison of make wireload."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wireload  # noqa: E402


def test_margin_lower_and_upper_limits():
    assert wireload.margin(340.0, 170.0, None) == pytest.approx(1.0)
    assert wireload.margin(10.0, None, 20.0) == pytest.approx(0.5)
    assert wireload.margin(30.0, None, 20.0) == pytest.approx(-0.5)
    assert wireload.margin(85.0, 170.0, None) == pytest.approx(-0.5)


def test_margin_two_sided_takes_the_nearer_limit_either_side():
    assert wireload.margin(49.0, 48.0, 52.0) == pytest.approx(1 / 48)
    assert wireload.margin(51.0, 48.0, 52.0) == pytest.approx(1 / 52)
    assert wireload.margin(47.0, 48.0, 52.0) == pytest.approx(-1 / 48)


def test_margin_of_a_zero_limit_is_blank_and_no_limit_fails():
    assert wireload.margin(0.0, None, 0.0) is None
    with pytest.raises(ValueError):
        wireload.margin(1.0, None, None)


def test_met():
    assert wireload.met(4.6, 4.5, None)
    assert not wireload.met(4.4, 4.5, None)
    assert not wireload.met(2.6, None, 2.5)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_compare_names_the_margin_moved(tmp_path):
    normal = wireload.read_values(write_values(tmp_path / "a.csv", ["tdc_span,tt 0C,340,ps,schematic",
                                                                    "tdc_step,tt 0C,10,ps,schematic"]))
    doubled = wireload.read_values(write_values(tmp_path / "b.csv", ["tdc_step,tt 0C,15,ps,schematic",
                                                                     "tdc_span,tt 0C,255,ps,schematic"]))
    lines = wireload.compare(normal, doubled, {"tdc_span": (170.0, None), "tdc_step": (None, 20.0)})
    span, step = lines
    assert span["row"] == "tdc_span" and span["moved"] == pytest.approx(-0.5)
    assert step["margin_normal"] == pytest.approx(0.5) and step["margin_doubled"] == pytest.approx(0.25)
    assert step["met_doubled"]
    text = wireload.table(lines, "heading")
    assert "| tdc_span | tt 0C | at least 170 ps | 340 | 255 | +100.0 % | +50.0 % | -50.0 % |" in text


def test_compare_marks_a_row_missing_from_either_run_and_fails_without_a_limit(tmp_path):
    normal = wireload.read_values(write_values(tmp_path / "a.csv", ["tdc_span,tt,340,ps,schematic",
                                                                    "tdc_step,tt,10,ps,schematic"]))
    doubled = wireload.read_values(write_values(tmp_path / "b.csv", ["tdc_span,tt,255,ps,schematic",
                                                                     "tdc_step,ss,12,ps,schematic"]))
    lines = wireload.compare(normal, doubled, {"tdc_span": (170.0, None), "tdc_step": (None, 20.0)})
    assert [(line["row"], line["where"]) for line in lines] == [("tdc_span", "tt"), ("tdc_step", "tt"),
                                                                ("tdc_step", "ss")]
    assert lines[0]["met_doubled"]
    assert lines[1]["doubled"] is None and not lines[1]["met_doubled"] and lines[1]["moved"] is None
    assert lines[2]["normal"] is None and not lines[2]["met_normal"] and lines[2]["met_doubled"]
    text = wireload.table(lines, "heading")
    assert "| tdc_step | tt | at most 20 ps | 10 | not measured | +50.0 % |  |  |" in text
    with pytest.raises(ValueError):
        wireload.compare(normal, normal, {"tdc_span": (170.0, None)})


def test_read_values_fails_on_garbled_or_empty_input(tmp_path):
    with pytest.raises(ValueError):
        wireload.read_values(write_values(tmp_path / "a.csv", ["tdc_span,tt,n/a,ps,schematic"]))
    with pytest.raises(ValueError):
        wireload.read_values(write_values(tmp_path / "b.csv", []))
    bad = tmp_path / "c.csv"
    bad.write_text("name,value\ntdc_span,340\n")
    with pytest.raises(ValueError):
        wireload.read_values(bad)
    with pytest.raises(ValueError):
        wireload.read_values(write_values(tmp_path / "d.csv", ["tdc_span,tt,1,ps,schematic",
                                                               "tdc_span,tt,2,ps,schematic"]))


def make_tree(root, skip=None):
    for name in wireload.WIRED:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        text = ".subckt x a b params: cwire=0.15f\nC1 a b {cwire*cap_scale}\n.ends\n"
        path.write_text(text.replace("cwire=0.15f", "cwire=0.2f") if name == skip else text)
    return root


def test_double_wires_changes_every_default(tmp_path):
    tree = make_tree(tmp_path)
    changed = wireload.double_wires(tree)
    assert sorted(changed) == sorted(wireload.WIRED)
    text = (tree / "analog" / "dco.sp").read_text()
    assert "cwire=0.3f" in text and "cwire=0.15f" not in text


def test_double_wires_fails_where_a_block_lost_its_default(tmp_path):
    with pytest.raises(RuntimeError):
        wireload.double_wires(make_tree(tmp_path, skip="analog/tdc.sp"))


def test_read_limits_follows_the_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text('[[spec]]\nname = "tdc_span"\nfigure = "tdc.span_ps"\nmin = 170\n')
    (tmp_path / "signoff" / "pll.toml").write_text(
        'include = "signoff/limits.toml"\n[[spec]]\nname = "dco_fine_step"\nfigure = "dco.fine_step_mhz"\nmax = 2.5\n')
    limits = wireload.read_limits(tmp_path / "signoff" / "pll.toml")
    assert limits == {"tdc_span": (170, None), "dco_fine_step": (None, 2.5)}


def test_table_marks_a_missed_row(tmp_path):
    normal = wireload.read_values(write_values(tmp_path / "a.csv", ["dco_overlap,tt temp=0,64.6,%,schematic"]))
    doubled = wireload.read_values(write_values(tmp_path / "b.csv", ["dco_overlap,tt temp=0,-42.9,%,schematic"]))
    lines = wireload.compare(normal, doubled, {"dco_overlap": (30.0, None)})
    assert lines[0]["met_normal"] and not lines[0]["met_doubled"]
    assert "| -42.9 (not met) |" in wireload.table(lines, "heading")


def test_chosen_benches_keeps_the_order_and_refuses_an_unknown_name():
    print("no name runs every bench; dco alone; an unknown bench fails")
    assert wireload.chosen_benches(None) == wireload.BENCHES
    assert wireload.chosen_benches(["dco"]) == ["dco"]
    assert wireload.chosen_benches(["counter", "tdc", "dco"]) == wireload.BENCHES
    with pytest.raises(ValueError):
        wireload.chosen_benches(["dco", "retimer"])
