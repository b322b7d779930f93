"""Measurements and parsers of the logic bench"""

import importlib.util
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
sys.path.insert(0, str(ROOT / "model"))

import input_paths  # noqa: E402
import measure  # noqa: E402

# Load the runner by path, because model/ has a run.py of its own
spec = importlib.util.spec_from_file_location("logic_run", ROOT / "tb" / "cocotb" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)
from corner import read  # noqa: E402
from plant import Dco  # noqa: E402

UI = 65536


def edge(cycle, phase, locked=1, **fields):
    values = dict(state=7, gear=2, phi_e=0, dt_r=0, dt_f=0, edges_off=1, r_v=0, fine=32, band=64, integral=0,
                  enable=1, replaced=0, locked=locked)
    values.update(fields)
    return measure.Edge(cycle, phase_ui=phase, **values)


def locked_run(fcw, count, lock_from, point=0.6, slip=0.0, locked_from=None):
    """Edges whose DCO phase sits at the lock point from lock_from on, advancing fcw + slip a cycle."""
    locked_from = lock_from if locked_from is None else locked_from
    edges = []
    phase = 0.0
    for cycle in range(count):
        if cycle < lock_from:
            phase += fcw + 0.37
        else:
            phase += fcw + slip
            if cycle == lock_from:
                phase = round(phase) + point
        edges.append(edge(cycle, phase, locked=int(cycle >= locked_from)))
    return edges


# Codes and phases
def test_thermometer_reads_the_fine_word():
    assert measure.thermometer(0, 63) == 63
    assert measure.thermometer((1 << 63) - 1, 63) == 0
    assert measure.thermometer((1 << 31) - 1, 63) == 32
    assert measure.thermometer(0b111, 63) == 60


def test_thermometer_refuses_a_broken_code():
    assert measure.thermometer(0b101, 63) is None
    assert measure.thermometer(0b110, 63) is None
    assert measure.thermometer(1 << 63, 63) is None


def test_band_word_inverts_the_pins():
    assert measure.band_word(~64 & 0x7F) == 64
    assert measure.band_word(0x7F) == 0
    assert measure.band_word(0x7E) == 1


def test_tdc_step_at_fcw_18():
    assert measure.tdc_step_ui(8e-12, 18) == pytest.approx(0.036)
    assert measure.tdc_step_ui(14e-12, 12) == pytest.approx(0.042)


def test_phase_error_wraps_and_keeps_its_sign():
    assert measure.phase_error_ui(10.5, 0.6) == pytest.approx(0.1)
    assert measure.phase_error_ui(10.7, 0.6) == pytest.approx(-0.1)
    assert measure.phase_error_ui(10.05, 0.95) == pytest.approx(-0.1)
    assert measure.phase_error_ui(3.95, 0.05) == pytest.approx(0.1)


def test_lock_point_takes_the_signed_offset():
    assert measure.lock_point_ui(0) == pytest.approx(0.6, abs=1e-5)
    assert measure.lock_point_ui(0x2000) == pytest.approx(0.725, abs=1e-5)
    assert measure.lock_point_ui(0xE000) == pytest.approx(0.475, abs=1e-5)


def test_ckr_is_the_second_falling_edge_after_the_instant():
    corner = read(ROOT / "tests" / "cases" / "model_corner.json")
    dco = Dco(corner, phase_ui=0.0)
    dco.advance(0.0, 4e9)
    assert measure.ckr_time_ps(dco, 60e-12, 0) == 375
    assert measure.ckr_time_ps(dco, 130e-12, 0) == 625
    dco.advance(1e-9, 0.0)
    assert measure.ckr_time_ps(dco, 60e-12, 1000) is None


# Lock
def test_lock_cycles_finds_the_first_locked_edge():
    """Edge 60 lands on the lock point, and edge 61 is the first to advance by FCW from there."""
    step = measure.tdc_step_ui(8e-12, 18)
    edges = locked_run(18, 200, 60)
    assert measure.lock_cycles(edges, 10, 18, step, 0.6, 48) == 51


