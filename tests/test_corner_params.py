"""Corner parameter and model bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import corner_params  # noqa: E402
import corner_runs  # noqa: E402
import model_bench  # noqa: E402
from model import corner as model_corner  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = 144e-12
UNIT = 3.6e-12
WEIGHTS = [UNIT * 2 ** k for k in range(7)]
FINE = 0.1e-12


def synthetic_corner(weights=WEIGHTS, checks=()):
    return model_corner.Corner(
        name="tt", process="tt", vdd=0.7, temp_c=25.0, run="test", kind="schematic",
        period_top_s=TOP, band_bit_s=list(weights), fine_units=63,
        fine_unit_points=[[220e-12, FINE], [330e-12, 1.5 * FINE]], temp_coeff_per_c=-1.2e-3,
        checks=[list(point) for point in checks], tap_s=[8e-12 * k for k in range(48)])


def ring_wave(period, cycles, start=1e-9, step=1e-12, vdd=0.7):
    t = np.arange(0.0, start + cycles * period, step)
    phase = ((t - start) / period) % 1.0
    v = np.where(t < start, 0.0, vdd / 2 * (1 - np.cos(2 * np.pi * phase)))
    return t, v


# Periods

def test_period_of_known_answer():
    edges = 1e-9 + 222.2e-12 * np.arange(6)
    assert corner_params.period_of(edges) == pytest.approx(222.2e-12, rel=1e-9)


def test_period_of_refuses_short_uneven_or_reversed():
    with pytest.raises(ValueError):
        corner_params.period_of([1e-9, 1.2e-9])
    with pytest.raises(ValueError):
        corner_params.period_of([0.0, 100e-12, 250e-12, 350e-12])
    with pytest.raises(ValueError):
        corner_params.period_of([3e-10, 2e-10, 1e-10])


def test_ring_period_skips_start_up_and_counts_edges():
    t, v = ring_wave(150e-12, 8)
    period = corner_params.ring_period(t, v, 0.35, 1e-9, skip=1, least=3)
    assert period == pytest.approx(150e-12, rel=1e-4)
    with pytest.raises(ValueError):
        corner_params.ring_period(t, v, 0.35, 1e-9, skip=1, least=10)


def test_dco_window_holds_the_timed_edges():
    estimate = 220e-12
    _, stop, t_on = corner_params.dco_deck("header.spice", "cells.sp", 7, 63, 106, 63, estimate, "ring.txt")
    for scale, fits in ((1.0, True), (1.05, True), (1.1, False)):
        period = scale * estimate
        # Latest first edge seen at any corner, 0.96 periods after the enable edge
        t, v = ring_wave(period, 8, start=t_on + (0.96 - 0.25) * period)
        kept = t <= stop
        if fits:
            found = corner_params.ring_period(t[kept], v[kept], 0.35, t_on)
            assert found == pytest.approx(period, rel=1e-4)
        else:
            with pytest.raises(ValueError):
                corner_params.ring_period(t[kept], v[kept], 0.35, t_on)


def test_ring_period_file_missing_garbled_or_short(tmp_path):
    t, v = ring_wave(150e-12, 8)
    good = tmp_path / "ring.txt"
    np.savetxt(good, np.column_stack([t, v]))
    assert corner_params.ring_period_file(good, 0.35, 1e-9, t[-1]) == pytest.approx(150e-12, rel=1e-4)

    with pytest.raises(ValueError):
        corner_params.ring_period_file(tmp_path / "none.txt", 0.35, 1e-9, t[-1])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 abc\n")
    with pytest.raises(ValueError):
        corner_params.ring_period_file(garbled, 0.35, 1e-9, t[-1])
    with pytest.raises(ValueError):
        corner_params.ring_period_file(good, 0.35, 1e-9, t[-1] + 1e-9)


# Band bits and fine units

def test_bit_weights_known_answer():
    alone = [TOP + weight for weight in WEIGHTS]
    weights = corner_params.bit_weights(TOP, alone)
    assert weights == pytest.approx(WEIGHTS, rel=1e-9)
    assert corner_params.binary_errors(weights) == []


def test_bit_weights_reproduce_frequencies_at_any_code():
    corner = synthetic_corner(corner_params.bit_weights(TOP, [TOP + weight for weight in WEIGHTS]))
    for band in (0, 37, 93, 127):
        capacitors_in = 127 - band
        period = TOP + UNIT * capacitors_in
        assert corner.frequency_hz(band, 63) == pytest.approx(1 / period, rel=1e-9)


def test_swapped_bits_show_in_order():
    swapped = list(WEIGHTS)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    weights = corner_params.bit_weights(TOP, [TOP + weight for weight in swapped])
    assert weights[4] == pytest.approx(2 * weights[5])
    errors = dict(corner_params.binary_errors(weights))
    assert sorted(errors) == [4, 5, 6]
    assert errors[5] == pytest.approx(0.5)
    assert errors[4] == pytest.approx(4.0)


def test_bit_weight_off_by_two_shows():
    doubled = list(WEIGHTS)
    doubled[2] *= 2
    errors = dict(corner_params.binary_errors(doubled))
    assert errors == {2: pytest.approx(4.0), 3: pytest.approx(1.0)}


def test_bit_that_speeds_the_ring_fails():
    alone = [TOP + weight for weight in WEIGHTS]
    alone[3] = TOP - 1e-12
    with pytest.raises(ValueError):
        corner_params.bit_weights(TOP, alone)
    with pytest.raises(ValueError):
        corner_params.bit_weights(TOP, alone[:6])


def test_fine_unit_known_and_reversed():
    assert corner_params.fine_unit(220e-12, 220e-12 + 63 * FINE, 63) == pytest.approx(FINE, rel=1e-9)
    with pytest.raises(ValueError):
        corner_params.fine_unit(220e-12 + 63 * FINE, 220e-12, 63)


def test_band_for_picks_slowest_band_reaching_target():
    corner = synthetic_corner()
    corner.fine_unit_points = []
    band = corner_params.band_for(corner, 4.5e9)
    assert band == 127 - int((1 / 4.5e9 - TOP) // UNIT)
    assert 1 / corner.band_period_s(band) >= 4.5e9 > 1 / corner.band_period_s(band - 1)

    # With bits 4 and 5 swapped the search still goes by frequency
    swapped = list(WEIGHTS)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    corner = synthetic_corner(swapped)
    band = corner_params.band_for(corner, 4.5e9)
    faster = [word for word in range(128) if 1 / corner.band_period_s(word) >= 4.5e9]
    assert corner.band_period_s(band) == max(corner.band_period_s(word) for word in faster)
    assert band != 127 - int((1 / 4.5e9 - TOP) // UNIT)
    with pytest.raises(ValueError):
        corner_params.band_for(corner, 20e9)


# Temperature

def test_temperature_coefficient_sign_and_order():
    coefficient = corner_params.temperature_coefficient(4.5e9, 25, 4.39e9, 45)
    assert coefficient == pytest.approx(-0.11 / 4.5 / 20, rel=1e-9)
    assert coefficient < 0
    assert corner_params.temperature_coefficient(4.39e9, 45, 4.5e9, 25) == pytest.approx(-0.11 / 4.39 / 20, rel=1e-9)
    assert corner_params.temperature_coefficient(4.5e9, 100, 4.6e9, 80) < 0
    with pytest.raises(ValueError):
        corner_params.temperature_coefficient(4.5e9, 25, 4.4e9, 25)


def test_other_temperature_stays_inside():
    assert corner_params.other_temperature(25) == 45
    assert corner_params.other_temperature(0) == 20
    assert corner_params.other_temperature(100) == 80


def test_header_at_sets_one_temperature():
    text = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
    assert ".temp 45\n" in corner_params.header_at(text, 45)
    assert ".temp 25" not in corner_params.header_at(text, 45)
    with pytest.raises(ValueError):
        corner_params.header_at("* tt\n.param vdd=0.7\n", 45)
    with pytest.raises(ValueError):
        corner_params.header_at(text + ".temp 30\n", 45)


# Check points

def test_check_points_error_and_sign():
    corner = synthetic_corner()
    exact = corner.frequency_hz(93, 32)
    corner.checks = [[93, 32, exact / 1.01], [20, 63, corner.frequency_hz(20, 63) * 1.005]]
    errors = corner_params.check_points(corner)
    assert errors[0][3] == pytest.approx(1.0, rel=1e-6)
    assert errors[1][3] == pytest.approx(100 * (1 / 1.005 - 1), rel=1e-6)


def test_check_points_fail_beyond_two_percent_either_way():
    corner = synthetic_corner()
    for factor in (1.03, 1 / 1.03):
        corner.checks = [[93, 32, corner.frequency_hz(93, 32)], [50, 10, corner.frequency_hz(50, 10) * factor]]
        with pytest.raises(ValueError):
            corner_params.check_points(corner)
    corner.checks = []
    with pytest.raises(ValueError):
        corner_params.check_points(corner)


# TDC taps

def test_cumulative_taps_known_answer():
    steps = np.full(47, 8e-12)
    steps[20] = 14e-12
    delays = np.concatenate([[0.0], np.cumsum(steps)])
    times = np.vstack([1e-9 + delays, 2e-9 + 6e-12 + delays * 1.02])
    taps = corner_runs.cumulative_taps(times)
    assert taps[0] == 0.0
    assert taps[-1] == pytest.approx(delays[-1] * 1.01, rel=1e-9)
    assert taps[21] - taps[20] == pytest.approx(14e-12 * 1.01, rel=1e-9)


def test_cumulative_taps_refuse_bad_shapes():
    with pytest.raises(ValueError):
        corner_runs.cumulative_taps(np.zeros((3, 47)))
    times = np.tile(np.arange(48) * 8e-12, (2, 1))
    times[:, 30] = times[:, 29]
    with pytest.raises(ValueError):
        corner_runs.cumulative_taps(times)


# Netlist

def test_dco_ports_of_the_netlist():
    assert corner_runs.dco_ports((ROOT / "analog" / "dco.sp").read_text()) == (7, 127)


def test_dco_ports_accepts_swapped_band_pins_refuses_garbled():
    text = (ROOT / "analog" / "dco.sp").read_text()
    assert corner_runs.dco_ports(text.replace("BAND4 BAND5", "BAND5 BAND4", 1)) == (7, 127)
    with pytest.raises(ValueError):
        corner_runs.dco_ports(text.replace("BAND6\n", "\n", 1))
    with pytest.raises(ValueError):
        corner_runs.dco_ports(text.replace("DCO_O DCO_C", "DCO_C DCO_O", 1))
    with pytest.raises(ValueError):
        corner_runs.dco_ports(text.replace(".subckt dco", ".subckt ring", 1))


def test_dco_ports_counts_the_pins_listed():
    print("a 63-pin port list reads 63, and a gap in the fine pins is refused")
    ports = " ".join([f"FINE{k}" for k in range(63)])
    text = f".subckt dco VDD VSS DCO_EN\n+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6\n+ {ports}\n" \
           "+ DCO_O DCO_C DCO_T DCO_R params: cwire=0.15f\nNm1 a b c d nmos_lvt\n.ends dco\n"
    assert corner_runs.dco_ports(text) == (7, 63)
    with pytest.raises(ValueError):
        corner_runs.dco_ports(text.replace("FINE62", "FINE63", 1))


def test_whole_ps_rounds_up():
    assert corner_params.whole_ps(2.1209004e-8) == pytest.approx(2.121e-8, abs=1e-18)
    assert corner_params.whole_ps(6.62e-9) == pytest.approx(6.62e-9, abs=1e-18)


# Model output

MODEL_TEXT = """# model at tt
bw_min_mhz = 14.2
bw_max_mhz = 15.9
peaking_db = 0.95
cold_lock_us = 1.03
relock_us = 0.21
retune_us = 0.18
drift_bw_min_mhz = 13.6
drift_bw_max_mhz = 17.1
drift_peaking_db = 0.96
drift_lock_error_steps = 1.4
drift_unlocked_cycles = 0
jitter_ps = 2.4
"""


def test_read_figures_known():
    figures = model_bench.read_figures(MODEL_TEXT)
    assert figures == {"bw_min_mhz": 14.2, "bw_max_mhz": 15.9, "peaking_db": 0.95,
                       "cold_lock_us": 1.03, "relock_us": 0.21, "retune_us": 0.18,
                       "drift_bw_min_mhz": 13.6, "drift_bw_max_mhz": 17.1, "drift_peaking_db": 0.96,
                       "drift_lock_error_steps": 1.4, "drift_unlocked_cycles": 0}


def test_read_figures_missing_garbled_or_twice():
    with pytest.raises(ValueError):
        model_bench.read_figures(MODEL_TEXT.replace("relock_us = 0.21\n", ""))
    with pytest.raises(ValueError):
        model_bench.read_figures(MODEL_TEXT.replace("drift_unlocked_cycles = 0\n", ""))
    with pytest.raises(ValueError):
        model_bench.read_figures(MODEL_TEXT.replace("drift_bw_min_mhz = 13.6", "drift_bw_min_mhz = nan"))
    with pytest.raises(ValueError):
        model_bench.read_figures(MODEL_TEXT.replace("peaking_db = 0.95", "peaking_db = 0.9x5"))
    with pytest.raises(ValueError):
        model_bench.read_figures(MODEL_TEXT.replace("peaking_db = 0.95", "peaking_db = nan"))
    with pytest.raises(ValueError):
        model_bench.read_figures(MODEL_TEXT + "cold_lock_us = 1.5\n")
    with pytest.raises(ValueError):
        model_bench.read_figures("")


def test_run_model_missing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model_bench.run_model(tmp_path / "corner.json", model=ROOT / "model" / "absent.py")


def test_run_model_failing_or_silent(tmp_path):
    failing = tmp_path / "failing.py"
    failing.write_text("import sys\nprint('bw_min_mhz = 14')\nsys.exit(3)\n")
    silent = tmp_path / "silent.py"
    silent.write_text("print('# nothing')\n")
    with pytest.raises(RuntimeError):
        model_bench.run_model(tmp_path / "corner.json", model=failing)
    with pytest.raises(ValueError):
        model_bench.run_model(tmp_path / "corner.json", model=silent)


def test_run_model_passes_figures_but_no_jitter(tmp_path, capsys):
    model = tmp_path / "model.py"
    model.write_text(f"print('''{MODEL_TEXT}''')\n")
    figures = model_bench.run_model(tmp_path / "corner.json", model=model)
    assert figures["cold_lock_us"] == 1.03
    assert "jitter_ps" not in capsys.readouterr().out


def test_skew_figures_need_every_number():
    found = {"skew_taps": 3.4, "flip_taps": 0.6, "tap_s": 8.3e-12, "retimer_instant_s": 28e-12,
             "tdc_offset_s": 19.5e-12, "cpu_s": 80.0}
    values = corner_params.skew_figures(found)
    assert values == {"skew_taps": 3.4, "flip_taps": 0.6, "retimer_instant_s": 28e-12, "tdc_offset_s": 19.5e-12}
    for broken in ({**found, "flip_taps": None}, {**found, "skew_taps": float("nan")}, (3.4, 0.6)):
        with pytest.raises(ValueError):
            corner_params.skew_figures(broken)
    missing = dict(found)
    del missing["retimer_instant_s"]
    with pytest.raises(ValueError):
        corner_params.skew_figures(missing)


def test_wake_change_sign_and_limit():
    assert corner_params.wake_change_pct(4.5e9, 4.5e9 * 1.0005) == pytest.approx(0.05, rel=1e-6)
    assert corner_params.wake_change_pct(4.5e9, 4.5e9 / 1.0005) == pytest.approx(-0.05 / 1.0005, rel=1e-6)
    for factor in (1.002, 1 / 1.002):
        with pytest.raises(ValueError):
            corner_params.wake_change_pct(4.5e9, 4.5e9 * factor)


class SyntheticBench(corner_params.Bench):
    """Bench whose DCO runs return periods of a known linear ring."""

    def __init__(self, weights=WEIGHTS, coefficient=-1.2e-3, wake=0.0):
        self.temp_c = 25.0
        self.process = "tt"
        self.fines = 63
        self.corner = type("Corner", (), {"name": "tt", "vdd": 0.7})()
        self.weights = weights
        self.coefficient = coefficient
        self.wake = wake
        self.runs = 0

    def dco_period(self, band_word, fine_word, period_estimate, temp_c=None, park=corner_params.SETTLE_S):
        self.runs += 1
        band_in = 127 - band_word
        period = TOP + sum(self.weights[k] for k in range(7) if band_in >> k & 1) + (63 - fine_word) * FINE
        if temp_c is not None:
            period /= 1 + self.coefficient * (temp_c - self.temp_c)
        if park != corner_params.SETTLE_S:
            period /= 1 + self.wake
        return period


def test_dco_fit_of_a_known_ring():
    bench = SyntheticBench()
    corner = bench.dco()
    assert corner.period_top_s == pytest.approx(TOP, rel=1e-12)
    assert corner.band_bit_s == pytest.approx(WEIGHTS, rel=1e-9)
    assert [unit for _, unit in corner.fine_unit_points] == pytest.approx([FINE, FINE], rel=1e-9)
    assert corner.temp_coeff_per_c == pytest.approx(-1.2e-3, rel=1e-9)
    assert len(corner.checks) == 5
    assert max(abs(error) for *_, error in corner_params.check_points(corner)) < 1e-6
    assert bench.runs == 15
    band = corner.checks[0][0]
    assert 1 / corner.band_period_s(band) >= 4.5e9 > 1 / corner.band_period_s(band - 1)


def test_dco_fit_shows_swapped_bits(capsys):
    swapped = list(WEIGHTS)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    corner = SyntheticBench(weights=swapped).dco()
    assert corner.band_bit_s[4] == pytest.approx(2 * corner.band_bit_s[5])
    assert "band bit 5 weighs 0.50 times bit 4" in capsys.readouterr().out


def test_dco_fit_fails_when_the_park_moves_the_ring():
    with pytest.raises(ValueError):
        SyntheticBench(wake=0.005).dco()
    assert SyntheticBench(wake=0.0005).dco().period_top_s == pytest.approx(TOP)


def line_waves(delays, fall_scale=1.0, stop=1.3e-9):
    t = np.arange(0.0, stop + 0.5e-12, 0.5e-12)
    waves = {"time": t}
    for k, delay in enumerate(delays):
        rise = 100e-12 + delay
        fall = 700e-12 + delay * fall_scale
        waves[f"line{k}"] = np.clip((t - rise) / 4e-12, -0.35, 0.35) - np.clip((t - fall) / 4e-12 + 0.35, 0, 0.7)
    return waves


def test_line_times_rise_and_fall():
    delays = 6e-12 + 8e-12 * np.arange(48)
    times = corner_runs.line_times(line_waves(delays, fall_scale=1.1), (100e-12, 700e-12), 1.3e-9)
    assert times[0] - 100e-12 == pytest.approx(delays, abs=0.1e-12)
    assert times[1] - 700e-12 == pytest.approx(delays * 1.1, abs=0.1e-12)
    taps = corner_runs.cumulative_taps(times)
    assert taps[-1] == pytest.approx(47 * 8e-12 * 1.05, rel=1e-3)


def test_line_times_short_or_missing_edge():
    delays = 6e-12 + 8e-12 * np.arange(48)
    with pytest.raises(ValueError):
        corner_runs.line_times(line_waves(delays, stop=1.0e-9), (100e-12, 700e-12), 1.3e-9)
    waves = line_waves(delays)
    waves["line30"] = np.full(waves["time"].shape, -0.35)
    with pytest.raises(ValueError):
        corner_runs.line_times(waves, (100e-12, 700e-12), 1.3e-9)
