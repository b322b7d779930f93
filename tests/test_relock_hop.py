"""Band steps of the logic bench's relock cases"""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from corner import read  # noqa: E402

CORNER = read(ROOT / "tests" / "cases" / "model_corner.json")
BAND = 100
MARGIN = 16


def word_at(fine, corner=CORNER, band=BAND, temp_c=None):
    """FCW, not whole, on which the corner's DCO runs at a band and fine word."""
    return corner.frequency_hz(band, fine, temp_c) / corner.f_ref_hz


def edge(band, state=7):
    return measure.Edge(0, state, 2, 0, 0, 0, 1, 0, 64, band, 0, 1, 0, 1)


def test_fine_needed_known_answer():
    assert measure.fine_needed(CORNER, BAND, word_at(40), CORNER.temp_c) == pytest.approx(40, abs=1e-6)
    assert measure.fine_needed(CORNER, BAND, word_at(40, temp_c=45.0), 45.0) == pytest.approx(40, abs=1e-6)


def test_fine_needed_follows_the_drift():
    # A warmer ring runs slower, so the same word needs a faster (higher) fine word
    fcw = word_at(60)
    warmer = measure.fine_needed(CORNER, BAND, fcw, CORNER.temp_c + 20)
    cooler = measure.fine_needed(CORNER, BAND, fcw, CORNER.temp_c - 20)
    assert warmer > 60 + 30 and cooler < 60 - 30


def test_no_step_within_the_margins():
    for fine in (MARGIN + 1, 60, CORNER.fine_units - MARGIN - 1):
        assert measure.band_steps_needed(CORNER, BAND, word_at(fine), CORNER.temp_c, MARGIN) == 0


def test_steps_up_and_down():
    # One band step of this ring moves the fine word about 40 LSB
    assert measure.band_steps_needed(CORNER, BAND, word_at(116), CORNER.temp_c, MARGIN) == 1
    assert measure.band_steps_needed(CORNER, BAND, word_at(130), CORNER.temp_c, MARGIN) == 1
    assert measure.band_steps_needed(CORNER, BAND, word_at(200), CORNER.temp_c, MARGIN) == 3
    assert measure.band_steps_needed(CORNER, BAND, word_at(-10), CORNER.temp_c, MARGIN) == -1
    assert measure.band_steps_needed(CORNER, BAND, word_at(-50), CORNER.temp_c, MARGIN) == -2


def test_steps_after_a_drift():
    fcw = word_at(100)
    assert measure.band_steps_needed(CORNER, BAND, fcw, CORNER.temp_c, MARGIN) == 0
    assert measure.band_steps_needed(CORNER, BAND, fcw, CORNER.temp_c + 20, MARGIN) == 3
    assert measure.band_steps_needed(CORNER, BAND, fcw, CORNER.temp_c - 20, MARGIN) == -1


def test_steps_never_turn_back_or_leave_the_bands():
    # Band steps wider than the window: the first step past the margin is the last
    wide = replace(CORNER, band_bit_s=[6 * weight for weight in CORNER.band_bit_s])
    fcw = word_at(115, corner=wide)
    assert measure.fine_needed(wide, BAND + 1, fcw, wide.temp_c) < MARGIN
    assert measure.band_steps_needed(wide, BAND, fcw, wide.temp_c, MARGIN) == 1
    assert measure.band_steps_needed(CORNER, 127, word_at(200, band=127), CORNER.temp_c, MARGIN) == 0
    assert measure.band_steps_needed(CORNER, 0, word_at(-50, band=0), CORNER.temp_c, MARGIN) == 0


def test_band_changes():
    edges = [edge(band) for band in (64, 64, 65, 66, 66, 64)]
    assert measure.band_changes(edges, 0) == [2, 3, 5]
    assert measure.band_changes(edges, 3) == [3, 5]
    assert measure.band_changes(edges[:2], 0) == []
