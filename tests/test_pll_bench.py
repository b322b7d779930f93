"""Loop bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_deck  # noqa: E402
import pll_bench  # noqa: E402

PRESET = {"band": 82, "word": 19, "gain_lsb_per_ui": 200.6, "alpha_n": 0.0278, "skew_taps": 3.0,
          "flip_taps": 2.0}


def parse_script(text):
    """Rows of a register script as (time, rst_n, sleep, toggle, write, address, data)."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        bits = [int(field[0]) for field in fields[1:]]
        address = int("".join(str(b) for b in bits[4:9]), 2)
        data = int("".join(str(b) for b in bits[9:25]), 2)
        rows.append((float(fields[0]), *bits[:4], address, data))
    return rows


def pins_at(rows, time):
    current = rows[0]
    for row in rows:
        if row[0] <= time:
            current = row
    return current


def replay(rows, edges):
    """The register port and SLEEP synchroniser of the controller, edge by edge.

    Returns the writes captured, the edge of each, and the edge at which DCO_EN rises.
    """
    toggle_meta = toggle_sync = toggle_seen = 0
    sleep_meta = asleep = 1
    captured, capture_edges, enable = [], [], None
    for index, edge in enumerate(edges):
        pins = pins_at(rows, edge)
        _, rst_n, sleep, toggle, write, address, data = pins
        if not rst_n:
            continue
        if toggle_sync != toggle_seen and write:
            captured.append((address, data))
            capture_edges.append(index)
        if enable is None and not asleep:
            enable = index
        toggle_seen, toggle_sync, toggle_meta = toggle_sync, toggle_meta, toggle
        asleep, sleep_meta = sleep_meta, sleep
    return captured, capture_edges, enable


def test_writes_leave_out_reset_values():
    print("FCW 18, FLIP 8 and I_HI 0 equal their reset values and are left out")
    writes = pll_bench.register_writes(PRESET)
    names = [name for name, _ in writes]
    assert "FCW" not in names and "FLIP" not in names and "I_HI" not in names
    assert names[0] == "BAND" and names[-1] == "CTRL"
    assert dict(writes)["GEAR_ACQ"] == 8 and dict(writes)["GEAR_MID"] == 4 and dict(writes)["RHO_ACQ"] == 0
    assert dict(writes)["CTRL"] == 0x0005
    assert dict(writes)["SKEW"] == 12
    assert dict(writes)["G"] == round(200.6 * 64)


def test_needed_writes_unknown_register():
    with pytest.raises(ValueError):
        loop_deck.needed_writes([("NOKIT", 1)])


def test_register_script_protocol():
    print("each access is captured from steady pins, and DCO_EN rises at the edge the bench expects")
    writes = pll_bench.register_writes(PRESET)
    edges = loop_deck.reference_edges(10, 1e-9, 60)
    text, enable = loop_deck.register_script(writes, edges, 250e-9)
    rows = parse_script(text)
    captured, capture_edges, found_enable = replay(rows, edges)
    assert captured == [(loop_deck.REGISTERS[name], value) for name, value in writes]
    assert found_enable == enable
    assert capture_edges[-1] == enable
    assert np.all(np.diff(capture_edges) == loop_deck.ACCESS_CYCLES)

    # Hold every access steady from its toggle to its capture
    toggles = [row for previous, row in zip(rows, rows[1:]) if row[3] != previous[3]]
    for row, capture in zip(toggles, capture_edges):
        held = [r for r in rows if row[0] <= r[0] <= edges[capture]]
        assert all(r[4:] == row[4:] for r in held)
        assert edges[capture] - row[0] > 2 * (edges[1] - edges[0])


def test_register_script_sleep_with_last_write():
    writes = pll_bench.register_writes(PRESET)
    edges = loop_deck.reference_edges(0, 1e-9, 60)
    rows = parse_script(loop_deck.register_script(writes, edges, 250e-9)[0])
    last_toggle = [row for previous, row in zip(rows, rows[1:]) if row[3] != previous[3]][-1]
    assert last_toggle[2] == 0
    assert all(row[2] == 1 for row in rows if row[0] < last_toggle[0])


def test_register_script_empty():
    with pytest.raises(ValueError):
        loop_deck.register_script([], loop_deck.reference_edges(0, 1e-9, 10), 50e-9)


def test_reference_edges_fast_then_slow():
    edges = loop_deck.reference_edges(3, 1e-9, 6)
    assert np.diff(edges) == pytest.approx([1e-9, 1e-9, 1e-9, 4e-9, 4e-9])
    assert edges[0] == pytest.approx(1e-9)