def test_lock_cycles_needs_the_status_too():
    step = measure.tdc_step_ui(8e-12, 18)
    edges = locked_run(18, 200, 60, locked_from=90)
    assert measure.lock_cycles(edges, 10, 18, step, 0.6, 48) == 80


def test_lock_at_the_word_below_is_no_lock():
    """A DCO at 17 x 250 MHz whose fraction sits at the lock point (review R3)."""
    step = measure.tdc_step_ui(8e-12, 18)
    edges = locked_run(18, 200, 60, slip=-1.0)
    assert measure.lock_cycles(edges, 0, 18, step, 0.6, 48) is None


def test_lock_off_its_point_or_too_short_is_no_lock():
    step = measure.tdc_step_ui(8e-12, 18)
    assert measure.lock_cycles(locked_run(18, 200, 60, point=0.7), 0, 18, step, 0.6, 48) is None
    assert measure.lock_cycles(locked_run(18, 100, 60), 0, 18, step, 0.6, 48) is None
    edges = locked_run(18, 200, 60)
    edges[150] = replace(edges[150], locked=0)
    assert measure.lock_cycles(edges, 0, 18, step, 0.6, 48) == 151
    edges[150] = replace(edges[150], locked=1, phase_ui=edges[150].phase_ui + 1)
    assert measure.lock_cycles(edges, 0, 18, step, 0.6, 48) == 152


def test_lock_window_is_two_steps():
    step = measure.tdc_step_ui(8e-12, 18)
    inside = locked_run(18, 200, 60, point=0.6 + 1.9 * step)
    outside = locked_run(18, 200, 60, point=0.6 - 2.1 * step)
    assert measure.lock_cycles(inside, 0, 18, step, 0.6, 48) == 61
    assert measure.lock_cycles(outside, 0, 18, step, 0.6, 48) is None


# Gear shifts
ALPHAS = (72, 64, 54)
RHOS = (64, 48, 24)


def shift(phi, rescale, old=0, new=1, band=(64, 64)):
    integral = 1000000
    added = round(RHOS[new] * phi / 4096) + (round((ALPHAS[old] - ALPHAS[new]) * phi / 256) if rescale else 0)
    return [edge(10, 0.0, gear=old, integral=integral, band=band[0]),
            edge(11, 0.0, gear=new, phi_e=phi, integral=integral + added, band=band[1])]


def test_gear_jump_is_nil_with_the_rescale():
    for phi in (int(0.3 * UI), int(-0.2 * UI)):
        jumps = measure.gear_jumps(shift(phi, True), ALPHAS, RHOS)
        assert len(jumps) == 1 and abs(jumps[0][1]) <= 1.0


def test_gear_jump_without_the_rescale():
    phi = int(0.3 * UI)
    _, jump, _ = measure.gear_jumps(shift(phi, False), ALPHAS, RHOS)[0]
    assert jump == pytest.approx(-(ALPHAS[0] - ALPHAS[1]) * phi / 256, abs=1.0)
    _, jump, _ = measure.gear_jumps(shift(-phi, False, old=1, new=2), ALPHAS, RHOS)[0]
    assert jump == pytest.approx((ALPHAS[1] - ALPHAS[2]) * phi / 256, abs=1.0)


def test_gear_jumps_skip_steps_without_a_shift_or_with_a_hop():
    assert measure.gear_jumps(shift(int(0.3 * UI), False, old=2, new=2), ALPHAS, RHOS) == []
    assert measure.gear_jumps(shift(int(0.3 * UI), False, band=(64, 65)), ALPHAS, RHOS) == []
    rezero = shift(int(0.3 * UI), False)
    rezero[0] = replace(rezero[0], state=2)
    assert measure.gear_jumps(rezero, ALPHAS, RHOS) == []


