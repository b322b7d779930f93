"""DCO post script tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import dco_post  # noqa: E402
import plot_dco  # noqa: E402

VDD = 0.7


def spans(centre, width):
    centre = np.asarray(centre, dtype=float)
    width = np.broadcast_to(np.asarray(width, dtype=float), centre.shape)
    return centre + width / 2, centre - width / 2


# Band overlap and order

def test_overlap_known_answer():
    print("100 MHz spacing and 140 MHz bands overlap by 40 MHz")
    f_off, f_on = spans([4.6e9, 4.5e9, 4.4e9, 4.3e9], 140e6)
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert share == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("narrow", [0, 3])
def test_overlap_picks_least_pair_wherever_it_lies(narrow):
    print(f"band {narrow} is 30 MHz narrower")
    width = np.full(4, 140e6)
    width[narrow] = 110e6
    f_off, f_on = spans([4.4e9, 4.3e9, 4.2e9, 4.1e9], width)
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert share == pytest.approx(25.0, abs=0.1)
    assert narrow in (upper, lower)


def test_overlap_gap_shows_negative():
    f_off, f_on = spans([4.0e9, 3.8e9], 150e6)
    share, _, _ = dco_post.overlap(f_off, f_on)
    assert share == pytest.approx(-25.0, abs=1e-6)


def test_overlap_ignores_pairs_outside_range():
    print("the gaps above 4.52 GHz lie outside 3.0 to 4.5 GHz")
    f_off, f_on = spans([5.6e9, 5.4e9, 4.45e9, 4.35e9], [100e6, 100e6, 140e6, 140e6])
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert (upper, lower) == (2, 3)
    assert share == pytest.approx(40.0, abs=1e-6)


def test_overlap_counts_pair_straddling_range_edge():
    print("band 0 lies above 4.5 GHz, but its gap to band 1 contains 4.5 GHz")
    f_off, f_on = spans([4.6e9, 4.45e9], [60e6, 60e6])
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert (upper, lower) == (0, 1)
    assert share < 0


def test_swapped_codes_are_reversals():
    print("codes 1 and 2 swapped in frequency")
    f_off, f_on = spans([4.6e9, 4.4e9, 4.5e9, 4.3e9], 140e6)
    assert dco_post.band_reversals(f_off, f_on) == 1
    clean_off, clean_on = spans([4.6e9, 4.5e9, 4.4e9, 4.3e9], 140e6)
    assert dco_post.band_reversals(clean_off, clean_on) == 0


def test_swapped_fine_limits_are_reversals():
    f_off, f_on = spans([4.6e9, 4.5e9, 4.4e9], 140e6)
    f_off[1], f_on[1] = f_on[1], f_off[1]
    assert dco_post.band_reversals(f_off, f_on) >= 1


def test_nearest_in_both_orders():
    values = np.array([4.9e9, 4.6e9, 4.45e9, 4.2e9])
    assert dco_post.nearest(values, 4.5e9) == 2
    assert dco_post.nearest(values[::-1], 4.5e9) == 1
    with pytest.raises(ValueError):
        dco_post.nearest([], 4.5e9)


def test_band_step_known_answer():
    centre = 5e9 - 80e6 * np.arange(10)
    f_off, f_on = spans(centre, 140e6)
    assert dco_post.band_step(f_off, f_on, 4) == pytest.approx(80e6)
    assert dco_post.band_step(f_off, f_on, 0) == pytest.approx(80e6)
    assert dco_post.band_step(f_off, f_on, 9) == pytest.approx(80e6)


# Fine steps

def test_fine_steps_known_answer():
    frequency = 4.5e9 - 2e6 * np.arange(64)
    frequency[40:] -= 0.7e6
    largest, span, steps = dco_post.fine_steps(frequency)
    assert largest == pytest.approx(2.7e6)
    assert span == pytest.approx(126.7e6)
    assert np.all(steps > 0)


def test_reversed_fine_step_keeps_its_sign():
    print("unit 20 raises the frequency by 2 MHz")
    steps = np.full(63, 2e6)
    steps[20] = -2e6
    frequency = 4.5e9 - np.concatenate([[0.0], np.cumsum(steps)])
    largest, span, found = dco_post.fine_steps(frequency)
    assert largest == pytest.approx(2e6)
    assert found[20] == pytest.approx(-2e6)
    assert np.count_nonzero(found <= 0) == 1
    largest, span, found = dco_post.fine_steps(frequency[::-1])
    assert largest == pytest.approx(2e6)
    assert np.count_nonzero(found <= 0) == 62


# Waveform figures

def square(t, period, high, delay=0.0, edge=5e-12, vdd=VDD):
    """A trapezoid clock that rises at delay + k period and stays high for high * period."""
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high * period) / edge, 0, 1)
    return vdd * (rising - falling) * (t >= delay)


def test_cycle_duty_known_answer():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = square(t, 222e-12, 0.40, delay=20e-12)
    shares = dco_post.cycle_duty(t, v, 0.35, 0.0)
    assert np.allclose(shares, 0.40, atol=1e-3)


def test_worst_duty_in_both_orders():
    assert dco_post.worst_duty([0.49, 0.52]) == pytest.approx(0.52)
    assert dco_post.worst_duty([0.52, 0.49]) == pytest.approx(0.52)
    assert dco_post.worst_duty([0.505, 0.485]) == pytest.approx(0.485)
    with pytest.raises(ValueError):
        dco_post.worst_duty([])


def test_supply_power_sign_and_size():
    t = np.linspace(0, 1e-9, 101)
    current = np.full_like(t, -1e-3)
    supply = np.full_like(t, 0.7)
    assert dco_post.supply_power(t, current, supply, 0.2e-9, 0.8e-9) == pytest.approx(0.7e-3)


def test_startup_known_delay():
    t = np.arange(0, 1e-9, 0.5e-12)
    enable = 0.7 * np.clip((t - 90e-12) / 20e-12, 0, 1)
    out = 0.7 - 0.7 * np.clip((t - 125e-12) / 10e-12, 0, 1)
    assert dco_post.startup(t, enable, out, 0.35) == pytest.approx(30e-12, abs=0.1e-12)


def test_window_frequency_and_agreement():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = square(t, 1 / 4.5e9, 0.5, delay=20e-12)
    measured = dco_post.window_frequency(t, v, 0.35, 0.5e-9, 2.5e-9)
    assert measured == pytest.approx(4.5e9, rel=1e-4)
    dco_post.agree("run", 4.5e9 * 1.004, measured)
    with pytest.raises(ValueError):
        dco_post.agree("run", 4.5e9 * 1.006, measured)
    with pytest.raises(ValueError):
        dco_post.agree("run", 4.5e9 / 2, measured)
    with pytest.raises(ValueError):
        dco_post.window_frequency(t, v, 0.35, 0.5e-9, 0.6e-9)


def test_duty_run_leaves_out_first_cycle(tmp_path):
    print("the first cycle after DCO_EN is high 30 %, the later ones 49 %")
    t = np.arange(0, 2e-9, 0.25e-12)
    enable = VDD * np.clip((t - 100e-12) / 10e-12, 0, 1)
    period = 1 / 4.5e9
    out = square(t, period, 0.49, delay=140e-12)
    first = (t >= 140e-12) & (t < 140e-12 + period)
    out[first] = square(t, period, 0.30, delay=140e-12)[first]
    write_wave(os.path.join(tmp_path, "dco_duty18.txt"), t, enable, out, np.full_like(t, -0.5e-3))
    runs = {"stop_s": np.array([2e-9]), "f_hz": np.array([4.5e9])}
    share, power, frequency = dco_post.duty_run(str(tmp_path), "fcw18", runs, 0)
    assert share == pytest.approx(0.49, abs=2e-3)
    assert power == pytest.approx(0.35e-3)
    assert frequency == pytest.approx(4.5e9, rel=1e-4)
    print("a run that stops after three rising edges is too short")
    short = t < 140e-12 + 2.5 * period
    write_wave(os.path.join(tmp_path, "dco_duty18.txt"), t[short], enable[short], out[short],
               np.full_like(t[short], -0.5e-3))
    runs["stop_s"][0] = t[short][-1]
    with pytest.raises(ValueError, match="settled rising edges"):
        dco_post.duty_run(str(tmp_path), "fcw18", runs, 0)


def test_pooled_frequency_known_answer():
    print("five nodes at 4.5 GHz, both edges, a 1.4-period window")
    t = np.arange(0, 3e-9, 0.5e-12)
    rings = [square(t, 1 / 4.5e9, 0.5, delay=20e-12 + node * 45e-12) for node in range(5)]
    edges = dco_post.ring_edges(t, rings, 0.35)
    frequency, periods = dco_post.pooled_frequency(edges, 1e-9, 1e-9 + 1.4 / 4.5e9, 2)
    assert frequency == pytest.approx(4.5e9, rel=1e-4)
    assert 3 <= periods <= 5
    frequency, periods = dco_post.pooled_frequency(edges, 0.5e-9, 2.5e-9, 2)
    assert frequency == pytest.approx(4.5e9, rel=1e-4)
    assert periods >= 80


def test_pooled_frequency_takes_slow_node_at_its_own_period():
    print("one node at half the rate pulls the pooled frequency down")
    t = np.arange(0, 3e-9, 0.5e-12)
    rings = [square(t, 1 / 4.5e9, 0.5, delay=20e-12)] * 4 + [square(t, 2 / 4.5e9, 0.5, delay=20e-12)]
    edges = dco_post.ring_edges(t, rings, 0.35)
    frequency, _ = dco_post.pooled_frequency(edges, 0.5e-9, 2.5e-9, 2)
    assert 4.0e9 < frequency < 4.45e9


def test_pooled_frequency_with_too_few_periods_fails():
    t = np.arange(0, 3e-9, 0.5e-12)
    rings = [square(t, 1 / 4.5e9, 0.5, delay=20e-12 + node * 45e-12) for node in range(5)]
    edges = dco_post.ring_edges(t, rings, 0.35)
    with pytest.raises(ValueError, match="whole periods"):
        dco_post.pooled_frequency(edges, 1e-9, 1.1e-9, 2)
    with pytest.raises(ValueError, match="whole periods"):
        dco_post.pooled_frequency(edges, 1e-9, 1e-9 + 1.4 / 4.5e9, 20)


# Whole run folders

FIRST, LAST, BEST, LOW = 9, 33, 10, 31
PARK = 20e-9
STEP = 100e6 / (dco_post.FINES - 1)


def write_table(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_wave(path, t, enable, out, current, rings=()):
    columns = [t, enable, t, out] + [column for ring in rings for column in (t, ring)]
    columns += [t, current, t, np.full_like(t, VDD)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def staircase(frequency, start, hold, switch, stop, step=2e-12):
    """A sine-shaped clock from start whose frequency steps to frequency[c] at switch + (c - 1) hold,
    with five ring nodes a tenth of a period apart, every other one inverted."""
    t = np.append(np.arange(0, stop - step / 2, step), stop)
    code = np.clip(np.floor((t - switch) / hold) + 1, 0, len(frequency) - 1).astype(int)
    rate = np.where(t >= start, np.asarray(frequency)[code], 0.0)
    phase = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(t))])
    rings = [np.where(t >= start, VDD / 2 * (1 + np.sin(2 * np.pi * (phase - 0.25 - 0.6 * node))), 0.0)
             for node in range(5)]
    return t, rings[0], rings


def make_run(folder, fine_frequency=None, complete=1, runs_edit=None, bands_edit=None, fine_edit=None,
             duty=(0.49, 0.515)):
    """A run folder with every file the deck writes, for a DCO with known figures."""
    codes = np.arange(dco_post.BANDS)
    centre = 5.2e9 - 70e6 * codes
    f_off, f_on = spans(centre, 100e6)
    measured = ((codes >= FIRST) & (codes <= LAST)).astype(float)
    stop = np.where(measured > 0, 2e-9, 0.0)
    cycles = np.where(measured > 0, 2.0, 0.0)
    table = np.column_stack([codes, measured, f_off * measured, f_on * measured, stop, stop, cycles, cycles])
    if bands_edit:
        bands_edit(table)
    write_table(os.path.join(folder, "dco_bands.txt"), dco_post.BAND_COLUMNS, table)

    # Staircase after a long park
    if fine_frequency is None:
        fine_frequency = f_off[BEST] - STEP * np.arange(dco_post.FINES)
    period = 1 / fine_frequency[0]
    hold = 4 * period
    fine_rows = []
    for part in range(dco_post.PARTS):
        park = PARK if part == 0 else 100e-12
        size = dco_post.FINES // dco_post.PARTS
        switch = park + 2 * hold
        stop_part = switch + (size - 1) * hold
        codes_of_part = np.arange(size * part, size * part + size)
        t, out, rings = staircase(fine_frequency[codes_of_part], park + 35e-12, hold, switch, stop_part)
        enable = VDD * np.clip((t - park) / 10e-12, 0, 1)
        write_wave(os.path.join(folder, f"dco_wave{part}.txt"), t, enable, out, np.full_like(t, -0.4e-3), rings)
        for j, code in enumerate(codes_of_part):
            fine_rows.append([code, BEST, fine_frequency[code], switch + (j - 1) * hold + 0.8 * period,
                              switch + j * hold, 20.0, part, stop_part, stop_part])
        if part == 0:
            stop_fine = stop_part
    fine = np.array(fine_rows)
    if fine_edit:
        fine_edit(fine)
    write_table(os.path.join(folder, "dco_fine.txt"), dco_post.FINE_COLUMNS, fine)

    # Duty runs into the cells
    runs = [[0, 0, 0, 100e-12, 0, 1e-9, 1e-9, 6.0e9, 2],
            [1, 127, dco_post.FINES - 1, 100e-12, 0, 3e-9, 3e-9, 2.0e9, 2],
            [2, BEST, 0, PARK, 0, stop_fine, stop_fine, fine_frequency[0], 3]]
    for row, (band, fine_code, frequency, share) in enumerate(
            [(BEST, 30, fine_frequency[30], duty[0]), (LOW, 32, centre[LOW], duty[1])], start=3):
        t = np.arange(0, 4e-9, 0.5e-12)
        enable = VDD * np.clip((t - 100e-12) / 10e-12, 0, 1)
        out = square(t, 1 / frequency, share, delay=140e-12)
        name = "dco_duty18.txt" if row == 3 else "dco_duty12.txt"
        current = np.full_like(t, -0.5e-3 if row == 3 else -0.3e-3)
        write_wave(os.path.join(folder, name), t, enable, out, current)
        runs.append([row, band, fine_code, 100e-12, 1, 4e-9, 4e-9, frequency, 8])
    runs = np.array(runs, dtype=float)
    if runs_edit:
        runs_edit(runs)
    write_table(os.path.join(folder, "dco_runs.txt"), dco_post.RUN_COLUMNS, runs)
    with open(os.path.join(folder, "dco_plan.txt"), "w") as handle:
        handle.write(f"complete {complete} sweep 0\n")
    return f_off, f_on


def test_figures_end_to_end(tmp_path):
    print("bands 9 to 33 walked, fine staircase at band 10")
    make_run(tmp_path)
    values, notes = dco_post.figures(str(tmp_path))
    found = dict(values)
    assert found["fmax_ghz"] == pytest.approx(6.0)
    assert found["fmin_ghz"] == pytest.approx(2.0)
    assert found["overlap_pct"] == pytest.approx(100 * 30 / 70)
    assert found["band_reversals"] == 0
    assert found["kband_mhz"] == pytest.approx(70.0)
    assert found["fine_range_mhz"] == pytest.approx(100.0, abs=0.01)
    assert found["fine_step_mhz"] == pytest.approx(100 / (dco_post.FINES - 1), abs=0.005)
    assert found["fine_reversals"] == 0
    assert found["duty_fcw18_pct"] == pytest.approx(49.0, abs=0.1)
    assert found["duty_fcw12_pct"] == pytest.approx(51.5, abs=0.1)
    assert found["power_mw"] == pytest.approx(0.35)
    assert found["startup_ps"] == pytest.approx(35 - 5 + 0.25e12 / 4.55e9, abs=1)
    assert any("band 10" in note for note in notes)


def test_reversed_fine_unit_is_counted(tmp_path):
    print("unit 40 raises the frequency")
    steps = np.full(dco_post.FINES - 1, STEP)
    steps[40] = -STEP
    make_run(tmp_path, fine_frequency=4.55e9 - np.concatenate([[0.0], np.cumsum(steps)]))
    found = dict(dco_post.figures(str(tmp_path))[0])
    assert found["fine_reversals"] == 1
    assert found["fine_range_mhz"] == pytest.approx((dco_post.FINES - 3) * STEP / 1e6, abs=0.01)


def test_swapped_band_codes_are_counted(tmp_path):
    def swap(table):
        table[[20, 21], 2:4] = table[[21, 20], 2:4]
    make_run(tmp_path, bands_edit=swap)
    found = dict(dco_post.figures(str(tmp_path))[0])
    assert found["band_reversals"] == 1


def test_deck_frequency_must_match_waveform(tmp_path):
    print("the deck's table reads code 17 1 % fast")
    make_run(tmp_path, fine_edit=lambda fine: fine.__setitem__((17, 2), fine[17, 2] * 1.01))
    with pytest.raises(ValueError, match="fine code 17"):
        dco_post.figures(str(tmp_path))


def test_duty_run_frequency_must_match_waveform(tmp_path):
    make_run(tmp_path, runs_edit=lambda runs: runs.__setitem__((3, 7), runs[3, 7] * 2))
    with pytest.raises(ValueError, match="fcw18"):
        dco_post.figures(str(tmp_path))


def test_incomplete_deck_fails(tmp_path, monkeypatch):
    print("the deck stopped before its last run")
    make_run(tmp_path, complete=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        dco_post.main()
    assert stop.value.code not in (0, None)


def test_missing_table_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    os.remove(tmp_path / "dco_fine.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        dco_post.main()
    assert stop.value.code not in (0, None)


def test_short_table_fails(tmp_path):
    make_run(tmp_path)
    lines = open(tmp_path / "dco_bands.txt").read().splitlines()
    open(tmp_path / "dco_bands.txt", "w").write("\n".join(lines[:-3]) + "\n")
    with pytest.raises(ValueError, match="rows"):
        dco_post.figures(str(tmp_path))


def test_garbled_line_fails(tmp_path):
    make_run(tmp_path)
    lines = open(tmp_path / "dco_bands.txt").read().splitlines()
    lines[12] = lines[12].replace("e+09", "e+0x", 1)
    open(tmp_path / "dco_bands.txt", "w").write("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="parse"):
        dco_post.figures(str(tmp_path))


def test_wrong_header_fails(tmp_path):
    make_run(tmp_path)
    text = open(tmp_path / "dco_bands.txt").read().replace("f_off_hz f_on_hz", "f_on_hz f_off_hz", 1)
    open(tmp_path / "dco_bands.txt", "w").write(text)
    with pytest.raises(ValueError, match="header"):
        dco_post.figures(str(tmp_path))


def test_band_run_stopped_early_fails(tmp_path):
    make_run(tmp_path, bands_edit=lambda table: table.__setitem__((15, 5), 1e-9))
    with pytest.raises(ValueError, match="stopped"):
        dco_post.figures(str(tmp_path))


def test_fixed_run_stopped_early_fails(tmp_path):
    make_run(tmp_path, runs_edit=lambda runs: runs.__setitem__((1, 6), 1e-9))
    with pytest.raises(ValueError, match="stopped"):
        dco_post.figures(str(tmp_path))


def test_fine_code_with_few_periods_fails(tmp_path):
    make_run(tmp_path, fine_edit=lambda fine: fine.__setitem__((20, 5), 1))
    with pytest.raises(ValueError, match="fine sweep"):
        dco_post.figures(str(tmp_path))


def test_band_without_frequency_fails(tmp_path):
    make_run(tmp_path, bands_edit=lambda table: table.__setitem__((12, 6), 1))
    with pytest.raises(ValueError, match="periods"):
        dco_post.figures(str(tmp_path))


def test_gap_in_walk_fails(tmp_path):
    make_run(tmp_path, bands_edit=lambda table: table.__setitem__((20, 1), 0))
    with pytest.raises(ValueError, match="neighbouring"):
        dco_post.figures(str(tmp_path))


def test_walk_that_starts_inside_range_fails(tmp_path):
    make_run(tmp_path, bands_edit=lambda table: table.__setitem__((FIRST, 1), 0))
    with pytest.raises(ValueError, match="starts at band"):
        dco_post.figures(str(tmp_path))


def test_walk_that_ends_inside_range_fails(tmp_path):
    make_run(tmp_path, bands_edit=lambda table: table.__setitem__((LAST, 1), 0))
    with pytest.raises(ValueError, match="ends at band"):
        dco_post.figures(str(tmp_path))


def test_short_park_fails(tmp_path):
    make_run(tmp_path, runs_edit=lambda runs: runs.__setitem__((2, 3), 100e-12))
    with pytest.raises(ValueError, match="20 ns"):
        dco_post.figures(str(tmp_path))


def test_duty_run_without_cells_fails(tmp_path):
    make_run(tmp_path, runs_edit=lambda runs: runs.__setitem__((4, 4), 0))
    with pytest.raises(ValueError, match="counter, TDC and retimer"):
        dco_post.figures(str(tmp_path))


# Plot label

def test_run_label_names_the_temperature_it_ran(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 0.7 V, 0 C\n.include models\n")
    assert plot_dco.run_label(str(tmp_path)) == "tt, 0.7 V, 0 C"
    (tmp_path / "run.sp").write_text("* run at ss, 0.665 V, 100 C\n")
    assert plot_dco.run_label(str(tmp_path)) == "ss, 0.665 V, 100 C"
    (tmp_path / "run.sp").write_text("DCO tuning bench\n")
    with pytest.raises(ValueError):
        plot_dco.run_label(str(tmp_path))
    with pytest.raises(ValueError):
        plot_dco.run_label(str(tmp_path / "missing"))


def test_fine_run_stopped_early_fails(tmp_path):
    print("the staircase run ended early")
    make_run(tmp_path, fine_edit=lambda fine: fine.__setitem__((40, 8), 1e-9))
    with pytest.raises(ValueError, match="run 0 stopped"):
        dco_post.figures(str(tmp_path))