def test_fref_pwl_half_period_high():
    print("the reference is high for half of each period, fast and slow, and the extra points change nothing")
    edges = loop_deck.reference_edges(2, 1e-9, 5)
    text = loop_deck.fref_pwl(edges, 12e-9, 0.7)
    values = [float(v) for v in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    ramp = 100e-12 / 0.6
    rises = edges[:4]
    halves = np.diff(edges)[:4] / 2
    assert np.interp(np.array(rises) + ramp / 2, times, levels) == pytest.approx(0.35)
    assert np.interp(np.array(rises) + halves + ramp / 2, times, levels) == pytest.approx(0.35)
    assert np.interp(np.array(rises) + halves - 10e-12, times, levels) == pytest.approx(0.7)
    assert np.interp(np.array(rises) + 2 * halves - 10e-12, times, levels) == pytest.approx(0.0)
    assert halves == pytest.approx([0.5e-9, 0.5e-9, 2e-9, 2e-9])


def test_code_pins_capacitors_in():
    band, fine = loop_deck.code_pins(127, 63)
    assert sum(band) == 0 and sum(fine) == 0
    band, fine = loop_deck.code_pins(0, 0)
    assert sum(band) == 7 and sum(fine) == 63
    band, fine = loop_deck.code_pins(0b1010101, 60)
    assert band == [0, 1, 0, 1, 0, 1, 0] and fine[:3] == [1, 1, 1] and sum(fine) == 3


def test_expected_frequency():
    print("periods linear in the band word are predicted exactly from two bands")
    measured = {63: 1 / 260e-12, 95: 1 / 195e-12}
    slope = (195e-12 - 260e-12) / 32
    assert pll_bench.expected_frequency(measured, 79) == pytest.approx(1 / (260e-12 + 16 * slope))
    assert pll_bench.expected_frequency(measured, 31) == pytest.approx(1 / (260e-12 - 32 * slope))
    assert pll_bench.expected_frequency({}, 63) == pll_bench.FLOOR_HZ
    one = pll_bench.expected_frequency({63: 2e9}, 31)
    assert one < 2e9
    assert pll_bench.expected_frequency({63: 2e9}, 95) > 2e9


def test_predicted_ages_walk_back_to_the_lock_point():
    ages = pll_bench.predicted_ages(0.65, 0.0, 40)
    assert ages[0] == pytest.approx(0.95) and ages[1] == pytest.approx(0.95)
    assert ages[2] == pytest.approx((0.6 - 0.65 * (1 - pll_bench.ALPHA_ACQ)) % 1.0)
    assert ages[-1] == pytest.approx(0.6, abs=1e-3)


def test_window_distance():
    centre = 0.5 - PRESET["alpha_n"] * PRESET["skew_taps"]
    assert pll_bench.window_distance_taps(centre, PRESET) == pytest.approx(0.0)
    assert pll_bench.window_distance_taps(centre + 2 * PRESET["alpha_n"], PRESET) == pytest.approx(2.0)
    assert pll_bench.window_distance_taps(centre - 3 * PRESET["alpha_n"], PRESET) == pytest.approx(3.0)
    assert pll_bench.window_distance_taps(centre + 1.0, PRESET) == pytest.approx(0.0, abs=1e-9)


def test_choose_step_lands_a_sample_in_the_window():
    print("the chosen advance lies in 0.5 to 0.8 UI and puts a sample within a tap of the flip")
    for skew in (2.0, 3.0, 4.0, 5.0):
        preset = dict(PRESET, skew_taps=skew)
        step, distance, sample = pll_bench.choose_step(preset, 0.0)
        assert 0.5 <= step <= 0.8
        ages = pll_bench.predicted_ages(step, 0.0, pll_bench.GEAR_ACQ)
        assert pll_bench.window_distance_taps(ages[sample - 1], preset) == pytest.approx(distance)
        assert distance < 1.0


def test_read_trace(tmp_path):
    good = tmp_path / "trace.txt"
    good.write_text("0 0 0 0 -1 -1 1 0 32 64 0 0 0 0\n1 1 0 65536 12 30 1 18 19 82 0 1 0 0\n")
    rows = pll_bench.read_trace(good)
    assert pll_bench.phase_at(rows, 0) == pytest.approx(1.0)
    assert pll_bench.trace_row(rows, 0)[pll_bench.COLUMN["band"]] == 82
    with pytest.raises(RuntimeError):
        pll_bench.trace_row(rows, 5)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0 -1 -1 1 0 32 64 0\n")
    with pytest.raises(ValueError):
        pll_bench.read_trace(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        pll_bench.read_trace(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 x -1 -1 1 0 32 64 0 0 0 0\n")
    with pytest.raises(ValueError):
        pll_bench.read_trace(garbled)
