"""Loop bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import corner_runs  # noqa: E402
import loop_deck  # noqa: E402
import params  # noqa: E402
import pll_bench  # noqa: E402

PRESET = {"band": 82, "word": 39, "fines": 127, "gain_lsb_per_ui": 200.6, "alpha_n": 0.0278, "skew_taps": 3.0,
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
    assert dict(writes)["GEAR_ACQ"] == 0 and dict(writes)["GEAR_MID"] == 0
    print("the tracking gear's alpha 27/128 and rho 3/512 are the reset values and are not written")
    assert "ALPHA_TRK" not in names and "RHO_TRK" not in names and "RHO_ACQ" not in names
    assert dict(pll_bench.register_values(PRESET))["ALPHA_TRK"] == 54
    assert dict(pll_bench.register_values(PRESET))["RHO_TRK"] == 24
    assert dict(writes)["CTRL"] == 0x0005
    assert dict(writes)["SKEW"] == 12
    assert dict(writes)["G"] == round(200.6 * 64)


def test_reset_g_and_fine_set_follow_the_width():
    print("G 16000 and FINE_SET 64 are the 7-bit reset values, so a gain of 250 LSB per UI is not written")
    assert loop_deck.RESET_VALUES["G"] == 16000 and loop_deck.RESET_VALUES["FINE_SET"] == 64
    names = [name for name, _ in pll_bench.register_writes(dict(PRESET, gain_lsb_per_ui=250.0))]
    assert "G" not in names and "I_LO" in names
    assert "G" in [name for name, _ in pll_bench.register_writes(dict(PRESET, gain_lsb_per_ui=125.0))]


def test_register_values_refuse_a_gain_beyond_q10_6():
    assert dict(pll_bench.register_values(dict(PRESET, gain_lsb_per_ui=1023.9)))["G"] == 65530
    with pytest.raises(RuntimeError):
        pll_bench.register_values(dict(PRESET, gain_lsb_per_ui=1024.1))
    with pytest.raises(RuntimeError):
        pll_bench.register_values(dict(PRESET, gain_lsb_per_ui=0.0))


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


def test_fref_source_loads_its_route():
    print("FREF_IN carries the route capacitance, scaled by the corner, behind the 50 Ohm source")
    lines = loop_deck.fref_pwl(loop_deck.reference_edges(0, 1e-9, 3), 12e-9, 0.7).splitlines()
    assert lines[1].split() == ["Rfref", "fref_source", "FREF_IN", "50"]
    assert lines[2].split() == ["Cfref", "FREF_IN", "VSS", "{100f*cap_scale}"]


def test_code_pins_capacitors_in():
    band, fine = loop_deck.code_pins(127, 127, 127)
    assert sum(band) == 0 and sum(fine) == 0 and len(fine) == 127
    band, fine = loop_deck.code_pins(0, 0, 127)
    assert sum(band) == 7 and sum(fine) == 127
    band, fine = loop_deck.code_pins(0b1010101, 124, 127)
    assert band == [0, 1, 0, 1, 0, 1, 0] and fine[:3] == [1, 1, 1] and sum(fine) == 3
    band, fine = loop_deck.code_pins(0, 60, 63)
    assert len(fine) == 63 and sum(fine) == 3
    with pytest.raises(ValueError):
        loop_deck.code_pins(0, 128, 127)


def test_deck_follows_the_fine_pins():
    print("the static deck drives every fine pin of the DCO, and the cosimulated one refuses a width it can't drive")
    text = loop_deck.deck("t", [], 0.7, "", 1e-9, ["v(CLK_OUT)"], "d.txt", 127, static=(100, 64, "wake.txt"))
    assert "Vcode_FINE126 " in text and "Vcode_FINE127 " not in text
    assert sum(line.startswith("Vcode_FINE") and line.endswith(" 0.7000") for line in text.splitlines()) == 63
    with pytest.raises(ValueError):
        loop_deck.deck("t", [], 0.7, "", 1e-9, ["v(CLK_OUT)"], "d.txt", 63, logic=("lib.so", "regs.txt"))


def test_realign_ui_wraps_to_the_nearest_lock_point():
    assert pll_bench.realign_ui(0.6) == pytest.approx(0.0)
    assert pll_bench.realign_ui(0.35) == pytest.approx(0.25)
    assert pll_bench.realign_ui(0.8) == pytest.approx(-0.2)
    assert pll_bench.realign_ui(0.05) == pytest.approx(-0.45)
    assert pll_bench.realign_ui(0.15) == pytest.approx(0.45)


def test_first_sample_age_reads_the_last_rise():
    print("DCO_T rises every 222.2 ps from 10 ps; the sample 4 ns on, read 20 ps after FREF_T, is 0.35 UI after a rise")
    period = 1 / 4.5e9
    rises = 10e-12 + period * np.arange(40)
    instant = rises[18] + 0.35 * period - 20e-12
    loop = FakeRun([0.0, instant])
    loop.first_sample = 1
    times = np.arange(0, rises[-1], 0.25e-12)
    dco = np.where(((times - 10e-12) % period) < period / 2, 0.7, 0.0)
    fref = np.where((times >= instant) & (times < instant + 1e-9), 0.7, 0.0)
    wave = {"time": times, "dco_t": dco, "fref_t": fref}
    assert pll_bench.first_sample_age(loop, wave, 0.7, 20e-12) == pytest.approx(0.35, abs=0.01)
    assert pll_bench.first_sample_age(loop, wave, 0.7, 20e-12 + 0.1 * period) == pytest.approx(0.45, abs=0.01)
    with pytest.raises(RuntimeError):
        pll_bench.first_sample_age(loop, dict(wave, fref_t=np.zeros_like(times)), 0.7, 20e-12)


def test_operating_point_failed():
    assert pll_bench.operating_point_failed("Warning: source stepping failed\nNote: Transient op started\n"
                                            "Error: Transient op failed, timestep too small\n")
    assert pll_bench.operating_point_failed('doAnalyses: TRAN:  Timestep too small; initial timepoint: '
                                            'trouble with node "band5"')
    assert not pll_bench.operating_point_failed("doAnalyses: TRAN:  Timestep too small; time = 3.4e-08, "
                                                "timestep = 1.25e-20: trouble with node \"xpll.ring1\"")
    assert not pll_bench.operating_point_failed("")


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
    print("tracking gear: two samples at the step, then the proportional path of 27/128")
    ages = pll_bench.predicted_ages(0.65, 0.0, 60)
    assert ages[0] == pytest.approx(0.95) and ages[1] == pytest.approx(0.95)
    assert ages[2] == pytest.approx((0.6 - 0.65 * (1 - 27 / 128 - 3 / 512)) % 1.0)
    assert ages[-1] == pytest.approx(0.6, abs=0.02)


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
        step, distance, sample = pll_bench.choose_step(preset, 0.0, 12)
        assert 0.5 <= step <= 0.8
        ages = pll_bench.predicted_ages(step, 0.0, 12)
        assert pll_bench.window_distance_taps(ages[sample - 1], preset) == pytest.approx(distance)
        assert distance <= pll_bench.STEP_TOLERANCE_TAPS


def test_choose_step_takes_the_smallest_advance_near_the_flip():
    preset = dict(PRESET, skew_taps=3.0)
    step, distance, sample = pll_bench.choose_step(preset, 0.0, 12)
    smaller = step - 0.005
    if smaller >= 0.5:
        ages = pll_bench.predicted_ages(smaller, 0.0, 12)
        assert min(pll_bench.window_distance_taps(age, preset) for age in ages) > pll_bench.STEP_TOLERANCE_TAPS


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


def linear_bank(top_s=150e-12, step_s=3.7e-12):
    """Fine 32 frequency of a bank whose period is linear in the band word."""
    return lambda band: 1 / (top_s + step_s * (127 - band))


def search(bank, target=4.5e9):
    measured, order = {}, []
    band = 63
    while band is not None:
        measured[band] = bank(band)
        order.append(band)
        band = pll_bench.next_band(measured, target)
    return measured, order


def test_next_band_brackets_a_linear_bank():
    print("a bank linear in period is bracketed in four runs, and the bracket holds the target")
    for step in (2.2e-12, 3.7e-12, 6.5e-12):
        bank = linear_bank(222.2e-12 - step * 20.4, step)
        measured, order = search(bank)
        above = min(band for band in measured if measured[band] >= 4.5e9)
        print(f"step {step * 1e12:.1f} ps: {order}")
        assert len(order) <= 4
        assert above - 1 in measured and measured[above - 1] < 4.5e9 <= measured[above]
        assert above == 107


def test_next_band_walks_a_bent_bank():
    print("a bank whose slope halves above band 90 still ends on the right pair")
    def bank(band):
        slope = 5e-12 if band < 90 else 2.5e-12
        return 1 / (160e-12 + slope * (127 - band) + (2.5e-12 * 37 if band < 90 else 0.0))
    measured, order = search(bank)
    truth = min(band for band in range(128) if bank(band) >= 4.5e9)
    above = min(band for band in measured if measured[band] >= 4.5e9)
    print(order)
    assert above == truth and truth - 1 in measured and len(order) <= 8


def test_next_band_target_out_of_reach():
    with pytest.raises(RuntimeError):
        pll_bench.next_band({127: 4.0e9, 126: 3.9e9}, 4.5e9)
    with pytest.raises(RuntimeError):
        pll_bench.next_band({0: 4.6e9, 1: 4.7e9}, 4.5e9)


def test_wake_timing_shared_by_both_runs():
    print("the parked edges run at the fast period up to wake and at 250 MHz after it, in either run")
    for enable in (pll_bench.START_ENABLE_EDGE, 27):
        edges = pll_bench.wake_timing(enable, enable + 4).edges()
        intervals = np.diff(edges)
        assert intervals[:enable] == pytest.approx([pll_bench.FAST_PERIOD] * enable)
        assert intervals[enable:] == pytest.approx([loop_deck.T_REF] * 3)
    with pytest.raises(ValueError):
        pll_bench.wake_timing(0, 4)


class FakeRun:
    def __init__(self, edges):
        self.timing = pll_bench.Timing(0, len(edges))
        self.timing.base = list(edges)


def clock_wave(edges, stop, vdd, drop=None):
    """FREF_L as a square wave with 10 ps ramps; the pulse at index drop reaches only half the supply."""
    times, levels = [0.0], [0.0]
    for index, edge in enumerate(edges):
        high = vdd / 2 if index == drop else vdd
        times += [edge, edge + 10e-12, edge + 0.2e-9, edge + 0.21e-9]
        levels += [0.0, high, high, 0.0]
    times.append(stop)
    levels.append(0.0)
    t = np.linspace(0, stop, 20001)
    return {"time": t, "fref_l": np.interp(t, times, levels)}


def test_check_reference_counts_edges():
    print("one FREF_L pulse that stops at half the supply, or a missing trace line, fails the run")
    edges = [1e-9 + 0.5e-9 * k for k in range(10)]
    loop = FakeRun(edges)
    rows = np.zeros((10, 14))
    pll_bench.check_reference(loop, rows, clock_wave(edges, 6.5e-9, 0.7), 0.7)
    with pytest.raises(RuntimeError):
        pll_bench.check_reference(loop, rows, clock_wave(edges, 6.5e-9, 0.7, drop=4), 0.7)
    with pytest.raises(RuntimeError):
        pll_bench.check_reference(loop, rows[:9], clock_wave(edges, 6.5e-9, 0.7), 0.7)


class FakeCorner:
    def __init__(self, folder):
        self.name, self.vdd, self.folder = "tt", 0.7, folder


SCAN = {"middle": {63: 2.59e9, 95: 3.7586e9, 106: 4.4476e9, 107: 4.5228e9}, "fines": 127, "band": 107,
        "bottom": 4.4570e9, "top": 4.5879e9, "duty": 0.48}
SWEEP = {"skew_taps": 3.86, "flip_taps": 0.47, "tdc_offset_s": 17.0e-12, "retimer_instant_s": 60e-12}
TAPS = [8.6e-12 * k for k in range(48)]


@pytest.fixture
def signoff_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")


def test_model_corner_matches_the_scan(tmp_path, signoff_env):
    print("the fitted corner gives the scanned fine ends and the neighbour band's step")
    parameters = pll_bench.model_corner(FakeCorner(tmp_path), SCAN, SWEEP, TAPS, "schematic")
    assert parameters.fine_units == 127
    assert parameters.frequency_hz(107, 127) == pytest.approx(4.5879e9, rel=1e-9)
    assert parameters.frequency_hz(107, 0) == pytest.approx(4.4570e9, rel=1e-9)
    step = 1 / parameters.frequency_hz(106, 127) - 1 / parameters.frequency_hz(107, 127)
    assert step == pytest.approx(1 / 4.4476e9 - 1 / 4.5228e9, rel=1e-9)
    assert parameters.skew_taps == 3.86 and parameters.tdc_offset_s == 17.0e-12 and parameters.duty_cycle == 0.48
    assert (tmp_path / "loop_corner.json").exists()


def test_model_corner_refuses_missing_parts(tmp_path, signoff_env, monkeypatch):
    with pytest.raises(RuntimeError):
        pll_bench.model_corner(FakeCorner(tmp_path), dict(SCAN, middle={107: 4.5228e9}), SWEEP, TAPS, "schematic")
    with pytest.raises(RuntimeError):
        pll_bench.model_corner(FakeCorner(tmp_path), SCAN, SWEEP, TAPS[:40], "schematic")
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(RuntimeError):
        pll_bench.model_corner(FakeCorner(tmp_path), SCAN, SWEEP, TAPS, "schematic")


def model_run(tmp_path):
    parameters = pll_bench.model_corner(FakeCorner(tmp_path), SCAN, SWEEP, TAPS, "schematic")
    preset = {"band": 107, "word": 42, "fines": 127, "gain_lsb_per_ui": 250e6 / 1.031e6,
              "alpha_n": 8.6e-12 * 4.5e9, "skew_taps": 3.86, "flip_taps": 0.47}
    return parameters, pll_bench.register_values(preset)


def test_model_sequence_follows_the_advance(tmp_path, signoff_env):
    print("an advance of the reference raises the model's next phase error by the step")
    parameters, registers = model_run(tmp_path)
    for step in (0.55, 0.75):
        model, _ = pll_bench.model_sequence(parameters, registers, 0.0, 0.02, step, 16)
        print(f"step {step}: {np.round(model[:4], 3)}")
        assert model[0] == pytest.approx(0.02, abs=0.03)
        assert model[1] - model[0] == pytest.approx(step, abs=0.04)
        assert abs(model[-1]) < 2 * 8.6e-12 * 4.5e9


def test_model_agreement_known_offset(tmp_path, signoff_env):
    print("transistor phases 0.03 UI off the model after its first correction read 5 % of a 0.6 UI step")
    parameters, registers = model_run(tmp_path)
    model, _ = pll_bench.model_sequence(parameters, registers, 0.0, 0.02, 0.6, 13)
    shifted = model.copy()
    shifted[3:] += 0.03
    corner = FakeCorner(tmp_path)
    error, _ = pll_bench.model_agreement(corner, parameters, registers, 0.0, shifted, 0.6, 0.0)
    assert error == pytest.approx(5.0, abs=0.01)
    print("the samples fixed by construction are left out of both figures")
    moved = model.copy()
    moved[1:3] += 0.2
    error, gain_error = pll_bench.model_agreement(corner, parameters, registers, 0.0, model, 0.6, 0.0)
    assert error == pytest.approx(0.0, abs=1e-6) and gain_error == pytest.approx(0.0, abs=1e-6)
    assert pll_bench.model_agreement(corner, parameters, registers, 0.0, moved, 0.6, 0.0)[0] == \
        pytest.approx(0.0, abs=1e-6)
    with pytest.raises(RuntimeError):
        pll_bench.model_agreement(corner, parameters, registers, 0.0, model[:1], 0.6, 0.0)


def test_model_agreement_reads_a_slow_loop(tmp_path, signoff_env):
    print("a transistor sequence of loop gain 0.8 against the model's reads about 20 %")
    import replay

    parameters, registers = model_run(tmp_path)
    model, _ = pll_bench.model_sequence(parameters, registers, 0.0, 0.02, 0.6, 13)
    slow = replay.linear_phase(model[0], 0.6, 0.0, 54 / 256, 24 / 4096, 0.8, 13)
    fitted = replay.fit_loop_gain(model, 0.6, 0.0, 54 / 256, 24 / 4096)
    print(f"model gain {fitted:.3f}")
    _, gain_error = pll_bench.model_agreement(FakeCorner(tmp_path), parameters, registers, 0.0, slow, 0.6, 0.0)
    assert gain_error == pytest.approx(100 * abs(fitted - 0.8) / 0.8, abs=1e-6)
    assert 10 < gain_error < 35


def test_first_sample_row():
    rezero, track = params.REZERO, params.TRACK

    def line(cycle, state, enable=1):
        return [cycle, state, 0, 0, 0, 0, 1, 0, 0, 0, 0, enable, 0, 0]

    rows = [line(0, 0, 0), line(1, rezero), line(2, rezero), line(3, track)]
    assert pll_bench.first_sample_row(rows) == 2
    with pytest.raises(RuntimeError):
        pll_bench.first_sample_row(rows[:3])


def test_model_registers_follow_the_moved_preset():
    print("the model takes the fine preset after the start run moved it, as the loop run wrote it")
    preset = dict(PRESET)
    loop = pll_bench.LoopRun(None, None, None, preset, 16)
    preset["word"] += 2
    with pytest.raises(RuntimeError):
        pll_bench.model_registers(loop)
    loop = pll_bench.LoopRun(None, None, None, preset, 16)
    values = dict(pll_bench.model_registers(loop))
    assert values["I_LO"] == dict(loop.writes)["I_LO"]
    assert values["FCW"] == 18 and values["I_HI"] == 0



def test_solver_settings_step_down_to_2_ps():
    steps = [max_step for max_step, _ in pll_bench.SOLVER_SETTINGS]
    assert steps == sorted(steps, reverse=True)
    assert steps[0] == pytest.approx(4e-12) and steps[-1] == pytest.approx(2e-12)


# Count and sign checks of the transistor run

T_DCO = 1 / (18 * 250e6)


def locked_edges(cycles, period=T_DCO, start=-1e-9):
    return np.arange(start, cycles * 4e-9 + 1e-9, period)


def test_count_errors_none_in_lock():
    instants = 4e-9 * np.arange(6) + 0.3e-9
    assert pll_bench.count_errors(np.zeros(6), instants, locked_edges(6), 20e-12) == 0


def test_count_errors_step_of_either_sign():
    # The reference comes 0.58 UI early from the third sample on, so the phase error rises by 0.58
    instants = 4e-9 * np.arange(6) + 0.3e-9
    instants[2:] -= 0.58 * T_DCO
    sequence = np.array([0.0, 0.0, 0.58, 0.58, 0.58, 0.58])
    assert pll_bench.count_errors(sequence, instants, locked_edges(6), 20e-12) == 0
    assert pll_bench.count_errors(-sequence, instants, locked_edges(6), 20e-12) == 1


def test_count_errors_whole_ui_either_way():
    instants = 4e-9 * np.arange(6) + 0.3e-9
    for slip in (1.0, -1.0):
        sequence = np.array([0, 0, 0, slip, slip, slip])
        assert pll_bench.count_errors(sequence, instants, locked_edges(6), 20e-12) == 1


def test_count_errors_missing_edge():
    edges = locked_edges(6)
    dropped = np.delete(edges, np.searchsorted(edges, 9e-9))
    instants = 4e-9 * np.arange(6) + 0.3e-9
    assert pll_bench.count_errors(np.zeros(6), instants, dropped, 20e-12) == 1


def test_count_errors_garbled():
    instants = 4e-9 * np.arange(6) + 0.3e-9
    with pytest.raises(ValueError):
        pll_bench.count_errors(np.zeros(5), instants, locked_edges(6), 20e-12)
    with pytest.raises(ValueError):
        pll_bench.count_errors(np.zeros(6), instants + 1e-6, locked_edges(6), 20e-12)


def test_wrong_sign_samples():
    alpha = 0.04
    phases = [0.0, 0.55, 0.44, 0.30, 0.02, -0.3, 0.2]
    assert pll_bench.wrong_sign_samples(phases, [22, 42, 38, 33, 23, 30, 10], alpha) == 0
    # Fine moved down against a positive error, in one sample and then in all three
    assert pll_bench.wrong_sign_samples(phases, [22, 42, 18, 33, 23, 30, 10], alpha) == 1
    assert pll_bench.wrong_sign_samples(phases, [22, 2, 6, 11, 21, 30, 10], alpha) == 3
    # An unmoved code counts as wrong, and a small error or one past the first crossing is left out
    assert pll_bench.wrong_sign_samples(phases, [22, 22, 38, 33, 22, 40, 10], alpha) == 1


def test_wrong_sign_samples_of_a_retarding_step():
    phases = [0.0, -0.55, -0.44, -0.30, 0.1]
    assert pll_bench.wrong_sign_samples(phases, [40, 20, 25, 30, 45], 0.04) == 0
    assert pll_bench.wrong_sign_samples(phases, [40, 60, 55, 30, 45], 0.04) == 2


def test_wrong_sign_samples_bad_input():
    with pytest.raises(ValueError):
        pll_bench.wrong_sign_samples([0.0, 0.5, 0.4], [22, 42], 0.04)
    with pytest.raises(ValueError):
        pll_bench.wrong_sign_samples([0.0], [22], 0.04)


def test_stand_ins_run_at_the_start_frequency(tmp_path):
    class Parameters:
        band_bit_s = [3.7e-12 * 2 ** k for k in range(7)]
        fine_unit_points = [[2.18e-10, 0.5e-13]]
        fine_units = 127

    timing = {"duty": 0.46, "counter_stage_s": 9e-12, "tdc_clock_s": 23e-12, "fref_r_s": 52e-12}
    path, top, band_step, fine_step = pll_bench.stand_in_cells(
        tmp_path, 0.7, Parameters(), 107, 42, 4.4966e9, 8.6e-12, timing)
    assert pll_bench.stand_in_frequency(top, band_step, fine_step, 107, 42, 127) == pytest.approx(4.4966e9)
    assert band_step == pytest.approx(3.7e-12) and fine_step == pytest.approx(0.5e-13)
    # A higher fine word runs faster, a higher band word too
    assert pll_bench.stand_in_frequency(top, band_step, fine_step, 107, 43, 127) > 4.4966e9
    assert pll_bench.stand_in_frequency(top, band_step, fine_step, 108, 42, 127) > 4.4966e9
    text = path.read_text()
    assert "v(FINE126)" in text and "v(FINE127)" not in text
    for block in corner_runs.BLOCKS:
        assert f".subckt {block} " in text
    print("the fitted duty cycle, counter stage, TDC clock and FREF_R delay reach the stand-ins")
    assert "duty_cycle=0.4600" in text
    assert "toggle d_dff(clk_delay=9.0000e-12" in text
    assert "clocking d_buffer(rise_delay=2.3000e-11" in text
    assert "late d_buffer(rise_delay=7.2000e-11" in text


def test_counter_stage_gives_the_settle_time():
    print("five stages, each with its flop's 1 ps output delay, after the 1 ps input bridge")
    stage = pll_bench.counter_stage_s(56e-12)
    assert 1e-12 + 5 * (stage + 1e-12) == pytest.approx(56e-12)
    assert pll_bench.counter_stage_s(2e-12) == pytest.approx(1e-12)


def test_stage_cpu_counts_a_child_run_and_returns_the_running_pair(capsys):
    import subprocess
    first = pll_bench.stage_cpu("start", (0.0, 0.0))
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    second = pll_bench.stage_cpu("child", first)
    assert second[0] > first[0] and second[1] >= first[1]
    assert "# child:" in capsys.readouterr().out


def test_fit_stand_ins_corrects_offset_and_instant(tmp_path, monkeypatch, capsys):
    print("the first stand-in search reads 3 ps too early and 2 ps too late, so the second stand-ins move by that")

    class Parameters:
        band_bit_s = [3.7e-12 * 2 ** k for k in range(7)]
        fine_unit_points = [[2.18e-10, 0.5e-13]]
        fine_units = 127

    class Settling:
        folder = tmp_path
        vdd = 0.7

    searches = []

    def find_skew(corner, cells, folder, fcw):
        text = Path(cells).read_text()
        searches.append(text)
        if len(searches) == 1:
            return {"tdc_offset_s": 20e-12, "retimer_instant_s": 54e-12, "skew_taps": 3.1}
        return {"tdc_offset_s": 23e-12, "retimer_instant_s": 52e-12, "skew_taps": 3.0, "flip_taps": 0.3,
                "tap_s": 8.6e-12}

    monkeypatch.setattr(pll_bench.retimer_sweep, "find_skew", find_skew)
    sweep = {"tdc_offset_s": 23e-12, "retimer_instant_s": 52e-12, "skew_taps": 3.03}
    cells, *_, found = pll_bench.fit_stand_ins(Settling(), 0.7, Parameters(), 107, 42, 4.4966e9, 8.6e-12,
                                              sweep, 0.49, 56e-12)
    assert len(searches) == 2 and found["skew_taps"] == 3.0
    assert "clocking d_buffer(rise_delay=2.5000e-11" in searches[0]
    assert "clocking d_buffer(rise_delay=2.8000e-11" in searches[1]
    assert "late d_buffer(rise_delay=7.2000e-11" in searches[0]
    assert "late d_buffer(rise_delay=7.0000e-11" in searches[1]
    assert Path(cells).read_text() == searches[1]
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("# stand-in ")]
    print("\n".join(lines))
    assert len(lines) == 14
    assert sum("generic, because" in line for line in lines) == 5
