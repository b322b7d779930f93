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


# Lock point

def dco_train(age_ui, cycles=10, fcw=FCW, start=10e-9):
    """Reference edges and DCO rising edges whose last rise lies age_ui before each sampling instant."""
    fref = start + T_REF * np.arange(cycles)
    period = T_REF / fcw
    index = np.arange(-2 * fcw, (cycles + 1) * fcw)
    return fref, start - age_ui * period + index * period


def test_lock_point_known():
    print("lock point of a train whose last rise leads FREF_T by 0.6 UI, with no offset and with 20 ps")
    fref, dco = dco_train(0.6)
    assert loop_measure.lock_point_ui(fref, dco, 0.0) == pytest.approx(0.6, abs=1e-6)
    assert loop_measure.lock_point_ui(fref, dco, 20 * PS) == pytest.approx(0.6 + 20 * PS / T_OUT, abs=1e-6)
    assert loop_measure.lock_point_ui(fref, dco - 20 * PS, 0.0) == pytest.approx(0.6 + 20 * PS / T_OUT, abs=1e-6)


def test_lock_point_half_period_moves_it():
    fref, dco = dco_train(0.6)
    assert loop_measure.lock_point_ui(fref, dco + T_OUT / 2, 0.0) == pytest.approx(0.1, abs=1e-6)


def test_lock_point_across_the_wrap():
    print("ages of 0.98 and 0.02 UI average to 0, not to 0.5")
    fref, dco = dco_train(0.0, cycles=2)
    dco = dco.copy()
    first = np.searchsorted(dco, fref[0]) - 1
    second = np.searchsorted(dco, fref[1]) - 1
    dco[first] -= 0.02 * T_OUT
    dco[second] += 0.02 * T_OUT
    mean = loop_measure.lock_point_ui(fref, dco, 0.0)
    assert min(mean, 1 - mean) < 1e-3
    for age in (0.98, 0.02):
        fref, dco = dco_train(age)
        assert loop_measure.lock_point_ui(fref, dco, 0.0) == pytest.approx(age, abs=1e-6)


def test_lock_point_error_steps():
    assert loop_measure.lock_point_error_steps(0.65, 0.6, T_OUT, 8 * PS) == pytest.approx(0.05 * T_OUT / (8 * PS))
    assert loop_measure.lock_point_error_steps(0.55, 0.6, T_OUT, 8 * PS) == pytest.approx(0.05 * T_OUT / (8 * PS))
    assert loop_measure.lock_point_error_steps(0.02, 0.98, T_OUT, 8 * PS) == pytest.approx(0.04 * T_OUT / (8 * PS))
    with pytest.raises(ValueError):
        loop_measure.lock_point_error_steps(0.6, 0.6, T_OUT, 0.0)


