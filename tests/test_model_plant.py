"""Model plant tests: DCO, TDC quantiser, counter and the edge rule"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import corner as corner_file
import params as p
from logic import PhaseDetector
from plant import Dco, Plant, Tdc, codes_from_pins, decode, quantise, tdc_word

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def corner():
    return corner_file.read(CASES / "model_corner.json")


def running_dco(corner, frequency_hz, phase_at_instant, instant_s):
    """A DCO at a fixed frequency whose phase at instant_s is given."""
    dco = Dco(corner)
    dco.advance(0.0, frequency_hz)
    dco.phase_ui = phase_at_instant - frequency_hz * instant_s
    dco.previous = (-1e-9, dco.phase_ui - frequency_hz * 1e-9, frequency_hz)
    return dco


def test_stand_in_corner_says_so(corner):
    print("corner", corner.name, corner.kind)
    assert corner.kind == "stand-in"
    assert "stand-in" in corner.run


def test_frequency_follows_codes(corner):
    print(f"band 0 to 127 at fine 0 and {corner.fine_units}")
    assert corner.fine_units == 127
    assert corner.frequency_hz(127, 127) == pytest.approx(1 / 154e-12)
    assert corner.frequency_hz(0, 0) < 3.0e9 < 4.5e9 < corner.frequency_hz(127, 0)
    assert corner.frequency_hz(65, 64) > corner.frequency_hz(64, 64) > corner.frequency_hz(64, 63)


def test_quantiser_known_taps(corner):
    """Last rise 100 ps and last fall 211.1 ps before the instant, at 4.5 GHz."""
    tdc = Tdc(corner)
    instant = tdc.offset_s
    period = 1 / 4.5e9
    dco = running_dco(corner, 4.5e9, 100e-12 / period, instant)
    dt_r, dt_f = tdc.edges(dco, 0.0)
    print("dT_R", dt_r, "dT_F", dt_f)

    # Taps lie at 8 ps steps from 0, with tap 3 (and every fourth) 0.5 ps late
    assert dt_r == 13
    assert dt_f == 27
    sample = tdc.sample(dco, 0.0)
    assert (sample.dt_r, sample.dt_f) == (13, 27)
    assert not sample.rise_missing and not sample.fall_missing


def test_quantiser_catches_swapped_edge_and_factor_of_two(corner):
    tdc = Tdc(corner)
    dco = running_dco(corner, 4.5e9, 100e-12 * 4.5e9, tdc.offset_s)
    dt_r, dt_f = tdc.edges(dco, 0.0)
    assert (dt_f, dt_r) != (13, 27)
    assert quantise(100e-12, 2 * np.asarray(corner.tap_s)) != 13
    assert quantise(100e-12, np.asarray(corner.tap_s)) == 13


@pytest.mark.parametrize("duty", [0.5, 0.47])
def test_word_and_decode_agree_over_a_period(corner, duty):
    corner = replace(corner, duty_cycle=duty)
    tdc = Tdc(corner)
    for frequency in (3.0e9, 4.5e9):
        for phase in np.linspace(0, 1, 97, endpoint=False):
            dco = running_dco(corner, frequency, 7 + phase, tdc.offset_s)
            sample = tdc.sample(dco, 0.0)
            dt_r, dt_f = tdc.edges(dco, 0.0)
            assert (None if sample.rise_missing else sample.dt_r) == dt_r
            assert (None if sample.fall_missing else sample.dt_f) == dt_f


def test_duty_cycle_moves_the_falling_edge(corner):
    """At 4.5 GHz and 47 % duty the fall comes 6.7 ps sooner after the rise, so 6.7 ps longer before the instant."""
    tdc = Tdc(corner)
    dt_half = tdc.edges(running_dco(corner, 4.5e9, 100e-12 * 4.5e9, tdc.offset_s), 0.0)
    short = replace(corner, duty_cycle=0.47)
    dt_short = Tdc(short).edges(running_dco(short, 4.5e9, 100e-12 * 4.5e9, tdc.offset_s), 0.0)
    print("50 %", dt_half, "47 %", dt_short)
    assert dt_half == (13, 27)
    assert dt_short == (13, 28)


def test_corner_refuses_a_wild_duty_cycle(corner, tmp_path):
    path = tmp_path / "corner.json"
    corner_file.write(corner, path)
    text = path.read_text().replace('"duty_cycle": 0.5', '"duty_cycle": 0.9')
    path.write_text(text)
    with pytest.raises(ValueError):
        corner_file.read(path)


def test_decode_suppresses_a_bubble():
    levels = [1] * 10 + [0] * 14 + [1] * 24
    clean = decode(tdc_word(levels))
    levels[5] = 0
    print("decode", clean, decode(tdc_word(levels)))
    assert clean == (10, 24, False, False)
    assert decode(tdc_word(levels)) == clean


def test_decode_names_missing_edges():
    assert decode(tdc_word([1] * 48)) == (0, 0, True, True)
    assert decode(tdc_word([0] * 20 + [1] * 28)) == (0, 20, True, False)


def test_parked_dco_holds_count_and_shows_no_edge(corner):
    plant = Plant(corner, phase_ui=0.25)
    sample = plant.edge(0.0, 64, 32, False)
    assert sample.rise_missing and sample.fall_missing
    again = plant.edge(4e-9, 64, 32, False)
    assert again.count == sample.count


def count_sweep(corner, fcw, skew_taps):
    """Count errors of the edge rule inside and outside the flip window over one DCO period."""
    tdc = Tdc(corner)
    detector = PhaseDetector()
    period = 1 / (fcw * corner.f_ref_hz)
    alpha_n = round(corner.tap_mean_s() / period * (1 << p.ALPHA_N_FRAC))
    skew = round(skew_taps * 4)
    flip = round(corner.flip_taps * 4)
    inside = outside = 0
    for phase in np.linspace(0, 1, 400, endpoint=False):
        dco = running_dco(corner, fcw * corner.f_ref_hz, 40 + phase, tdc.offset_s)
        sample = tdc.sample(dco, 0.0)
        rise = detector.fraction_q18(sample.dt_r, sample.dt_f, sample.rise_missing, sample.fall_missing, alpha_n)
        edges_off, untrusted = detector.edge_rule(rise, alpha_n, skew, flip)
        wrong = (sample.count - edges_off - math.floor(sample.phase_ui)) % 32 != 0
        if wrong and untrusted:
            inside += 1
        elif wrong:
            outside += 1
    return inside, outside


@pytest.mark.parametrize("fcw", [12, 18])
def test_edge_rule_has_no_count_error_outside_the_flip(corner, fcw):
    inside, outside = count_sweep(corner, fcw, corner.skew_taps)
    print(f"FCW {fcw}: {inside} wrong counts inside the window, {outside} outside")
    assert outside == 0


@pytest.mark.parametrize("fcw", [12, 18])
def test_edge_rule_with_a_wrong_skew_miscounts(corner, fcw):
    _, outside = count_sweep(corner, fcw, corner.skew_taps + 3)
    print(f"FCW {fcw}, SKEW 3 taps off: {outside} wrong counts outside the window")
    assert outside > 0


def test_outputs_for_a_logic_testbench(corner):
    plant = Plant(corner, phase_ui=0.1)
    plant.edge(0.0, 90, 32, True)
    words = [plant.outputs(k * 4e-9, 90, 32, True) for k in range(1, 6)]
    counts = [count for _, count in words]
    steps = [(b - a) % 32 for a, b in zip(counts, counts[1:])]
    frequency = corner.frequency_hz(90, 32)
    print("counts", counts, "steps", steps, f"{frequency / 1e9:.3f} GHz")
    assert all(0 <= word < 1 << 48 for word, _ in words)
    assert all(abs(step - frequency * 4e-9) <= 1 for step in steps)
    assert sum(steps) == pytest.approx(4 * frequency * 4e-9, abs=1)


def test_codes_from_pins():
    """BAND 64 drives pins 0111111, FINE 32 of 63 drives 31 thermometer pins high."""
    assert codes_from_pins(0b0111111, (1 << 31) - 1, 63) == (64, 32)
    assert codes_from_pins(0b1111111, 0, 63) == (0, 63)
    assert codes_from_pins(0, (1 << 63) - 1, 63) == (127, 0)


def test_codes_from_pins_at_127_units():
    """FINE 64 of 127 drives 63 thermometer pins high, and the top pin counts."""
    assert codes_from_pins(0b0111111, (1 << 63) - 1, 127) == (64, 64)
    assert codes_from_pins(0b0111111, (1 << 127) - 1, 127) == (64, 0)
    assert codes_from_pins(0b0111111, 0, 127) == (64, 127)
    assert codes_from_pins(0b0111111, 1 << 126, 127) == (64, 126)
