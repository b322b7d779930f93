"""Retimer sweep bench tests"""

from pathlib import Path

import numpy as np
import pytest

import retimer_sweep

TAP = 8e-12
PERIOD = 27 * TAP
OFFSET = 21e-12
SKEW = 3.4


def word(rise=None, fall=None, bubbles=()):
    """A TDC word whose last rise and fall sit at the given taps from tap 0 back."""
    edges = sorted(tap for tap in (rise, fall) if tap is not None)
    level = 1 if (rise is not None and (fall is None or rise < fall)) else 0
    bits = np.empty(retimer_sweep.TAPS, dtype=int)
    for tap in range(retimer_sweep.TAPS):
        flips = sum(1 for edge in edges if tap >= edge)
        bits[tap] = level ^ (flips % 2)
    for tap in bubbles:
        bits[tap] ^= 1
    return bits


# Decode

def test_decode_rise_then_fall():
    assert retimer_sweep.decode_word(word(rise=5, fall=18)) == (5, 18)


def test_decode_fall_then_rise_is_not_swapped():
    assert retimer_sweep.decode_word(word(rise=20, fall=7)) == (20, 7)
    assert retimer_sweep.decode_word(1 - word(rise=5, fall=18)) == (18, 5)


def test_decode_suppresses_single_bubbles():
    assert retimer_sweep.decode_word(word(rise=5, fall=18, bubbles=(11, 30))) == (5, 18)


def test_decode_missing_edges():
    assert retimer_sweep.decode_word(word(rise=9)) == (9, None)
    assert retimer_sweep.decode_word(word(fall=9)) == (None, 9)
    assert retimer_sweep.decode_word(np.ones(retimer_sweep.TAPS, dtype=int)) == (None, None)


def test_decode_refuses_a_bad_word():
    with pytest.raises(ValueError):
        retimer_sweep.decode_word(np.ones(47, dtype=int))
    with pytest.raises(ValueError):
        retimer_sweep.decode_word(np.full(retimer_sweep.TAPS, 2))


def test_rise_from_fall_when_missing():
    assert retimer_sweep.rise_taps(None, 4, 27.0) == pytest.approx(17.5)
    assert retimer_sweep.rise_taps(6, 19, 27.0) == 6
    assert retimer_sweep.rise_taps(None, None, 27.0) is None


def test_edge_rule():
    assert retimer_sweep.edges_off(10, 3.4, 27.0) == 1
    assert retimer_sweep.edges_off(10.2, 3.4, 27.0) == 2


# Flip

def sweep(period_taps=27.0, flip_age=7.3, overlap=()):
    """Ages one tap apart over a period, one edge between below the flip and two above."""
    ages = np.arange(-2.6, period_taps - 2.6, 1.0)
    between = np.where(ages < flip_age, 1, 2)
    for age in overlap:
        ages = np.append(ages, age)
        between = np.append(between, 1 if age > flip_age else 2)
    return ages, between


def test_flip_centre_and_width():
    ages, between = sweep()
    centre, width = retimer_sweep.find_flip(ages, between)
    assert centre == pytest.approx(6.9)
    assert width == pytest.approx(1.0)


def test_flip_width_covers_an_overlap():
    ages, between = sweep(overlap=(7.1, 7.9))
    centre, width = retimer_sweep.find_flip(ages, between)
    assert width == pytest.approx(0.8)
    assert centre == pytest.approx(7.5)


def test_flip_needs_both_counts():
    ages, _ = sweep()
    with pytest.raises(ValueError):
        retimer_sweep.find_flip(ages, np.ones(ages.size, dtype=int))
    with pytest.raises(ValueError):
        retimer_sweep.find_flip(ages, np.ones(ages.size - 1, dtype=int))


def test_flip_bracket_in_both_orders():
    assert retimer_sweep.flip_bracket([3.0, 5.0, 4.0, 6.0], [1, 2, 1, 2]) == (4.0, 5.0)
    assert retimer_sweep.flip_bracket([6.0, 4.0, 5.0, 3.0], [2, 1, 2, 1]) == (4.0, 5.0)
    # an overlap gives the oldest one beyond the youngest two
    assert retimer_sweep.flip_bracket([3.0, 4.6, 4.4, 6.0], [1, 1, 2, 2]) == (4.6, 4.4)


