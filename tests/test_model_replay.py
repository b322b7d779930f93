"""Model replay and agreement metric tests"""

from pathlib import Path

import numpy as np
import pytest

import corner as corner_file
import loop
import params as p
from replay import first_error_ui, fit_loop_gain, gain_error_pct, linear_phase, model_error_pct, replay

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


ALPHA = 27 / 128
RHO = 3 / 512


def test_linear_phase_by_hand():
    print("a correction lands two samples after its own, and the drift adds every cycle")
    phase = linear_phase(0.1, 0.5, 0.01, 0.25, 0.0, 1.0, 5)
    expected = [0.1, 0.61, 0.62 - 0.025, 0.605 - 0.1525, 0.4525 + 0.01 - 0.25 * 0.595]
    assert phase == pytest.approx(expected, abs=1e-12)


def test_linear_phase_integral_path():
    phase = linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.0, 4)
    assert phase[3] == pytest.approx(0.6 - (ALPHA + RHO) * 0.6)
    phase = linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.0, 5)
    assert phase[4] == pytest.approx(phase[3] - (ALPHA * 0.6 + 2 * RHO * 0.6))


def quantised(phase, step=0.039, offset=0.0145):
    return offset + step * np.round((np.asarray(phase) - offset) / step)


def test_gain_error_in_both_orders():
    print("model 0.8 against transistors 1.0 reads 20 %, and model 1.0 against transistors 0.8 reads 25 %")
    slow = linear_phase(0.0145, 0.6, 0.004, ALPHA, RHO, 0.8, 13)
    nominal = linear_phase(0.0145, 0.6, 0.004, ALPHA, RHO, 1.0, 13)
    gains = [fit_loop_gain(phases, 0.6, 0.004, ALPHA, RHO) for phases in (slow, nominal)]
    assert gain_error_pct(gains[0], gains[1]) == pytest.approx(20.0, abs=1.0)
    assert gain_error_pct(gains[1], gains[0]) == pytest.approx(25.0, abs=1.0)


def test_gain_error_of_sequences_read_in_tdc_steps():
    print("the same sequences rounded to 0.039 UI TDC steps stay within 2 points")
    slow = quantised(linear_phase(0.0145, 0.6, 0.004, ALPHA, RHO, 0.8, 13))
    nominal = quantised(linear_phase(0.0145, 0.6, 0.004, ALPHA, RHO, 1.0, 13))
    gains = [fit_loop_gain(phases, 0.6, 0.004, ALPHA, RHO) for phases in (slow, nominal)]
    print(f"fitted gains {gains[0]:.3f} and {gains[1]:.3f}")
    assert gain_error_pct(gains[0], gains[1]) == pytest.approx(20.0, abs=2.0)
    assert gain_error_pct(gains[1], gains[0]) == pytest.approx(25.0, abs=2.0)


def test_fit_reads_the_gain_exactly_with_the_drift_given():
    for gain in (0.5, 1.0, 1.5):
        phase = linear_phase(-0.03, 0.55, -0.012, ALPHA, RHO, gain, 13)
        assert fit_loop_gain(phase, 0.55, -0.012, ALPHA, RHO) == pytest.approx(gain, rel=1e-6)


def test_fit_leaves_out_the_fixed_samples():
    phase = linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.2, 13)
    phase[1:3] += 0.3
    assert fit_loop_gain(phase, 0.6, 0.0, ALPHA, RHO) == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("phase, step", [
    (linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.0, 6), 0.6),
    (np.append(linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.0, 12), np.nan), 0.6),
    (np.append(linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.0, 12), np.inf), 0.6),
    (linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.0, 13), 0.0),
    (linear_phase(0.0, 0.6, 0.0, ALPHA, RHO, 1.0, 13).reshape(1, 13), 0.6),
    (np.r_[0.0, np.full(12, 0.6)], 0.6),
])
def test_fit_refuses_bad_input(phase, step):
    with pytest.raises(ValueError):
        fit_loop_gain(phase, step, 0.0, ALPHA, RHO)


def test_gain_error_refuses_bad_gains():
    for model, transistor in ((1.0, 0.0), (np.nan, 1.0), (1.0, -0.5)):
        with pytest.raises(ValueError):
            gain_error_pct(model, transistor)


def tracking_sequence(corner, g_scale, step=0.6, count=13):
    registers = dict(locked_state(corner), gear_acq=0, gear_mid=0)
    # Scale the integral against G, so that the preset fine code holds
    registers["g"] = int(round(registers["g"] * g_scale))
    registers["integral"] = int(round(registers["integral"] / g_scale))
    run = {"fcw": 18, "registers": registers, "delays": {}, "offset_hz": 0.0, "samples": 40,
           "first_phi_ui": 0.0}
    rows = replay(corner, run)
    first = next(k for k, (row, after) in enumerate(zip(rows, rows[1:]))
                 if row[1] == p.REZERO and row[11] and after[1] != p.REZERO)
    run["delays"] = {cycle: -step / 4.5e9 for cycle in range(first + 1, first + count)}
    run["samples"] = first + count
    rows = replay(corner, run)
    return np.array([row[3] / p.UI for row in rows[first:first + count]])


def test_fit_of_the_model_in_the_tracking_gear(corner):
    print("the model's own loop reads a gain near 1, and with G at 0.8 of its value a gain near 0.8")
    nominal = fit_loop_gain(tracking_sequence(corner, 1.0), 0.6, 0.0, ALPHA, RHO)
    slow = fit_loop_gain(tracking_sequence(corner, 0.8), 0.6, 0.0, ALPHA, RHO)
    print(f"fitted gains {nominal:.3f} and {slow:.3f}")
    assert nominal == pytest.approx(1.0, abs=0.1)
    assert gain_error_pct(slow, nominal) == pytest.approx(20.0, abs=5.0)
