"""Temperature drift tests: tap coefficient, corner field, plant and the drift figures"""

import json
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import corner as corner_file
import corner_params
import loop
import params as p
from plant import Sample, Tdc

CORNER = Path(__file__).resolve().parent / "cases" / "model_corner.json"
TAPS = [8e-12 * k + (0.5e-12 if k % 4 == 3 else 0.0) for k in range(48)]


@pytest.fixture(scope="module")
def corner():
    return corner_file.read(CORNER)


# Tap coefficient
def test_tap_coefficient_of_known_tables():
    print("a line 8.7 % slower at 100 C than at 0 C, read from either end")
    hot = [1.087 * delay for delay in TAPS]
    assert corner_params.tap_coefficient(TAPS, 0.0, hot, 100.0) == pytest.approx(8.7e-4, rel=1e-9)
    assert corner_params.tap_coefficient(hot, 100.0, TAPS, 0.0) == pytest.approx((1 - 1 / 1.087) / 100, rel=1e-9)
    assert corner_params.tap_coefficient(TAPS, 25.0, hot, 100.0) == pytest.approx(0.087 / 75, rel=1e-9)
    faster = [0.95 * delay for delay in TAPS]
    assert corner_params.tap_coefficient(TAPS, 25.0, faster, 100.0) == pytest.approx(-0.05 / 75, rel=1e-9)


def test_tap_coefficient_is_a_fit_over_the_whole_line():
    print("one tap moved 1 ps in a 376 ps line moves the fit by far less than that tap")
    hot = [1.05 * delay for delay in TAPS]
    hot[10] += 1e-12
    assert corner_params.tap_coefficient(TAPS, 0.0, hot, 100.0) == pytest.approx(5e-4, abs=2e-6)


@pytest.mark.parametrize("other, temp_other", [
    (TAPS[:40], 100.0),
    (TAPS, 0.0),
    (TAPS[::-1], 100.0),
    (TAPS[:47] + [math.nan], 100.0),
])
def test_tap_coefficient_refuses_bad_tables(other, temp_other):
    with pytest.raises(ValueError):
        corner_params.tap_coefficient(TAPS, 0.0, other, temp_other)


class LineBench(corner_params.Bench):
    """Bench whose TDC line runs return a known line at each temperature."""

    def __init__(self, temp_c, coefficient):
        self.temp_c = temp_c
        self.coefficient = coefficient
        self.temperatures = []

    def tdc_taps(self, temp_c=None):
        temp_c = self.temp_c if temp_c is None else temp_c
        self.temperatures.append(temp_c)
        return [delay * (1 + self.coefficient * temp_c) for delay in TAPS]


@pytest.mark.parametrize("temp_c, far", [(25.0, 100.0), (0.0, 100.0), (100.0, 0.0)])
def test_bench_runs_the_line_at_the_far_end(temp_c, far):
    bench = LineBench(temp_c, 1e-3)
    taps = bench.tdc_taps()
    found = bench.tap_drift(taps)
    print(f"line at {temp_c:g} C and {bench.temperatures[-1]:g} C: {found:.4g} per C")
    assert bench.temperatures == [temp_c, far]
    assert found == pytest.approx(1e-3 / (1 + 1e-3 * temp_c), rel=1e-9)


# Corner field
def corner_data():
    return json.loads(CORNER.read_text())


def test_corner_file_without_tap_coefficient_fails(tmp_path):
    data = corner_data()
    del data["tap_temp_coeff_per_c"]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="tap_temp_coeff_per_c"):
        corner_file.read(path)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.00087", None, 0.01])
def test_corner_refuses_a_bad_tap_coefficient(corner, value):
    with pytest.raises(ValueError):
        replace(corner, tap_temp_coeff_per_c=value).check()


def test_stand_in_carries_the_tap_coefficient(corner):
    assert corner.tap_temp_coeff_per_c == pytest.approx(8.7e-4)
    assert corner.tap_scale(100.0) / corner.tap_scale(0.0) == pytest.approx(1.087 / 1.0, rel=2e-3)
    assert corner.tap_scale() == 1.0


# Plant
def test_tdc_moves_with_the_taps(corner):
    cold, warm, hot = Tdc(corner, temp_c=0.0), Tdc(corner), Tdc(corner, temp_c=100.0)
    print(f"taps {cold.tap_mean_s() * 1e12:.3f}, {warm.tap_mean_s() * 1e12:.3f}, {hot.tap_mean_s() * 1e12:.3f} ps")
    assert warm.tap_s == pytest.approx(corner.tap_s, rel=1e-12)
    assert hot.tap_s == pytest.approx(np.asarray(corner.tap_s) * (1 + 75 * 8.7e-4), rel=1e-12)
    assert cold.tap_s == pytest.approx(np.asarray(corner.tap_s) * (1 - 25 * 8.7e-4), rel=1e-12)
    for tdc in (cold, hot):
        scale = tdc.tap_mean_s() / warm.tap_mean_s()
        assert tdc.offset_s == pytest.approx(warm.offset_s * scale, rel=1e-12)
        assert tdc.retimer_s == pytest.approx(warm.retimer_s * scale, rel=1e-12)