def test_reversed_flip_is_wide():
    ages, between = sweep()
    _, width = retimer_sweep.find_flip(ages, 3 - between)
    assert width > 20


def test_skew_known_answer():
    ages = np.arange(-2.6, 24.4, 0.25)
    rises = np.floor(ages + 0.5) + 1.6
    between = np.where(ages < 7.3, 1, 2)
    skew, width, centre = retimer_sweep.skew_at_flip(ages, rises, between, 27.0)
    assert centre == pytest.approx(7.275)
    # dT_R reads 1.6 taps above the age on average, so SKEW = 13.5 - 8.875
    assert skew == pytest.approx(13.5 - 7.275 - 1.6, abs=0.1)
    assert width == pytest.approx(0.25)
    doubled, _, _ = retimer_sweep.skew_at_flip(ages, rises, between, 54.0)
    assert doubled - skew == pytest.approx(13.5)


def test_skew_needs_readings_near_the_flip():
    ages = np.array([0.0, 1.0, 20.0])
    with pytest.raises(ValueError):
        retimer_sweep.skew_at_flip(ages, ages + 1, np.array([1, 1, 2]), 27.0)


# Count errors

def points(skew=SKEW, period_taps=27.0, flip=0.5, wrong_at=()):
    """Rises over a period with the count that a retimer at SKEW would give."""
    rises = np.arange(1, int(period_taps) + 1, dtype=float)
    truths = 100 + np.arange(rises.size)
    between = np.where(rises + skew > period_taps / 2, 2, 1)
    counts = truths + between
    for index in wrong_at:
        counts[index] += 1
    return list(rises), list(counts), list(truths)


def test_no_errors_with_the_right_skew():
    rises, counts, truths = points()
    errors, replaced = retimer_sweep.count_errors(rises, counts, truths, SKEW, 0.5, 27.0)
    assert errors == 0
    # rises 9 to 11 lie within 1.25 taps of 13.5 - 3.4
    assert replaced == 3


def test_errors_with_a_wrong_skew_or_rule():
    rises, counts, truths = points()
    assert retimer_sweep.count_errors(rises, counts, truths, SKEW + 3, 0.5, 27.0)[0] == 2
    assert retimer_sweep.count_errors(rises, counts, truths, -SKEW, 0.5, 27.0)[0] == 5
    assert retimer_sweep.count_errors(rises, counts, truths, SKEW, 0.5, 54.0)[0] == 12


def test_errors_counted_outside_the_window_only():
    rises, counts, truths = points(wrong_at=(2, 9, 20))
    assert retimer_sweep.count_errors(rises, counts, truths, SKEW, 0.5, 27.0)[0] == 2


def test_missing_reading_is_an_error():
    rises, counts, truths = points()
    rises[0] = None
    counts[1] = None
    truths[2] = None
    assert retimer_sweep.count_errors(rises, counts, truths, SKEW, 0.5, 27.0)[0] == 3


# Edge naming and counts

def synthetic_run(ages_taps, offset=OFFSET):
    """DCO_T rises every period and FREF_T edges placed so that the named rise has each age."""
    rises = 1e-10 + PERIOD * np.arange(1200)
    run = {"rises": rises, "falls_r": rises + PERIOD / 2 + 3e-12, "tap": TAP, "period": PERIOD}
    found = []
    for index, age in enumerate(ages_taps):
        named = 5 + 4 * index
        fref = rises[named] + age * TAP
        reading = int(np.floor((fref + offset - rises[named]) / TAP)) + 1
        found.append({"fref_t": fref, "dt_r": reading, "dt_f": None, "named": named})
    return found, run


def test_named_edges_and_offset():
    ages = np.arange(-2.2, 24.0, 0.1)
    found, run = synthetic_run(ages)
    offset, misread = retimer_sweep.name_edges(found, run)
    assert offset == pytest.approx(OFFSET - TAP / 2, abs=0.15 * TAP)
    assert misread <= 0.6
    for point, age in zip(found, ages):
        assert point["truth"] == point["named"] + 1
        assert point["age_taps"] == pytest.approx(age)
        assert point["fall_r"] == pytest.approx(PERIOD / 2 + 3e-12)