def test_lock_point_bad_input():
    fref, dco = dco_train(0.6)
    cases = [
        (fref, dco[dco < fref[0] - 2 * T_OUT], 0.0),
        (fref, dco[dco < fref[-1]], 0.0),
        (fref, dco[dco > fref[0]], 0.0),
        ([], dco, 0.0),
        (fref, dco[::-1], 0.0),
        (fref, dco, float("nan")),
        (fref, dco, "late"),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            loop_measure.lock_point_ui(*case)


# Phase advance

def test_phase_advance_known():
    edges = 1e-9 + np.arange(40) * T_OUT
    assert loop_measure.phase_advance_ui(edges, 2e-9, 2e-9 + T_REF) == pytest.approx(FCW)
    slow = 1e-9 + np.arange(40) * T_OUT * 1.01
    assert loop_measure.phase_advance_ui(slow, 2e-9, 2e-9 + T_REF) == pytest.approx(FCW / 1.01)
    assert loop_measure.phase_advance_ui(edges, edges[3] + 0.25 * T_OUT, edges[5] + 0.75 * T_OUT) \
        == pytest.approx(2.5)


def test_phase_advance_bad_input():
    edges = 1e-9 + np.arange(40) * T_OUT
    for case in [(edges, 2e-9, 1e-9), (edges, 0.5e-9, 2e-9), (edges, 2e-9, edges[-1] + 1e-12),
                 (edges[:1], 2e-9, 3e-9), (edges[::-1], 2e-9, 3e-9)]:
        with pytest.raises(ValueError):
            loop_measure.phase_advance_ui(*case)


# Tap delay

def delay_line(tap, taps=48, rise=100e-12, fall=600e-12, slope=10e-12, skew=0.0):
    """Waveforms of the first and last tap of a line of equal taps; the fall runs `skew` slower a tap."""
    t = np.linspace(0, 1.5e-9, 30001)

    def node(k):
        up = np.clip((t - rise - k * tap) / slope, 0, 1)
        down = np.clip((t - fall - k * (tap + skew)) / slope, 0, 1)
        return 0.7 * (up - down)

    return t, node(0), node(taps - 1)


def test_tap_delay_known():
    print("8 ps taps read 8 ps; a fall 2 ps slower a tap reads the mean of 8 and 10")
    t, first, last = delay_line(8e-12)
    assert loop_measure.tap_delay(t, first, last, 0.35, 47) == pytest.approx(8e-12, rel=1e-3)
    t, first, last = delay_line(8e-12, skew=2e-12)
    assert loop_measure.tap_delay(t, first, last, 0.35, 47) == pytest.approx(9e-12, rel=1e-3)
    t, first, last = delay_line(4e-12)
    assert loop_measure.tap_delay(t, first, last, 0.35, 47) == pytest.approx(4e-12, rel=1e-3)


def test_tap_delay_bad_input():
    t, first, last = delay_line(8e-12)
    with pytest.raises(ValueError):
        loop_measure.tap_delay(t, last, first, 0.35, 47)
    with pytest.raises(ValueError):
        loop_measure.tap_delay(t, first, np.zeros_like(last), 0.35, 47)
    with pytest.raises(ValueError):
        loop_measure.tap_delay(t, first, last, 0.35, 0)


# TDC offset

def sampled_words(ages, offset, tap, taps=48):
    """Words of a TDC that observes DCO_T `offset` after FREF_T, for rising edges of the given ages."""
    words = []
    for age in ages:
        reached = int(np.floor((age + offset) / tap))
        words.append([k <= reached for k in range(taps)])
    return np.array(words)


def test_tdc_offset_known():
    print("a TDC sampling 28 ps late, read at three fractions of a tap")
    tap = 8e-12
    fref = 10e-9 + np.arange(3) * 700e-12
    ages = 135e-12 + np.arange(3) * tap / 3
    dco = fref - ages
    found = loop_measure.tdc_offset(fref, dco, sampled_words(ages, 28e-12, tap), tap)
    assert found == pytest.approx(28e-12 + tap / 2, abs=tap / 6)
    found = loop_measure.tdc_offset(fref, dco, sampled_words(ages, 14e-12, tap), tap)
    assert found == pytest.approx(14e-12 + tap / 2, abs=tap / 6)


def test_tdc_offset_bubble_and_bad_input():
    tap = 8e-12
    fref = 10e-9 + np.arange(3) * 700e-12
    ages = 135e-12 + np.arange(3) * tap / 3
    dco = fref - ages
    words = sampled_words(ages, 28e-12, tap)
    bubbled = words.copy()
    bubbled[:, 5] = False
    assert loop_measure.tdc_offset(fref, dco, bubbled, tap) == pytest.approx(
        loop_measure.tdc_offset(fref, dco, words, tap))
    with pytest.raises(ValueError):
        loop_measure.tdc_offset(fref, dco, ~words, tap)
    with pytest.raises(ValueError):
        loop_measure.tdc_offset(fref, dco, np.ones_like(words), tap)
    with pytest.raises(ValueError):
        loop_measure.tdc_offset(fref, dco, words[:2], tap)
    with pytest.raises(ValueError):
        loop_measure.tdc_offset(fref, dco + 1e-9, words, tap)


# Counter settle time

def ripple(stage_delays, period=200e-12, stop=8e-9, vdd=0.7):
    """A DCO_C square wave and an ideal ripple counter on it, bit k moving its stage delay after bit k - 1."""
    t = np.arange(0.0, stop, 0.25 * PS)
    clock = np.where((t % period) < period / 2, vdd, 0.0)
    clock[t < period / 2] = 0.0
    arrival = np.cumsum(stage_delays)
    bits = []
    for k, delay in enumerate(arrival):
        count = np.floor((t - period - delay) / period) + 1
        count[t - period - delay < 0] = 0
        bits.append(((count.astype(int) >> k) & 1) * vdd)
    return t, clock, bits


def test_counter_settle_known():
    print("five stages of 10 ps settle 50 ps after the DCO_C rise of a full carry")
    t, clock, bits = ripple([10 * PS] * 5)
    assert loop_measure.counter_settle_s(t, clock, bits, 0.35, 0.0, 8e-9) == pytest.approx(50 * PS, abs=0.5 * PS)


def test_counter_settle_slow_stage_either_place():
    for delays in ([10 * PS, 10 * PS, 10 * PS, 30 * PS, 10 * PS], [30 * PS, 10 * PS, 10 * PS, 10 * PS, 10 * PS]):
        t, clock, bits = ripple(delays)
        assert loop_measure.counter_settle_s(t, clock, bits, 0.35, 0.0, 8e-9) == pytest.approx(70 * PS, abs=0.5 * PS)


def test_counter_settle_needs_a_full_carry():
    t, clock, bits = ripple([10 * PS] * 5)
    with pytest.raises(ValueError):
        loop_measure.counter_settle_s(t, clock, bits, 0.35, 0.0, 2.5e-9)
    with pytest.raises(ValueError):
        loop_measure.counter_settle_s(t, clock, bits, 0.35, 9e-9, 10e-9)
    with pytest.raises(ValueError):
        loop_measure.counter_settle_s(t, clock, [], 0.35, 0.0, 8e-9)


def test_counter_settle_refuses_a_lone_last_bit():
    t, clock, bits = ripple([10 * PS] * 5)
    with pytest.raises(ValueError):
        loop_measure.counter_settle_s(t, clock, [np.zeros_like(t)] + bits[1:], 0.35, 0.0, 8e-9)


def test_counter_settle_garbled():
    t, clock, bits = ripple([10 * PS] * 5)
    clock[100] = np.nan
    with pytest.raises(ValueError):
        loop_measure.counter_settle_s(t, clock, bits, 0.35, 0.0, 8e-9)