# Parking
def test_steady_codes_flags_a_move_while_parked():
    edges = [measure.Edge(k, 0, 0, 0, 0, 0, 1, 0, 32, 64, 0, 0, 0, 0, pin_band=64, pin_fine=32, pin_enable=0)
             for k in range(4)]
    assert measure.steady_codes(edges) == []
    edges[2] = replace(edges[2], pin_fine=31)
    assert [cycle for cycle, _ in measure.steady_codes(edges)] == [2, 3]
    edges[2] = replace(edges[2], pin_enable=1)
    assert measure.steady_codes(edges) == []


def test_edges_after_counts_to_the_enable_change():
    times = [1000, 5000, 9000, 13000, 17000]
    assert measure.edges_after(3000, times, [1, 1, 1, 0, 0], 0) == 3
    assert measure.edges_after(1000, times, [1, 1, 1, 0, 0], 0) == 3
    assert measure.edges_after(3000, times, [1, 1, 0, 0, 0], 0) == 2
    assert measure.edges_after(3000, times, [1, 1, 1, 1, 1], 0) is None


def test_edge_after_counts_edges_after_the_change():
    times = [1000, 5000, 9000, 13000]
    assert measure.edge_after(3000, times, 1) == 1
    assert measure.edge_after(3000, times, 3) == 3
    assert measure.edge_after(5000, times, 1) == 2
    assert measure.edge_after(3000, times, 4) is None


# Bench output
def test_unknown_outputs_read_from_the_reset_log():
    text = "in reset: 0 unknown output bits\nunknown_outputs = 3\n"
    assert measure.read_unknown_outputs(text) == 3
    assert measure.read_unknown_outputs("unknown_outputs = 0\nunknown_outputs = 5\n") == 5


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = 2x\n", "reset_test failed\n"])
def test_unknown_outputs_missing_or_garbled(text):
    assert measure.read_unknown_outputs(text) is None


def record(name, oks, finished=True):
    return {"case": name, "finished": finished,
            "checks": [{"name": f"check {k}", "ok": ok, "detail": "d"} for k, ok in enumerate(oks)]}


def test_summary_counts_failed_checks_and_cases_run():
    results = {"a": record("a", [True, True]), "b": record("b", [True, False, False])}
    lines, failures, cases = measure.summarise(["a", "b"], results, {"a": True, "b": False})
    assert (failures, cases) == (2, 2)
    assert lines[0].startswith("PASS a") and lines[1].startswith("FAIL b")


def test_summary_fails_a_case_that_did_not_run_or_stopped():
    results = {"a": record("a", [True], finished=False), "c": record("c", [True])}
    lines, failures, cases = measure.summarise(["a", "b", "c"], results, {"a": False, "c": False})
    assert failures == 3 and cases == 1
    assert "stopped" in lines[0] and "did not run" in lines[1] and "cocotb failed" in lines[2]


def test_summary_of_no_results_fails_every_case():
    _, failures, cases = measure.summarise(["a", "b"], {}, {})
    assert (failures, cases) == (2, 0)


def test_verdicts_from_results_xml(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="good" classname="test_logic"/>'
                    '<testcase name="bad" classname="test_logic"><failure message="x"/></testcase>'
                    '</testsuite></testsuites>')
    assert run.read_verdicts(path) == {"good": True, "bad": False}
    assert run.read_verdicts(tmp_path / "none.xml") == {}
    path.write_text("<testsuites><testcase")
    assert run.read_verdicts(path) == {}


def test_runner_lists_every_case_of_the_module():
    text = (ROOT / "tb" / "cocotb" / "test_logic.py").read_text()
    defined = re.findall(r"@case\([^)]*\)\nasync def (\w+)\(bench\)", text)
    assert sorted(defined) == sorted(run.CASES)
    assert len(run.CASES) == len(set(run.CASES))