def test_count_values_keep_a_slip():
    found = [{"count": (7 + rises) % 32, "counter_rises": rises, "truth": rises - 1}
             for rises in (40, 43, 46, 49, 52)]
    found[3]["count"] = (found[3]["count"] + 1) % 32
    assert retimer_sweep.count_values(found) == 4
    assert [point["between"] for point in found] == [1, 1, 1, 2, 1]
    assert found[3]["absolute"] == 50


def test_retimer_instant():
    found = [{"fall_r": 114e-12}, {"fall_r": 116e-12}]
    assert retimer_sweep.retimer_instant(found, 8.0, TAP) == pytest.approx(115e-12 - 64e-12)


# Simulator output

def write_table(path, names, rows, time_stop=2e-9):
    time = np.linspace(0, time_stop, rows)
    header = "time " + " ".join(f"v({name.lower()})" for name in names)
    data = np.column_stack([time] + [np.zeros(rows) for _ in names])
    np.savetxt(path, data, header=header, comments="")


def test_read_table_known(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["FREF_T", "CKR"], 5)
    data = retimer_sweep.read_table(path, ["FREF_T", "CKR"])
    assert data["time"][-1] == pytest.approx(2e-9)
    assert set(data) == {"time", "fref_t", "ckr"}


def test_read_table_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        retimer_sweep.read_table(tmp_path / "absent.txt", ["FREF_T"])
    path = tmp_path / "run.txt"
    write_table(path, ["FREF_T", "CKR"], 5)
    with pytest.raises(ValueError):
        retimer_sweep.read_table(path, ["CKR", "FREF_T"])
    with pytest.raises(ValueError):
        retimer_sweep.read_table(path, ["FREF_T"])
    path.write_text(path.read_text().replace("0.000000000000000000e+00", "nan", 3))
    with pytest.raises(ValueError):
        retimer_sweep.read_table(path, ["FREF_T", "CKR"])
    path.write_text("time v(fref_t)\n0 0.1\n1e-9 0.2 0.3\n")
    with pytest.raises(ValueError):
        retimer_sweep.read_table(path, ["FREF_T"])


