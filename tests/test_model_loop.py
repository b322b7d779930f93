"""Model loop tests: gears, rescale, calibration, rows and the run script"""

import importlib.util
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest

import corner as corner_file
import loop
import params as p
from logic import Controller, LoopFilter
from replay import model_error_pct

# Load the model's runner by path, because the logic bench has a run.py of its own
spec = importlib.util.spec_from_file_location("model_run", Path(__file__).resolve().parents[1] / "model" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = CASES / "model_corner.json"


@pytest.fixture(scope="module")
def corner():
    return corner_file.read(CORNER)


# Gears
@pytest.mark.parametrize("gear, mhz, db", [(p.GEARS[0], 25.7, 1.5), (p.GEARS[1], 20.9, 1.3), (p.GEARS[2], 15.1, 0.9)])
def test_gear_bandwidth_known_gains(gear, mhz, db):
    f3, peak = loop.gear_row(gear)
    print(f"{gear.name}: {f3 / 1e6:.2f} MHz, {peak:.2f} dB")
    assert f3 / 1e6 == pytest.approx(mhz, abs=0.3)
    assert peak == pytest.approx(db, abs=0.2)


def test_gear_values_are_the_plan():
    assert [(g.alpha / 256, g.rho / 4096) for g in p.GEARS] == [(9 / 32, 1 / 64), (1 / 4, 3 / 256), (27 / 128, 3 / 512)]


def test_bandwidth_latency_and_gain():
    """The first plan's tracking gear: 20.3 MHz with no latency, 37.5 MHz with one cycle."""
    assert loop.bandwidth(3 / 8, 1 / 128, 1.0, 250e6, latency=0)[0] / 1e6 == pytest.approx(20.3, abs=0.3)
    assert loop.bandwidth(3 / 8, 1 / 128, 1.0, 250e6, latency=1)[0] / 1e6 == pytest.approx(37.5, abs=0.3)
    doubled, _ = loop.gear_row(p.GEARS[2], gain=2.0)
    assert doubled / 1e6 > 15.1 + 3


def test_unstable_gain_fails_its_rows():
    """The tracking gear loses stability between 4 and 6 times its nominal gain."""
    f3, peak = loop.gear_row(p.GEARS[2], gain=6.0)
    assert peak == loop.FAILED_DB and f3 == 0.0
    f3, peak = loop.gear_row(p.GEARS[2], gain=4.0)
    assert peak < loop.FAILED_DB and f3 > 0


def test_ten_percent_gain_error_range():
    """Tracking moves between about 12.9 and 17.6 MHz for +-10 % of loop gain."""
    low, _ = loop.gear_row(p.GEARS[2], gain=0.9)
    high, _ = loop.gear_row(p.GEARS[2], gain=1.1)
    print(f"{low / 1e6:.2f} to {high / 1e6:.2f} MHz")
    assert 12.0e6 < low < 15.1e6 < high < 18.0e6


# Filter
def filter_step(filter_, phi, regs, g, start):
    out = filter_.evaluate(phi, regs, g, True, start)
    filter_.commit(out, True, out["integral"])
    return out


def test_rescale_leaves_tuning_word_at_gear_shift():
    """With rho 0 and a constant error, only the rescale can hold the word as alpha drops."""
    regs = dict(p.RESET, rho_acq=0, rho_mid=0, rho_trk=0)
    phi = int(0.4 * p.UI)
    g = 100 << p.G_FRAC
    filter_ = LoopFilter(63)
    filter_.integral = 0
    steps = [filter_step(filter_, phi, regs, g, cycle == 0) for cycle in range(40)]
    gears = sorted({out["gear"] for out in steps})
    ys = [out["y"] / (1 << p.Y_FRAC) for out in steps]
    unscaled = (regs["alpha_acq"] - regs["alpha_trk"]) / 256 * 0.4 * 100
    print(f"gears {gears}, control {min(ys):.3f} to {max(ys):.3f} LSB; without rescale it would move {unscaled:.2f}")
    assert gears == [0, 1, 2]
    assert unscaled > 2
    assert max(ys) - min(ys) < 0.01


def test_integral_path_and_rounding():
    regs = dict(p.RESET)
    filter_ = LoopFilter(63)
    filter_.integral = 0
    filter_step(filter_, p.UI, regs, 64, True)
    assert filter_.integral == p.UI * 64 // 4096
    filter_ = LoopFilter(63)
    filter_.integral = 0
    filter_step(filter_, -p.UI, regs, 64, True)
    assert filter_.integral == -p.UI * 64 // 4096
    idle = filter_.evaluate(p.UI, regs, 64, False, False, adjust=100)
    assert idle["integral"] == filter_.integral + 100


# Calibration and lock
@pytest.mark.parametrize("fcw", [12, 18])
def test_cold_lock_reaches_the_word(corner, fcw):
    run_loop = loop.cold_start(corner, fcw, 0)
    logic = run_loop.logic
    frequency = corner.frequency_hz(logic.band, logic.fine)
    true_alpha = corner.tap_mean_s() * fcw * corner.f_ref_hz * (1 << p.ALPHA_N_FRAC)
    print(f"FCW {fcw}: band {logic.band}, fine {logic.fine}, {frequency / 1e9:.4f} GHz, "
          f"alpha_N {logic.alpha_n} against {true_alpha:.0f}, G {logic.g}")
    assert logic.status.locked and not logic.status.cal_fail
    assert frequency == pytest.approx(fcw * 250e6, rel=0.01)
    assert logic.alpha_n == pytest.approx(true_alpha, rel=0.05)
    assert loop.loop_gain(corner, run_loop) == pytest.approx(1.0, abs=0.1)
    assert loop.settle_us(run_loop, 0, corner) < 2.0


def tap_scaled(corner, tap_ps, temp_c):
    """The stand-in with every tap scaled, its SKEW in the new taps and the retimer where SKEW puts it."""
    scale = tap_ps / 8.0
    return replace(corner, tap_s=[t * scale for t in corner.tap_s], skew_taps=corner.skew_taps / scale,
                   retimer_instant_s=0.0, temp_c=temp_c)


@pytest.mark.parametrize("tap_ps, temp_c", [(5.0, 0.0), (14.0, 100.0)])
@pytest.mark.parametrize("fcw", [12, 18])
def test_cold_lock_at_the_tap_extremes(corner, tap_ps, temp_c, fcw):
    slow_or_fast = tap_scaled(corner, tap_ps, temp_c)
    times = [loop.settle_us(loop.cold_start(slow_or_fast, fcw, seed), 0, slow_or_fast) for seed in range(3)]
    print(f"{tap_ps} ps taps, FCW {fcw}: {times}")
    assert max(times) < 2.0


def test_cold_lock_with_14_ps_taps_at_fcw_15(corner):
    """Band search on a stale alpha_N rejected band 62 here (Design failures, Loop model)."""
    slow = tap_scaled(corner, 14.0, 100.0)
    run_loop = loop.cold_start(slow, 15, 6)
    print("state", p.STATE_NAMES[run_loop.logic.state], "band", run_loop.logic.band)
    assert loop.settle_us(run_loop, 0, slow) < 2.0


def test_relock_with_5_ps_taps_at_fcw_13(corner):
    """The band step was read one UI off here (Design failures, Loop model)."""
    fast = tap_scaled(corner, 5.0, 0.0)
    run_loop = loop.cold_start(fast, 13, 0)
    truth = (fast.frequency_hz(run_loop.logic.band + 1, 32) - fast.frequency_hz(run_loop.logic.band, 32)) / 250e6
    print("band step", run_loop.logic.band_step, "against", round(truth * p.UI))
    run_loop.run(loop.PARK_CYCLES, sleep=True)
    run_loop.plant.set_temperature(loop.far_temperature(fast))
    start = run_loop.cycle
    run_loop.run(loop.RELOCK_CYCLES)
    assert loop.settle_us(run_loop, start, fast) < 0.4


def test_swapped_band_bits_break_cold_lock(corner):
    """Band bits 4 and 5 swapped at the DCO mislead band search."""
    bits = list(corner.band_bit_s)
    bits[4], bits[5] = bits[5], bits[4]
    worst, _ = loop.cold_lock_row(replace(corner, band_bit_s=bits), log=print)
    assert worst > 2.0


def test_target_outside_the_range_sets_cal_fail(corner):
    slow = replace(corner, period_top_s=260e-12)
    assert slow.frequency_hz(127, 63) < 4.5e9
    run_loop = loop.cold_start(slow, 18, 0)
    print("state", p.STATE_NAMES[run_loop.logic.state], run_loop.logic.status)
    assert run_loop.logic.state == p.FAIL
    assert run_loop.logic.status.cal_fail and not run_loop.logic.status.locked


def test_target_at_the_top_of_the_range_locks(corner):
    """FCW 18 reachable only in the two fastest bands."""
    top = replace(corner, period_top_s=1 / 4.56e9)
    top_word = top.fine_units
    assert top.frequency_hz(125, top_word) < 4.5e9 < top.frequency_hz(127, top_word)
    run_loop = loop.cold_start(top, 18, 0)
    logic = run_loop.logic
    print("band", logic.band, "fine", logic.fine, logic.status)
    assert logic.status.locked and not logic.status.cal_fail
    assert logic.band >= 126


def test_target_at_the_bottom_of_the_range_locks(corner):
    """FCW 12 reachable only in the two slowest bands."""
    low = replace(corner, band_bit_s=[bit * 0.80002 for bit in corner.band_bit_s])
    assert low.frequency_hz(0, 0) < 3.0e9 < low.frequency_hz(2, 0)
    run_loop = loop.cold_start(low, 12, 0)
    logic = run_loop.logic
    print("band", logic.band, "fine", logic.fine, logic.status)
    assert logic.status.locked and not logic.status.cal_fail
    assert logic.band <= 1


def test_fine_bank_without_gain_sets_cal_fail(corner):
    dead = replace(corner, fine_unit_points=[[200e-12, 1e-17], [370e-12, 1e-17]])
    run_loop = loop.cold_start(dead, 15, 0)
    print("state", p.STATE_NAMES[run_loop.logic.state], "G", run_loop.logic.g)
    assert run_loop.logic.state == p.FAIL and run_loop.logic.status.cal_fail


def test_fcw_outside_range_is_refused(corner):
    run_loop = loop.Loop(corner)
    run_loop.logic.write("FCW", 19)
    run_loop.step()
    assert run_loop.logic.status.fcw_refused and run_loop.logic.fcw == 18
    run_loop.logic.write("FCW", 12)
    run_loop.step()
    assert not run_loop.logic.status.fcw_refused and run_loop.logic.fcw == 12


def test_register_port_names(corner):
    logic = Controller(corner.fine_units)
    logic.preset("I_LO", 0x1234)
    logic.preset("I_HI", 0xFFFF)
    assert logic.filter.integral == -0x10000 + 0x1234
    logic.preset("ALPHA_AM", 0x4048)
    assert (logic.regs["alpha_acq"], logic.regs["alpha_mid"]) == (0x48, 0x40)
    logic.preset("CTRL", 0b0100)
    assert (logic.regs["loop_en"], logic.regs["fine_ovr"], logic.regs["cal_bypass"]) == (0, 0, 1)
    logic.preset("LOCK_WIN", 0x0803)
    assert (logic.regs["lock_win"], logic.regs["loss_win"]) == (3, 8)
    with pytest.raises(ValueError):
        logic.preset("NO_SUCH", 1)
    logic.write("NO_SUCH", 1)
    with pytest.raises(ValueError):
        logic.capture()


def test_lock_needs_32_cycles(corner):
    run_loop = loop.cold_start(corner, 15, 0)
    rows = run_loop.rows
    first_lock = next(row[0] for row in rows if row[13])
    track = next(row[0] for row in rows if row[1] == p.TRACK) - 1
    print("tracking from", track, "locked at", first_lock)
    assert first_lock - track >= p.LOCK_CYCLES
    assert all(abs(row[3]) <= 2 * run_loop.logic.alpha_n * 2 for row in rows[first_lock - p.LOCK_CYCLES:first_lock])


def test_wake_hops_the_drift(corner):
    """A 20 C drift at FCW 18 is about 108 MHz, three band steps of about 36 MHz."""
    run_loop = loop.cold_start(corner, 18, 0)
    before = run_loop.logic.band
    run_loop.run(loop.PARK_CYCLES, sleep=True)
    run_loop.plant.set_temperature(loop.far_temperature(corner))
    start = run_loop.cycle
    run_loop.run(100)
    hops = run_loop.logic.band - before
    drift = corner.frequency_hz(before, 32) * 20 * -corner.temp_coeff_per_c
    step = corner.frequency_hz(before + 1, 32) - corner.frequency_hz(before, 32)
    print(f"hops {hops}, drift {drift / 1e6:.0f} MHz, band step {step / 1e6:.1f} MHz")
    assert hops == round(drift / step)
    assert loop.settle_us(run_loop, start, corner) < 0.4


def test_far_temperature_both_ways(corner):
    assert loop.far_temperature(replace(corner, temp_c=25.0)) == 45.0
    assert loop.far_temperature(replace(corner, temp_c=100.0)) == 80.0
    assert loop.far_temperature(replace(corner, temp_c=0.0)) == 20.0


def test_settle_cycle_needs_hold():
    rows = [[k + 1, p.TRACK, 2, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0] for k in range(100)]
    rows[30][3] = 3 * p.UI
    assert loop.settle_cycle(rows, 0, 0.1) == 31
    assert loop.settle_cycle(rows, 40, 0.1) == 40
    rows[90][3] = -3 * p.UI
    assert loop.settle_cycle(rows, 0, 0.1) is None


# Run script
def test_run_prints_every_row(corner, capsys, monkeypatch):
    monkeypatch.setattr(loop, "DRIFT_C_PER_US", 1.0)
    assert run.main([str(CORNER)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    print(figures)
    assert set(figures) == set(run.ROWS)
    assert 12 <= float(figures["bw_min_mhz"]) <= float(figures["bw_max_mhz"]) <= 18
    assert float(figures["cold_lock_us"]) < 2


def test_run_fails_on_missing_corner(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(tmp_path / "none.json")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bw_min_mhz" not in result.stdout


@pytest.mark.parametrize("text", ["{not json", json.dumps({"name": "x"}), ""])
def test_run_fails_on_garbled_corner(tmp_path, text):
    path = tmp_path / "corner.json"
    path.write_text(text)
    assert run.main([str(path)]) != 0


def test_run_fails_on_bad_taps(tmp_path):
    data = json.loads(CORNER.read_text())
    data["tap_s"] = data["tap_s"][:40]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    assert run.main([str(path)]) != 0


def test_step_response_follows_the_calibrated_linear_loop(corner):
    """A 0.25 UI reference step in tracking against the z-domain loop with the calibrated gain."""
    run_loop = loop.cold_start(corner, 18, 0)
    first = run_loop.cycle
    delay = 0.25 / (18 * corner.f_ref_hz)
    for cycle in range(60):
        run_loop.step(delay_s=delay if cycle >= 4 else 0.0)
    phi = np.array([row[3] for row in run_loop.rows[first:]]) / p.UI
    phi -= phi[:4].mean()

    tracking = p.GEARS[2]
    gain = loop.open_loop(tracking.alpha / 256, tracking.rho / 4096, loop.loop_gain(corner, run_loop),
                          corner.f_ref_hz)
    _, response = control.step_response(control.feedback(1, gain), T=np.arange(56) / corner.f_ref_hz)
    linear = -0.25 * np.concatenate([np.zeros(4), response])
    difference = model_error_pct(phi, linear, 0.25)
    print(f"RMS difference {difference:.1f} % of the step")
    assert difference < 10.0


def test_run_prints_failing_figures_when_nothing_locks(tmp_path, capsys):
    dead = replace(corner_file.read(CORNER), fine_unit_points=[[200e-12, 1e-17], [370e-12, 1e-17]])
    path = tmp_path / "dead.json"
    corner_file.write(dead, path)
    assert run.main([str(path)]) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))}
    print(figures)
    assert figures["bw_min_mhz"] < 12 and figures["peaking_db"] > 2
    assert figures["cold_lock_us"] > 2 and figures["relock_us"] > 0.4 and figures["retune_us"] > 0.4
