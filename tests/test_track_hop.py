"""Tracking hop across a band carry in the model"""

from dataclasses import replace
from pathlib import Path

import pytest

import corner as corner_file
import loop
import params as p

CORNER = Path(__file__).resolve().parent / "cases" / "model_corner.json"
CARRY_BIT = 5
CARRY_STEP = 1.44
RATE_C_PER_US = 1.0


@pytest.fixture(scope="module")
def carry_corner():
    """The stand-in bank with bit 5 heavier, so that 95 to 96 steps 1.44 times the other bands."""
    corner = corner_file.read(CORNER)
    bits = list(corner.band_bit_s)
    bits[CARRY_BIT] = ((1 << CARRY_BIT) - 1 + CARRY_STEP) * bits[0]
    return replace(corner, band_bit_s=bits)


def band_step_ratio(corner, band):
    """Period step from band to band + 1 against the step from 90 to 91."""
    def step(b):
        return corner.band_period_s(b) - corner.band_period_s(b + 1)
    return step(band) / step(90)


def ramp(corner, fcw, start_c, end_c):
    """Lock at one end, ramp to the other and settle; return the loop and what the hops did."""
    run = loop.cold_start(corner, fcw, loop.DRIFT_SEED, cycles=0, temp_c=start_c)
    assert run.run_until_locked(loop.COLD_CYCLES), f"no lock at FCW {fcw}, {start_c:g} C"
    run.run(loop.DRIFT_WINDOW_CYCLES)
    edges = round(abs(end_c - start_c) / RATE_C_PER_US * corner.f_ref_hz / 1e6)
    start = run.cycle
    hops, trims = [], 0
    for edge in range(1, edges + loop.DRIFT_SETTLE_CYCLES + 1):
        run.plant.set_temperature(start_c + (end_c - start_c) * min(edge, edges) / edges)
        band = run.logic.band
        run.step()
        if run.logic.band != band:
            hops.append((band, run.logic.band))
        trims += run.logic.trim_now
    unlocked = sum(1 for row in run.rows[start:] if not row[13])
    print(f"FCW {fcw}, {start_c:g} to {end_c:g} C: hops {hops}, {trims} trims, LOCKED clear on {unlocked}")
    return run, hops, trims, unlocked


def test_carry_corner_has_the_heavy_step(carry_corner):
    print("95 to 96 is the only transition whose step differs from the others")
    assert band_step_ratio(carry_corner, 95) == pytest.approx(CARRY_STEP, rel=1e-9)
    assert band_step_ratio(carry_corner, 94) == pytest.approx(1.0, rel=1e-9)
    assert band_step_ratio(carry_corner, 96) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("start_c, end_c", [(0.0, 100.0), (100.0, 0.0)])
def test_lock_holds_across_the_carry(carry_corner, start_c, end_c):
    _, hops, trims, unlocked = ramp(carry_corner, 18, start_c, end_c)
    assert (95, 96) in hops or (96, 95) in hops
    assert trims == len(hops)
    assert unlocked == 0


def test_untrimmed_hop_loses_lock(carry_corner, monkeypatch):
    print("the same ramp without the trim drops LOCKED after the hop from 95 to 96")
    monkeypatch.setattr(p, "TRIM_EDGE", 99)
    _, hops, trims, unlocked = ramp(carry_corner, 18, 0.0, 100.0)
    assert (95, 96) in hops
    assert trims == 0
    assert unlocked > 0


# Trim of the integral on known values
def locked_loop(corner):
    run = loop.cold_start(corner, 18, loop.DRIFT_SEED, cycles=0)
    assert run.run_until_locked(loop.COLD_CYCLES)
    run.run(loop.DRIFT_WINDOW_CYCLES)
    return run


def integral_step(phi):
    return (p.GEARS[2].rho * phi + (1 << (p.RHO_FRAC - 1))) >> p.RHO_FRAC


@pytest.mark.parametrize("control, change", [(20000, 3000), (-20000, -3000)])
def test_trim_sets_the_integral_from_the_phase_change(carry_corner, control, change):
    print("two steps after a hop, I becomes the control of the hop step plus the phase change since")
    run = locked_loop(carry_corner)
    logic = run.logic
    logic.hop_age, logic.trim_control, logic.trim_usable = p.TRIM_EDGE, control, True
    logic.trim_phase = logic.phase.phi_last - change
    run.step()
    row = run.rows[-1]
    assert not row[12], "the sample fell in the flip window"
    measured = row[3] - logic.trim_phase
    assert abs(measured - change) < 8000
    assert row[10] == control + measured + integral_step(row[3])
    assert logic.trim_now and logic.hop_age == 0


@pytest.mark.parametrize("edges", [1, -1])
def test_trim_ignores_a_count_one_edge_off(carry_corner, edges):
    print("a reference phase one UI off, as a sample in the flip window can be, trims to the same I")
    integrals = []
    for offset in (0, edges * p.UI):
        run = locked_loop(carry_corner)
        logic = run.logic
        logic.hop_age, logic.trim_control, logic.trim_usable = p.TRIM_EDGE, 20000, True
        logic.trim_phase = logic.phase.phi_last - 3000 + offset
        run.step()
        integrals.append(run.rows[-1][10])
    assert integrals[0] == integrals[1]


def test_trim_skipped_after_a_saturated_control(carry_corner):
    print("a control that held FINE at a limit measures nothing, so I only integrates")
    run = locked_loop(carry_corner)
    logic = run.logic
    logic.hop_age, logic.trim_control, logic.trim_usable = p.TRIM_EDGE, 20000, False
    before = logic.filter.integral
    run.step()
    row = run.rows[-1]
    assert row[10] == before + integral_step(row[3])
    assert not logic.trim_now and logic.hop_age == 0