def test_plant_temperature_reaches_the_taps(corner):
    plant = loop.Loop(corner).plant
    plant.set_temperature(100.0)
    assert plant.dco.temp_c == 100.0
    assert plant.tdc.tap_mean_s() == pytest.approx(corner.tap_mean_s() * (1 + 75 * 8.7e-4), rel=1e-12)


# Drift figures
def fake_loop(phis_ui, phases_ui, tap_s=8e-12, fcw=18):
    """Rows and samples of a loop with known phase errors, at a known mean tap."""
    rows = [[cycle, p.TRACK, 2, round(phi * p.UI)] + [0] * 10 for cycle, phi in enumerate(phis_ui)]
    samples = [Sample(0, 0, 0, 0, False, False, phase) for phase in phases_ui]
    return SimpleNamespace(rows=rows, samples=samples, logic=SimpleNamespace(fcw=fcw),
                           corner=SimpleNamespace(f_ref_hz=250e6),
                           plant=SimpleNamespace(tdc=SimpleNamespace(tap_mean_s=lambda: tap_s)))


def test_lock_error_of_known_phases():
    step = 8e-12 * 18 * 250e6
    point = p.REZERO_UI / p.UI
    print(f"one step is {step:.3f} UI at FCW 18 with 8 ps taps")

    # phi_E reaches 1.5 steps, and the phase spreads half a step about a mean one step late
    phases = [point + 1.5 * step, point + 0.5 * step, point + step, point + step + 7]
    error, offset = loop.lock_error_steps(fake_loop([0.0, 1.5 * step, -0.5 * step, 0.0], phases), 4)
    assert error == pytest.approx(1.5, abs=1e-3)
    assert offset == pytest.approx(-1.0, abs=1e-6)

    # A phase spread of 3 steps outweighs phi_E, and the window leaves out older cycles
    phis = [9.0, 0.2 * step, 0.0, 0.0]
    phases = [point, point - 1.5 * step, point + 1.5 * step, point]
    assert loop.lock_error_steps(fake_loop(phis, phases), 3)[0] == pytest.approx(1.5, abs=1e-3)
    assert loop.lock_error_steps(fake_loop(phis, phases), 4)[0] > 100
    assert loop.lock_error_steps(fake_loop(phis, phases, tap_s=16e-12), 3)[0] == pytest.approx(0.75, abs=1e-3)


@pytest.mark.parametrize("coefficient", [1e-3, -1e-3])
def test_drift_gain_follows_the_taps(corner, coefficient):
    print("a ring that holds its frequency, and taps that move 10 % over the range")
    still = replace(corner, temp_coeff_per_c=0.0, tap_temp_coeff_per_c=coefficient)
    ends, unlocked = loop.drift_run(still, 18, 0.0, 100.0, rate=10.0)
    ratio = still.tap_scale(0.0) / still.tap_scale(100.0)
    expected, _ = loop.gear_row(p.GEARS[2], ends[0]["gain"] * ratio)
    print(ends, ratio)
    assert unlocked == 0
    assert ends[1]["gain"] == pytest.approx(ends[0]["gain"] * ratio, rel=2e-3)
    assert ends[1]["bw_mhz"] == pytest.approx(expected / 1e6, abs=0.05)
    assert (ends[1]["bw_mhz"] < ends[0]["bw_mhz"]) == (coefficient > 0)
    assert ends[1]["lock_error_steps"] < 2


def test_drift_rows_of_the_stand_in(corner, monkeypatch):
    monkeypatch.setattr(loop, "DRIFT_C_PER_US", 1.0)
    figures = loop.drift_rows(corner)
    print(figures)
    assert set(figures) == {"drift_bw_min_mhz", "drift_bw_max_mhz", "drift_peaking_db", "drift_lock_error_steps",
                            "drift_unlocked_cycles"}
    assert 12 < figures["drift_bw_min_mhz"] < 15.1 < figures["drift_bw_max_mhz"] < 18
    assert figures["drift_peaking_db"] < 2 and figures["drift_lock_error_steps"] < 2
    assert figures["drift_unlocked_cycles"] == 0


def test_drift_without_lock_gives_failing_figures(corner, monkeypatch):
    monkeypatch.setattr(loop, "DRIFT_C_PER_US", 50.0)
    dead = replace(corner, fine_unit_points=[[200e-12, 1e-17], [370e-12, 1e-17]])
    figures = loop.drift_rows(dead, log=lambda text: None)
    print(figures)
    assert figures["drift_bw_min_mhz"] < 12 and figures["drift_peaking_db"] > 2
    assert figures["drift_lock_error_steps"] > 2 and figures["drift_unlocked_cycles"] > 0
