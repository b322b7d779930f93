"""Model replay and agreement metric tests"""

from pathlib import Path

import numpy as np
import pytest

import corner as corner_file
import loop
import params as p
from replay import first_error_ui, model_error_pct, replay

CORNER = Path(__file__).resolve().parent / "cases" / "model_corner.json"


@pytest.fixture(scope="module")
def corner():
    return corner_file.read(CORNER)


def test_error_of_a_constant_offset():
    transistor = np.linspace(0.6, 0.0, 20)
    assert model_error_pct(transistor + 0.05, transistor, 0.5) == pytest.approx(10.0)
    assert model_error_pct(transistor, transistor + 0.05, 0.5) == pytest.approx(10.0)
    assert model_error_pct(transistor, transistor + 0.05, -0.5) == pytest.approx(10.0)


def test_error_of_a_sine_difference():
    k = np.arange(64)
    difference = 0.02 * np.sin(2 * np.pi * k / 16)
    value = model_error_pct(difference, np.zeros(64), 0.8)
    print(f"{value:.3f} %")
    assert value == pytest.approx(100 * 0.02 / np.sqrt(2) / 0.8, rel=1e-9)


def test_error_is_rms_not_peak():
    model = np.zeros(10)
    model[3] = 0.1
    assert model_error_pct(model, np.zeros(10), 0.5) == pytest.approx(100 * 0.1 / np.sqrt(10) / 0.5)


@pytest.mark.parametrize("model, transistor, step", [
    ([0.1, 0.2], [0.1], 0.5),
    ([], [], 0.5),
    ([0.1, np.nan], [0.1, 0.2], 0.5),
    ([0.1, 0.2], [0.1, 0.2], 0.0),
])
def test_error_refuses_bad_input(model, transistor, step):
    with pytest.raises(ValueError):
        model_error_pct(model, transistor, step)


def locked_state(corner, fcw=18):
    run_loop = loop.cold_start(corner, fcw, 0)
    logic = run_loop.logic
    return {"band": logic.band, "integral": logic.filter.integral, "g": logic.g, "alpha_n": logic.alpha_n,
            "gear_acq": 8, "gear_mid": 4, "rho_acq": 0}


def test_replay_starts_from_the_run_and_locks(corner):
    run = {"fcw": 18, "registers": locked_state(corner), "delays": {}, "offset_hz": 0.0, "samples": 40,
           "first_phi_ui": 0.3}
    rows = replay(corner, run)
    assert len(rows) == 40 and all(len(row) == 14 for row in rows)
    first = first_error_ui(rows)
    phis = [row[3] / p.UI for row in rows if row[1] == p.TRACK]
    print(f"first error {first:+.3f} UI, last {phis[-1]:+.4f} UI")
    assert first == pytest.approx(0.3, abs=0.05)
    assert abs(phis[-1]) < 2 * corner.tap_mean_s() * 4.5e9


def test_replay_follows_a_reference_step(corner):
    base = {"fcw": 18, "registers": locked_state(corner), "offset_hz": 0.0, "samples": 30, "start_phase_ui": 0.5}
    still = replay(corner, dict(base, delays={}))
    assert [row[1] for row in still[4:6]] == [p.REZERO, p.TRACK]
    stepped = replay(corner, dict(base, delays={cycle: 0.3 / 4.5e9 for cycle in range(10, 30)}))
    before = [row[3] for row in still[:10]]
    assert before == [row[3] for row in stepped[:10]]

    # Take the first of the two samples before feedback acts that the prediction left alone
    row = next(k for k in (10, 11) if not (still[k][12] or stepped[k][12]))
    jump = (stepped[row][3] - still[row][3]) / p.UI
    print(f"phase error jump at sample {row}: {jump:+.3f} UI")

    # A later reference edge finds the DCO further on, so the error falls
    assert jump == pytest.approx(-0.3, abs=0.06)


def test_replay_needs_its_fields(corner):
    with pytest.raises(ValueError):
        replay(corner, {"fcw": 18, "samples": 10})


def test_replay_takes_register_map_names(corner):
    state = locked_state(corner)
    by_map = {"CTRL": 0b0101, "BAND": state["band"], "I_LO": state["integral"] & 0xFFFF,
              "I_HI": state["integral"] >> 16 & 0xFFFF, "G": state["g"], "ALPHA_N": state["alpha_n"],
              "GEAR_ACQ": 8, "GEAR_MID": 4, "RHO_ACQ": 0}
    base = {"fcw": 18, "offset_hz": 1e6, "samples": 30, "start_phase_ui": 0.4, "delays": {}}
    ours = replay(corner, dict(base, registers=state))
    theirs = replay(corner, dict(base, registers=by_map))
    assert [row[3] for row in ours] == [row[3] for row in theirs]


def test_rezero_in_the_flip_waits_a_bounded_time(corner):
    """A DCO exactly on frequency whose sample sits in the flip window would hold a re-zero for ever."""
    run = {"fcw": 18, "registers": locked_state(corner), "offset_hz": 0.0, "samples": 30, "start_phase_ui": 0.2,
           "delays": {}}
    states = [row[1] for row in replay(corner, run)]
    waits = states.count(p.REZERO)
    print("samples in REZERO", waits)
    assert 1 < waits <= p.REZERO_WAITS + 1
    assert states[-1] == p.TRACK


def test_first_error_skips_a_waiting_rezero():
    def line(cycle, state, phi):
        return [cycle, state, 0, int(phi * p.UI), 0, 0, 1, 0, 0, 0, 0, 1, 0, 0]

    rows = [line(1, p.START, 0.0), line(2, p.REZERO, 0.9), line(3, p.REZERO, 0.25), line(4, p.TRACK, 0.2)]
    assert first_error_ui(rows) == pytest.approx(0.25, abs=1e-4)
    assert first_error_ui(rows[:2]) is None


def test_loop_disabled_holds_codes_in_rezero(corner):
    state = locked_state(corner)
    run = {"fcw": 18, "registers": dict(state, CTRL=0b0100), "offset_hz": 2e6, "samples": 20, "start_phase_ui": 0.5,
           "delays": {}}
    rows = replay(corner, run)
    running = [row for row in rows if row[1] not in (p.PARKED, p.START)]
    print("states", [row[1] for row in running], "fine", {row[8] for row in running})
    assert all(row[1] == p.REZERO for row in running)
    assert len({(row[8], row[9], row[10]) for row in running}) == 1