# Paths from the tile inputs
PATHS_MODULE = """
module paths_top (input logic clk, rst_n, sleep, reg_toggle, input logic [47:0] tdc_q, input logic [4:0] cnt_q,
                  output logic [7:0] state);
    logic sleep_meta, asleep, toggle_meta, toggle_sync, toggle_seen;
    logic [47:0] tdc_sample;
    logic [4:0] cnt_sample;
    always_ff @(SAMPLE_EDGE clk or negedge rst_n)
        if (!rst_n) begin tdc_sample <= '0; cnt_sample <= '0; end
        else begin tdc_sample <= tdc_q; cnt_sample <= cnt_q; end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sleep_meta <= 1; asleep <= 1; toggle_meta <= 0; toggle_sync <= 0; toggle_seen <= 0; state <= '0;
        end else begin
            sleep_meta <= sleep; asleep <= SECOND_STAGE;
            toggle_meta <= reg_toggle; toggle_sync <= toggle_meta; toggle_seen <= toggle_sync;
            if (STATE_GUARD && toggle_sync != toggle_seen) state <= tdc_sample[7:0] ^ {3'd0, cnt_sample};
        end
endmodule
"""


def paths_of(tmp_path, **changes):
    text = PATHS_MODULE
    for key, value in dict(dict(SAMPLE_EDGE="negedge", SECOND_STAGE="sleep_meta", STATE_GUARD="!asleep"),
                           **changes).items():
        text = text.replace(key, value)
    source = tmp_path / "paths_top.sv"
    source.write_text(text)
    result = input_paths.check([source], top="paths_top", log_path=tmp_path / "yosys.log")
    assert result is not None, (tmp_path / "yosys.log").read_text()[-2000:]
    return [rule for rule, _ in result[0]]


def test_input_paths_of_a_sound_design(tmp_path):
    assert paths_of(tmp_path) == []


def test_input_paths_find_a_one_flop_synchroniser(tmp_path):
    assert paths_of(tmp_path, SECOND_STAGE="sleep") == ["SLEEP passes a two-flop synchroniser before any other flop"]


def test_input_paths_find_a_toggle_synchronised_once(tmp_path):
    assert paths_of(tmp_path, **{"toggle_sync <= toggle_meta": "toggle_sync <= reg_toggle"}) == [
        "REG_TOGGLE passes a two-flop synchroniser before any other flop"]


def test_input_paths_find_sleep_at_a_state_flop(tmp_path):
    assert paths_of(tmp_path, STATE_GUARD="!sleep") == ["SLEEP passes a two-flop synchroniser before any other flop"]


def test_input_paths_find_a_rising_edge_capture(tmp_path):
    assert paths_of(tmp_path, SAMPLE_EDGE="posedge") == ["TDC_Q is captured on the falling edge only",
                                                         "CNT_Q is captured on the falling edge only"]


def test_input_paths_parse_needs_every_mark():
    text = "\n".join(f"{input_paths.MARK}{name}" for name in input_paths.QUERIES)
    assert input_paths.parse(text, "top") is None
    found = input_paths.parse(text + f"\n{input_paths.MARK}end\n", "top")
    assert found["sleep_first"] == []


# Stand-in corners
def test_stand_in_range_corners():
    narrow = read(ROOT / "tests" / "cases" / "logic_narrow.json")
    top = read(ROOT / "tests" / "cases" / "logic_top.json")
    assert narrow.fine_units == top.fine_units == 127
    assert narrow.frequency_hz(127, 127) < 4.5e9
    assert top.frequency_hz(125, 127) < 4.5e9 < top.frequency_hz(127, 127)


def test_runner_fails_without_icarus(tmp_path):
    """With no iverilog on the path the bench prints failing figures and exits non-zero."""
    environment = {"PATH": str(tmp_path), "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "cocotb" / "run.py"), "--folder", str(tmp_path),
                             "--case", "gear_shift"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "failures = 2" in result.stdout
    assert "cases = 0" in result.stdout
    assert f"unknown_outputs = {run.OUTPUT_BITS}" in result.stdout
