"""Loop measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
FCW = 18
T_OUT = T_REF / FCW
PS = 1e-12


def locked(cycles=12, phase_ui=-0.3, fcw=FCW, out_fcw=None):
    """Reference edges and an output train at a fixed phase, one cycle either side."""
    out_fcw = fcw if out_fcw is None else out_fcw
    fref = 10e-9 + T_REF * np.arange(cycles)
    period = T_REF / out_fcw
    index = np.arange(-out_fcw, (cycles + 1) * out_fcw)
    out = 10e-9 + (index + phase_ui) * period
    return fref, out


def nudge(fref, out, cycle, shift):
    """Move the last output edge before a reference edge."""
    out = out.copy()
    last = np.searchsorted(out, fref[cycle]) - 1
    out[last] += shift
    return out


# Edge times

def test_edge_times_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert loop_measure.edge_times(t, v, 0.25) == pytest.approx([0.25])
    assert loop_measure.edge_times(t, v, 0.25, rising=False) == pytest.approx([2.75])


# Lock error

def test_lock_error_one_displaced_edge():
    print("lock error of one edge displaced by 3 ps")
    fref, out = locked()
    assert loop_measure.lock_error_steps(fref, out, FCW, 1.5) == pytest.approx(0.0, abs=1e-6)
    out = nudge(fref, out, 9, 3 * PS)
    assert loop_measure.lock_error_steps(fref, out, FCW, 1.5) == pytest.approx(3 * 7 / 8 / 1.5)


def test_lock_error_ignores_edges_before_window():
    fref, out = locked()
    out = nudge(fref, out, 2, 5 * PS)
    assert loop_measure.lock_error_steps(fref, out, FCW, 1.0, cycles=8) == pytest.approx(0, abs=1e-6)
    assert loop_measure.lock_error_steps(fref, out, FCW, 1.0, cycles=12) == pytest.approx(5 * 11 / 12)


def test_lock_error_worst_in_both_orders():
    fref, out = locked()
    first = nudge(fref, nudge(fref, out, 6, 1 * PS), 10, -4 * PS)
    second = nudge(fref, nudge(fref, out, 6, -4 * PS), 10, 1 * PS)
    for edges in (first, second):
        assert loop_measure.lock_error_steps(fref, edges, FCW, 1.0) == pytest.approx(3.625)


def test_lock_error_across_the_wrap():
    print("lock error with output edges on both sides of the reference edges")
    fref, out = locked(phase_ui=0.0)
    index = np.arange(-FCW, 13 * FCW)
    cycle = np.floor((index + FCW / 2) / FCW).astype(int)
    out = out + np.where(cycle % 2, 0.5 * PS, -0.5 * PS)
    assert loop_measure.lock_error_steps(fref, out, FCW, 0.25) == pytest.approx(2.0)


def test_wrong_count_raises():
    print("an output one UI a cycle fast must raise")
    fref, out = locked(out_fcw=FCW + 1)
    with pytest.raises(loop_measure.CycleSlipError) as caught:
        loop_measure.lock_error_steps(fref, out, FCW, 1.0)
    assert np.all(caught.value.counts == FCW + 1)
    fref, out = locked()
    with pytest.raises(loop_measure.CycleSlipError):
        loop_measure.lock_error_steps(fref, out, FCW - 1, 1.0)


def test_lock_error_bad_input():
    fref, out = locked()
    cases = [
        ([], out, FCW, 1.0, 8),
        (fref, [], FCW, 1.0, 8),
        (fref[:7], out, FCW, 1.0, 8),
        (fref, np.where(np.arange(out.size) == 40, np.nan, out), FCW, 1.0, 8),
        (fref[::-1], out, FCW, 1.0, 8),
        (fref, out[out < fref[-1]], FCW, 1.0, 8),
        (fref, out[out > fref[-8]], FCW, 1.0, 8),
        (fref, out, FCW, 0.0, 8),
        (fref, out, FCW, float("nan"), 8),
        (fref, out, 17.5, 1.0, 8),
        (fref, out, FCW, 1.0, 1),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            loop_measure.lock_error_steps(*case)


# Phase error sequence

def test_phase_error_ui_known():
    fref, out = locked(phase_ui=-0.25)
    out = nudge(fref, out, 5, 4 * PS)
    phase = loop_measure.phase_error_ui(fref, out, FCW)
    expected = np.full(fref.size, -0.25)
    expected[5] += 4 * PS / T_OUT
    assert phase == pytest.approx(expected, abs=1e-6)


def test_phase_error_ui_ramps_when_fast():
    fref, out = locked(out_fcw=FCW + 1)
    phase = loop_measure.phase_error_ui(fref, out, FCW)
    assert np.diff(phase) == pytest.approx(np.full(fref.size - 1, -1.0), abs=1e-6)


def test_phase_error_ui_bad_input():
    fref, out = locked()
    with pytest.raises(ValueError):
        loop_measure.phase_error_ui(fref, out[:-FCW * 2], FCW)
    with pytest.raises(ValueError):
        loop_measure.phase_error_ui(fref[:1], out, FCW)
    with pytest.raises(ValueError):
        loop_measure.phase_error_ui(fref, out, 0)


# Reference spur

def modulated(peak, f_mod, periods=10.37, f_out=4.5e9, phase=0.4):
    count = int(periods * f_out / F_REF)
    grid = 3e-9 + np.arange(count) / f_out
    return grid + peak * np.sin(2 * np.pi * f_mod * grid + phase)


def test_spur_known():
    print("2.2 ps at 250 MHz on 4.5 GHz edges")
    assert loop_measure.ref_spur_dbc(modulated(2.2 * PS, F_REF), F_REF) == pytest.approx(-30.14, abs=0.05)
    assert loop_measure.ref_spur_dbc(modulated(4.4 * PS, F_REF), F_REF) == pytest.approx(-24.12, abs=0.05)


def test_spur_other_frequency_and_drift():
    assert loop_measure.ref_spur_dbc(modulated(2.2 * PS, 2 * F_REF), F_REF) < -60
    assert loop_measure.ref_spur_dbc(modulated(0.0, F_REF), F_REF) < -150
    shifted = modulated(2.2 * PS, F_REF, f_out=4.5e9 * (1 + 2e-4))
    assert loop_measure.ref_spur_dbc(shifted, F_REF) == pytest.approx(-30.14, abs=0.05)


def test_spur_bad_input():
    edges = modulated(2.2 * PS, F_REF)
    short = edges[edges < edges[0] + 1.5 * T_REF]
    cases = [
        (short, F_REF),
        ([], F_REF),
        (np.where(np.arange(edges.size) == 3, np.nan, edges), F_REF),
        (edges[::-1], F_REF),
        (edges, 0.0),
        (edges, 3e9),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            loop_measure.ref_spur_dbc(*case)


# Supply power

def test_power_sign_rule():
    t = np.array([0.0, 0.1e-9, 0.15e-9, 0.7e-9, 2e-9])
    assert loop_measure.power_mw(t, np.full(t.size, -2e-3), 0.7, 0, 2e-9) == pytest.approx(1.4)
    assert loop_measure.power_mw(t, np.full(t.size, 2e-3), 0.7, 0, 2e-9) == pytest.approx(-1.4)


def test_power_ramp_between_samples():
    t = np.sort(np.random.default_rng(7).uniform(0, 2e-9, 300))
    t = np.concatenate([[0.0], t, [2e-9]])
    current = -(1e-3 + 1e-3 * t / 1e-9)
    assert loop_measure.power_mw(t, current, 0.7, 0.3e-9, 1.7e-9) == pytest.approx(1.4)


def test_power_uses_time_steps():
    print("a short pulse sampled densely must not weigh more than its time")
    t = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1.001e-9, 1.2e-9, 200),
                        np.linspace(1.201e-9, 2e-9, 9)])
    current = np.where((t > 1e-9) & (t < 1.201e-9), -10e-3, 0.0)
    assert loop_measure.power_mw(t, current, 0.7, 0, 2e-9) == pytest.approx(0.7)


def test_power_bad_input():
    t = np.linspace(0, 1e-9, 11)
    current = np.full(t.size, -1e-3)
    cases = [
        (t, current[:-1], 0.7, 0, 1e-9),
        ([], [], 0.7, 0, 1e-9),
        (t, np.where(t > 0.5e-9, np.nan, current), 0.7, 0, 1e-9),
        (t[::-1], current, 0.7, 0, 1e-9),
        (t, current, 0.7, 0, 2e-9),
        (t, current, 0.7, 0.6e-9, 0.4e-9),
        (t, current, 0.0, 0, 1e-9),
        (t, current, math.nan, 0, 1e-9),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            loop_measure.power_mw(*case)