def test_read_table_drops_repeated_times_only(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(fref_t)\n0 0.1\n1e-9 0.2\n1e-9 0.3\n2e-9 0.4\n")
    data = retimer_sweep.read_table(path, ["FREF_T"])
    assert list(data["fref_t"]) == [0.1, 0.3, 0.4]
    path.write_text("time v(fref_t)\n0 0.1\n1e-9 0.2\n0.5e-9 0.3\n")
    with pytest.raises(ValueError, match="backwards"):
        retimer_sweep.read_table(path, ["FREF_T"])


def test_short_sweep_data_fails(tmp_path):
    path = tmp_path / "run.txt"
    names = retimer_sweep.EDGE_NAMES + retimer_sweep.TDC_NAMES + retimer_sweep.COUNT_NAMES
    write_table(path, names, 50, time_stop=1e-9)
    with pytest.raises(ValueError, match="before"):
        retimer_sweep.read_sweep(path, 0.7, 18, [0.5e-9], 2e-9, TAP)


def test_levels_off_rail():
    data = {"time": np.array([0.0, 1e-9]), "a": np.array([0.7, 0.7]), "b": np.array([0.35, 0.35]),
            "c": np.array([0.0, 0.0])}
    assert list(retimer_sweep.levels(data, ["A", "B", "C"], 0.5e-9, 0.7)) == [1, -1, 0]


def test_run_that_stops_early_fails(tmp_path, monkeypatch):
    class Finished:
        returncode = 0

    def fake_run(arguments, cwd, stdout, stderr):
        stdout.write("# stop_time 1.2E-09\n")
        return Finished()

    monkeypatch.setattr(retimer_sweep.subprocess, "run", fake_run)
    monkeypatch.setattr(retimer_sweep, "SOLVER_SETTING", [retimer_sweep.SOLVER_SETTINGS[0]])
    deck = tmp_path / "deck.sp"
    with pytest.raises(RuntimeError, match="stopped"):
        retimer_sweep.simulate(deck, tmp_path, 2e-9, lambda step, charge: f"* step {step} {charge}\n")
    assert deck.read_text() == f"* step {retimer_sweep.MAX_STEP_S / 2} 1e-16\n"
    assert (tmp_path / "deck_failed1.log").exists()
    assert (tmp_path / "deck_failed3.log").exists()
    assert retimer_sweep.ngspice(deck, tmp_path, 1.2e-9) == 0


def test_run_recovers_at_a_smaller_step(tmp_path, monkeypatch):
    class Finished:
        returncode = 0

    def fake_run(arguments, cwd, stdout, stderr):
        charge = (tmp_path / "deck.sp").read_text().split()[-1]
        stdout.write("# stop_time 2E-09\n" if charge != "None" else "# stop_time 4.5E-11\n")
        stdout.write("No. of Data Rows : 700\n")
        return Finished()

    monkeypatch.setattr(retimer_sweep.subprocess, "run", fake_run)
    monkeypatch.setattr(retimer_sweep, "SOLVER_SETTING", [retimer_sweep.SOLVER_SETTINGS[0]])
    deck = tmp_path / "deck.sp"
    assert retimer_sweep.simulate(deck, tmp_path, 2e-9, lambda step, charge: f"* step {step} {charge}\n") == 700
    assert retimer_sweep.SOLVER_SETTING == [(1.0, 1e-16)]
    assert deck.read_text() == f"* step {retimer_sweep.MAX_STEP_S} 1e-16\n"
    assert (tmp_path / "deck_failed1.log").exists()
    assert not (tmp_path / "deck_failed2.log").exists()


def test_run_without_stop_line_fails(tmp_path, monkeypatch):
    class Finished:
        returncode = 0

    monkeypatch.setattr(retimer_sweep.subprocess, "run", lambda arguments, cwd, stdout, stderr: Finished())
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    with pytest.raises(RuntimeError):
        retimer_sweep.ngspice(deck, tmp_path, 1e-9)


def test_netlist_must_be_transistors():
    cell = ".subckt {name} A B\nN1 A B B B nmos_lvt l=20n nfin=1\nC1 A B 1f\n.ends {name}\n"
    text = "".join(cell.format(name=name) for name in retimer_sweep.BLOCKS)
    assert ".subckt tdc" in retimer_sweep.transistor_cells(text)
    with pytest.raises(RuntimeError):
        retimer_sweep.transistor_cells(text.replace(".subckt tdc", ".subckt nokit"))
    digital = text.replace("C1 A B 1f\n.ends counter", "Aone [A] [B] gate\n.ends counter")
    with pytest.raises(RuntimeError):
        retimer_sweep.transistor_cells(digital)
    behavioural = text.replace("C1 A B 1f\n.ends retimer", "Bdelay A B v=v(B)\n.ends retimer")
    with pytest.raises(RuntimeError):
        retimer_sweep.transistor_cells(behavioural)


# Sweep plan

def test_plan_spaces_edges_and_keeps_phases():
    period = 1 / (18 * retimer_sweep.F_REF)
    wanted = [150e-12, 10e-12, 300e-12, 12e-12, 14e-12]
    edges, phases, stop = retimer_sweep.sweep_plan(18, wanted)
    assert sorted(phases) == pytest.approx(sorted(np.mod(wanted, period)), abs=1e-15)
    gaps = np.diff(edges)
    least = (retimer_sweep.HIGH_PERIODS + retimer_sweep.LOW_PERIODS) * period
    assert np.all(gaps >= least - 1e-15)
    # no edge waits a whole period for its phase
    assert np.all(gaps < least + period)
    # each measured edge sits at its phase from the DCO source's rises
    starts = edges[1:] - retimer_sweep.DCO_START_S
    assert np.mod(starts, period) == pytest.approx(phases, abs=1e-15)
    assert stop == pytest.approx(edges[-1] + retimer_sweep.TAIL_PERIODS * period + retimer_sweep.TAIL_S)


def test_plan_saves_time_over_three_periods():
    period = 1 / (18 * retimer_sweep.F_REF)
    edges, _, _ = retimer_sweep.sweep_plan(18, np.arange(12) * period / 12)
    assert np.mean(np.diff(edges)) < 2.7 * period
    assert np.mean(np.diff(edges)) > 2.5 * period


def ring_source_wave(deck, vdd, times):
    """The deck's ring source, evaluated in Python from its B source expression."""
    line = next(line for line in deck.splitlines() if line.startswith("Bring ring_source 0 V="))
    text = line.split("V=", 1)[1].replace("{vdd}", repr(vdd))
    head, rest = text.split("*(time < ", 1)
    start, body = rest.split(" ? 0 : ", 1)
    expression = f"{head}*(0 if time < {start} else {body[:-1]})"
    return np.array([eval(expression, {"floor": np.floor, "min": min, "max": max, "time": t}) for t in times])


def test_deck_sources_keep_their_waveforms():
    fcw, vdd = 12, 0.7
    period = 1 / (fcw * retimer_sweep.F_REF)
    edge = retimer_sweep.RING_EDGE_S
    start = retimer_sweep.DCO_START_S
    edges, _, stop = retimer_sweep.sweep_plan(fcw, [0.0, 40e-12])
    deck = retimer_sweep.sweep_deck("h.sp", "c.sp", vdd, fcw, edges, stop, 4e-12, "x.txt")

    # ring source: low before the start, then a trapezoid of period and edge as set
    later = start + 5 * period
    times = [start - 1e-12, later + edge / 2, later + period / 4, later + period / 2 + edge / 4,
             later + 3 * period / 4, later + period - 1e-13]
    expected = [0.0, vdd / 2, vdd, 0.75 * vdd, 0.0, 0.0]
    assert ring_source_wave(deck, vdd, times) == pytest.approx(expected, abs=1e-4)

    # reference: the same corners as reference_points, in the B source's pwl form
    line = next(line for line in deck.splitlines() if line.startswith("Bfref fref_source 0 V=pwl(time, "))
    values = np.array(line.split("pwl(time, ", 1)[1].rstrip(")").split(", "), dtype=float)
    high = retimer_sweep.HIGH_PERIODS * period
    assert values == pytest.approx(np.array(retimer_sweep.reference_points(edges, high, vdd).split(), dtype=float))
    assert "Rfref fref_source FREF_IN 50" in deck

    # charge tolerance only where one is given
    assert ".options method=trap rshunt=1e9\n" in deck
    tight = retimer_sweep.sweep_deck("h.sp", "c.sp", vdd, fcw, edges, stop, 4e-12, "x.txt", 1e-16)
    assert ".options method=trap rshunt=1e9 chgtol=1e-16\n" in tight


def test_reference_fall_clear_of_the_rise_instant():
    period = 1 / (12 * retimer_sweep.F_REF)
    edges, _, _ = retimer_sweep.sweep_plan(12, [0.0, 40e-12, 90e-12])
    values = np.array(retimer_sweep.reference_points(edges, retimer_sweep.HIGH_PERIODS * period, 0.7).split(),
                      dtype=float).reshape(-1, 2)
    rises = values[2::4, 0]
    falls = values[4::4, 0]
    assert rises.size == falls.size == 4
    high = falls - rises
    low = rises[1:] - falls[:-1]
    assert high == pytest.approx(retimer_sweep.HIGH_PERIODS * period)
    assert np.all(low >= retimer_sweep.LOW_PERIODS * period - 1e-15)
    # the fall lands a quarter period or more away from the instant a rise meets
    lag = np.mod(high / period, 1.0)
    assert np.all((lag >= 0.25) & (lag <= 0.75))


def test_phase_shift_unwrapped_across_words():
    shift = 300e-12
    run = {"ref_delay": 440e-12, "dco_delay": 150e-12, "tap": TAP}
    for period in (PERIOD, 1.5 * PERIOD):
        # DCO_T rises 150 ps after the ring source falls, half a period after each phase origin
        rises = period / 2 + 150e-12 + period * np.arange(-3, 40)
        phases = np.arange(0, period, TAP)
        frefs = phases + run["ref_delay"] + 10 * period
        found = [{"phase": phase, "age_taps": (fref - rises[rises < fref][-1]) / TAP}
                 for phase, fref in zip(phases, frefs)]
        got = retimer_sweep.phase_shift(found, dict(run, period=period))
        assert got == pytest.approx(290e-12)
        wanted = [3.0, 7.25, 20.0]
        placed = retimer_sweep.phase_for_age(wanted, TAP, period, got) + run["ref_delay"] + 10 * period
        assert [(fref - rises[rises < fref][-1]) / TAP for fref in placed] == pytest.approx(wanted)
    with pytest.raises(ValueError):
        retimer_sweep.phase_shift([{"phase": 0.0, "age_taps": None}], run)


def test_fine_ages_inside_the_bracket():
    ages = retimer_sweep.fine_ages(6.0, 8.0, 8e-12)
    assert np.diff(ages) == pytest.approx(0.25)
    assert ages[0] == pytest.approx(6.25)
    assert ages[-1] == pytest.approx(7.75)
    assert retimer_sweep.fine_ages(8.0, 6.0, 8e-12) == pytest.approx(ages)
    assert retimer_sweep.fine_ages(6.0, 6.2, 8e-12).size == 0


def test_resolved_flip():
    assert retimer_sweep.resolved(6.0, 6.25, 8e-12)
    assert retimer_sweep.resolved(6.4, 6.2, 8e-12)
    assert not retimer_sweep.resolved(6.0, 8.0, 8e-12)


# Full sweep plan

def placed_ages(phases, period, shift):
    """Ages in taps that phase_for_age gave the phases, sorted."""
    return np.sort(np.mod(np.asarray(phases) + shift - period / 2, period) / TAP)


def circular_gaps(ages, period_taps):
    ages = np.sort(ages)
    return np.diff(np.append(ages, ages[0] + period_taps))


def test_tap_ages_cover_the_period_a_tap_apart():
    ages = retimer_sweep.tap_ages(27.0)
    assert ages == pytest.approx(np.arange(27.0))
    ages = retimer_sweep.tap_ages(27.78)
    assert ages.size == 28
    assert circular_gaps(ages, 27.78) == pytest.approx(np.full(28, 27.78 / 28))
    for bad in (0.0, -27.0, 1.5, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            retimer_sweep.tap_ages(bad)


def test_full_phases_at_fcw_18():
    period = 1 / (18 * retimer_sweep.F_REF)
    high = {"tap_s": TAP, "shift_s": 290e-12}
    phases = retimer_sweep.high_phases(high)
    # 222.2 ps over 8 ps taps is 27.78 taps, so 28 phases 0.99 taps apart
    assert phases.size == 28
    assert np.all((phases >= 0) & (phases < period))
    ages = placed_ages(phases, period, 290e-12)
    assert ages == pytest.approx(retimer_sweep.tap_ages(period / TAP))
    gaps = circular_gaps(ages, period / TAP)
    assert np.all(gaps <= 1.0) and np.all(gaps > 0.95)
    for tap in (0.0, -TAP, float("nan")):
        with pytest.raises(ValueError):
            retimer_sweep.high_phases({"tap_s": tap, "shift_s": 290e-12})


def test_full_phases_at_fcw_12_keep_the_fine_steps():
    period = 1 / (12 * retimer_sweep.F_REF)
    high = {"tap_s": TAP, "shift_s": 290e-12, "period_s": 1 / (18 * retimer_sweep.F_REF), "centre_taps": 7.0}
    phases, centre = retimer_sweep.low_phases(high, full=True)
    # the flip moves by half the 111.1 ps difference of the periods, 6.94 taps
    assert centre == pytest.approx(7.0 + 111.111e-12 / (2 * TAP), abs=1e-3)
    # 333.3 ps is 41.67 taps, so 42 phases a tap apart, then 2 ps steps within 6 ps of the flip
    spread, fine = phases[:42], phases[42:]
    gaps = circular_gaps(placed_ages(spread, period, 290e-12), period / TAP)
    assert np.all(gaps <= 1.0) and np.all(gaps > 0.95)
    fine_ages = placed_ages(fine, period, 290e-12)
    assert fine_ages.size == 5
    assert np.diff(fine_ages) == pytest.approx(np.full(4, 0.25))
    assert fine_ages[2] == pytest.approx(centre, abs=0.13)
    with pytest.raises(ValueError):
        retimer_sweep.low_phases(dict(high, tap_s=0.0), full=True)


def test_short_phases_unchanged():
    period = 1 / (12 * retimer_sweep.F_REF)
    high = {"tap_s": TAP, "shift_s": 290e-12, "period_s": 1 / (18 * retimer_sweep.F_REF), "centre_taps": 7.0}
    phases, centre = retimer_sweep.low_phases(high)
    assert phases.size == retimer_sweep.LOW_POINTS + 5
    assert phases[:retimer_sweep.LOW_POINTS] == pytest.approx(np.arange(8) * period / 8)
    full, _ = retimer_sweep.low_phases(high, full=True)
    assert phases[retimer_sweep.LOW_POINTS:] == pytest.approx(full[42:])
