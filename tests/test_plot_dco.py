import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import plot_dco  # noqa: E402


def make_run(root, name, first_line):
    folder = root / name
    folder.mkdir()
    (folder / "run.sp").write_text(first_line + "\n.end\n")
    return str(folder)


def test_corner_groups_sort_each_corner_by_temperature(tmp_path):
    print("ss at 100 and 0 C, then tt at 0 C: two groups, ss first, 0 C before 100 C")
    hot = make_run(tmp_path, "ss_temp_100", "* run at ss, 0.665 V, 100 C")
    cold = make_run(tmp_path, "ss_temp_0", "* run at ss, 0.665 V, 0 C")
    typical = make_run(tmp_path, "tt_temp_0", "* run at TT, 0.7 V, 0 C")
    groups = plot_dco.corner_groups([hot, typical, cold])
    assert list(groups) == ["ss", "tt"]
    assert groups["ss"] == [cold, hot]
    assert groups["tt"] == [typical]
    assert plot_dco.run_label(hot) == "ss, 0.665 V, 100 C"


def test_run_conditions_refuses_a_deck_without_its_corner(tmp_path):
    print("a first line without corner, supply and temperature, and a missing deck")
    garbled = make_run(tmp_path, "garbled", "* DCO tuning bench")
    with pytest.raises(ValueError):
        plot_dco.run_conditions(garbled)
    with pytest.raises(ValueError):
        plot_dco.run_conditions(str(tmp_path / "absent"))
