"""Model controller against the logic, line by line"""

import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

import corner as corner_file
import loop

ROOT = Path(__file__).resolve().parents[1]
CORNER = ROOT / "tests" / "cases" / "model_corner.json"
COLUMNS = ("cycle", "state", "gear", "phi_e", "dt_r", "dt_f", "edges_off", "r_v", "fine", "band", "integral",
           "enable", "replaced", "locked")

# The logic's reset registers, so that a run needs no register write
RESET_REGISTERS = {"skew": 16, "flip": 8}
DEPTH = 1024

BENCH = """`timescale 1ps/1ps

module model_rtl_tb;

    localparam int DEPTH = {depth};

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sleep = 1'b1;
    logic        toggle = 1'b0;
    logic        write = 1'b0;
    logic [4:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic [47:0] tdc_q = '0;
    logic [4:0]  cnt_q = '0;
    logic [15:0] rdata;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [62:0] fine_pins;

    logic [47:0] words [DEPTH];
    logic [4:0]  counts [DEPTH];
    logic        sleeps [DEPTH];
    logic [21:0] writes [DEPTH];
    integer      trace;
    integer      samples;

    pll_ctrl dut (
        .clk_ref (clk), .rst_n (rst_n), .sleep (sleep), .reg_toggle (toggle), .reg_write (write),
        .reg_addr (addr), .reg_wdata (wdata), .reg_rdata (rdata), .tdc_q (tdc_q), .cnt_q (cnt_q),
        .dco_en (dco_en), .band_pins (band_pins), .fine_pins (fine_pins)
    );

    always #2000 clk = ~clk;

    // Present sample k after edge k, and write the line of edge k + 1 just before it. A
    // write toggled here is captured at edge k + 3.
    initial begin
        if (!$value$plusargs("samples=%d", samples) || samples > DEPTH)
            $fatal(1, "give +samples= up to %0d", DEPTH);
        $readmemh("words.hex", words);
        $readmemh("counts.hex", counts);
        $readmemh("sleeps.hex", sleeps);
        $readmemh("writes.hex", writes);
        trace = $fopen("trace.txt", "w");
        #3000 rst_n = 1'b1;
        for (int k = 0; k < samples; k++) begin
            tdc_q = words[k];
            cnt_q = counts[k];
            sleep = sleeps[k];
            if (writes[k][21]) begin
                write  = 1'b1;
                addr   = writes[k][20:16];
                wdata  = writes[k][15:0];
                toggle = !toggle;
            end
            #2900;
            $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\\n", k + 1,
                    dut.trace_state, dut.trace_gear, $signed(dut.trace_phi_e), $signed(dut.trace_dt_r),
                    $signed(dut.trace_dt_f), dut.trace_edges_off, dut.trace_r_v, dut.trace_fine,
                    dut.trace_band, $signed(dut.trace_integral), dut.trace_enable, dut.trace_replaced,
                    dut.trace_locked);
            #1100;
        end
        $fclose(trace);
        $finish;
    end

endmodule
"""


ADDRESSES = {"CTRL": 0x00, "FCW": 0x01, "BAND": 0x02, "FINE_SET": 0x03, "I_LO": 0x04, "I_HI": 0x05, "G": 0x06,
             "ALPHA_N": 0x07, "PHASE_OFFSET": 0x08, "SKEW": 0x09, "FLIP": 0x0A, "GEAR_ACQ": 0x0B, "GEAR_MID": 0x0C,
             "ALPHA_AM": 0x0D, "ALPHA_TRK": 0x0E, "RHO_ACQ": 0x0F, "RHO_MID": 0x10, "RHO_TRK": 0x11,
             "LOCK_WIN": 0x12, "BAND_STEP": 0x1A}


def scenario_run(corner, samples, asleep, writes=None, drift_at=None, phase=0.3, ramp=None):
    """Run the model with SLEEP high on the given samples and register writes before given samples.

    A ramp (first sample, last sample, temperature) moves the plant there in equal steps.

    A write before model sample s is captured at the logic's edge s + 1, so the logic's
    bench toggles it two samples earlier.
    """
    writes = writes or {}
    run = loop.Loop(corner, regs=RESET_REGISTERS, phase_ui=phase)
    sleeps, port = [], [0] * samples
    for cycle in range(samples):
        if cycle in writes:
            name, value = writes[cycle]
            run.logic.write(name, value)
            port[cycle - 2] = 1 << 21 | ADDRESSES[name] << 16 | value
        if cycle == drift_at:
            run.plant.set_temperature(loop.far_temperature(corner))
        if ramp and ramp[0] <= cycle <= ramp[1]:
            first, last, temp_c = ramp
            run.plant.set_temperature(corner.temp_c + (temp_c - corner.temp_c) * (cycle - first) / (last - first))
        run.step(sleep=cycle in asleep)
        sleeps.append(int(cycle in asleep))
    return run, sleeps, port


@pytest.fixture(scope="module")
def logic_bench(tmp_path_factory):
    """The logic and its replay bench, built once with Verilator.

    Icarus evaluates the loop filter's coefficient functions only when the gear changes,
    so there a written RHO_ACQ reaches the filter late, which synthesis would not do.
    """
    verilator = shutil.which("verilator")
    if not verilator:
        raise RuntimeError("verilator is needed to run the logic")
    folder = tmp_path_factory.mktemp("model_rtl_build")
    (folder / "model_rtl_tb.sv").write_text(BENCH.format(depth=DEPTH))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    print(f"building the logic from {len(sources)} files")
    build = subprocess.run([verilator, "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--top-module", "model_rtl_tb", "-o", "bench", "model_rtl_tb.sv"] + sources,
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise RuntimeError(f"verilator failed: {build.stderr[-2000:]}")
    return folder / "obj_dir" / "bench"


def logic_trace(bench, folder, run, sleeps, port):
    """Drive the logic with the model's samples and read its trace lines."""
    (folder / "words.hex").write_text("".join(f"{sample.word:012x}\n" for sample in run.samples))
    (folder / "counts.hex").write_text("".join(f"{sample.count:02x}\n" for sample in run.samples))
    (folder / "sleeps.hex").write_text("".join(f"{value:x}\n" for value in sleeps))
    (folder / "writes.hex").write_text("".join(f"{value:06x}\n" for value in port))
    result = subprocess.run([str(bench), f"+samples={len(run.samples)}"], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode:
        raise RuntimeError(f"the logic bench failed: {(result.stdout + result.stderr)[-2000:]}")
    lines = [[int(word) for word in line.split()] for line in (folder / "trace.txt").read_text().splitlines()]
    if len(lines) != len(run.samples):
        raise RuntimeError(f"the logic wrote {len(lines)} lines for {len(run.samples)} samples")
    return lines


def locked_codes(corner):
    """Codes of a lock at FCW 18, as a bench would preset them."""
    logic = loop.cold_start(corner, 18, 0).logic
    integral = logic.filter.integral & 0xFFFFFFFF
    return [("CTRL", 0b101), ("BAND", logic.band), ("I_LO", integral & 0xFFFF), ("I_HI", integral >> 16),
            ("G", logic.g), ("ALPHA_N", logic.alpha_n), ("GEAR_ACQ", 8), ("GEAR_MID", 4), ("RHO_ACQ", 0)]


def codes_a_band_low(corner):
    """Codes of the same lock one band lower, with I moved by the calibrated band step."""
    logic = loop.cold_start(corner, 18, 0).logic
    integral = (logic.filter.integral + logic.band_step) & 0xFFFFFFFF
    return [("CTRL", 0b101), ("BAND", logic.band - 1), ("I_LO", integral & 0xFFFF), ("I_HI", integral >> 16),
            ("G", logic.g), ("ALPHA_N", logic.alpha_n), ("BAND_STEP", logic.band_step), ("GEAR_ACQ", 8),
            ("GEAR_MID", 4), ("RHO_ACQ", 0)]


def scenarios(corner):
    """Cold start, standby and wake; new and known words; the loop bench's preset wake; a failed search;
    a loss of lock and a band hop in tracking."""
    yield "cold start, drift in standby and wake", dict(samples=440, asleep=set(range(340, 346)), drift_at=343)
    yield "retune to a new word and back", dict(samples=1000, asleep=set(),
                                                writes={300: ("FCW", 15), 620: ("FCW", 18), 720: ("CTRL", 0b1001),
                                                        740: ("FCW", 15)})
    presets = {3 * k + 2: write for k, write in enumerate(locked_codes(corner))}
    yield "preset codes with CAL_BYPASS", dict(samples=120, asleep=set(range(0, 40)), writes=presets)
    slow = replace(corner, period_top_s=260e-12)
    yield "target out of range", dict(samples=200, asleep=set(), corner=slow)
    yield "drift while tracking", dict(samples=600, asleep=set(), drift_at=320)
    fast = replace(corner, tap_s=[tap * 5 / 8 for tap in corner.tap_s], skew_taps=corner.skew_taps * 8 / 5,
                   retimer_instant_s=0.0, temp_c=0.0)
    yield "5 ps taps at FCW 13, standby and wake", dict(samples=700, asleep=set(range(16)) | set(range(420, 426)),
                                                       writes={2: ("FCW", 13)}, drift_at=423, corner=fast)
    slow = replace(corner, tap_s=[tap * 14 / 8 for tap in corner.tap_s], skew_taps=corner.skew_taps * 8 / 14,
                   retimer_instant_s=0.0, temp_c=100.0)
    yield "14 ps taps at every word", dict(samples=1000, asleep=set(range(16)), phase=0.7, corner=slow,
                                           writes={2: ("FCW", 15), 300: ("FCW", 19), 400: ("FCW", 12),
                                                   700: ("FCW", 16)})
    presets = {3 * k + 2: write for k, write in enumerate(locked_codes(corner))}
    yield "preset codes on frequency in the flip window", dict(samples=80, asleep=set(range(0, 40)),
                                                              writes=presets, phase=0.2)
    # Six times the calibrated step is wider than the fine window, so the wake hop must not turn back
    yield "band step wider than the fine window, standby and wake", dict(samples=440, asleep=set(range(340, 346)),
                                                                         writes={330: ("BAND_STEP", 53248)},
                                                                         drift_at=343)
    # A ramp of 5 C pushes FINE of the band below the lock to its limit, so the loop hops and trims I
    presets = {3 * k + 2: write for k, write in enumerate(codes_a_band_low(corner))}
    yield "tracking hop on a ramp", dict(samples=700, asleep=set(range(0, 40)), writes=presets,
                                         ramp=(150, 650, corner.temp_c + 5))


@pytest.fixture(scope="module", params=range(10),
                ids=["wake", "retune", "bypass", "fail", "drift", "fast", "slow", "waiting", "wide", "hop"])
def traces(request, tmp_path_factory, logic_bench):
    corner = corner_file.read(CORNER)
    name, settings = list(scenarios(corner))[request.param]
    settings = dict(settings)
    run, sleeps, port = scenario_run(settings.pop("corner", corner), **settings)
    lines = logic_trace(logic_bench, tmp_path_factory.mktemp("model_rtl"), run, sleeps, port)
    return name, run.rows, lines


def test_model_matches_logic_line_by_line(traces):
    name, rows, lines = traces
    states = sorted({row[1] for row in rows})
    print(f"{name}: states {states}, locked at the end {rows[-1][13]}")
    mismatches = [(row, line) for row, line in zip(rows, lines) if row != line]
    for row, line in mismatches[:5]:
        columns = [column for column, a, b in zip(COLUMNS, row, line) if a != b]
        print(f"cycle {row[0]}: {', '.join(columns)}\n  model {row}\n  logic {line}")
    print(f"{len(rows) - len(mismatches)} of {len(rows)} lines agree")
    assert not mismatches


def test_scenarios_reach_their_states(traces):
    name, rows, _ = traces
    states = {row[1] for row in rows}
    wanted = {"cold start, drift in standby and wake": {3, 4, 5, 6, 7, 9},
              "retune to a new word and back": {3, 4, 5, 6, 7}, "preset codes with CAL_BYPASS": {2, 7},
              "target out of range": {3, 4, 8}, "drift while tracking": {6, 7, 9},
              "5 ps taps at FCW 13, standby and wake": {3, 4, 5, 6, 7, 9},
              "14 ps taps at every word": {3, 4, 5, 7}, "preset codes on frequency in the flip window": {2, 7},
              "band step wider than the fine window, standby and wake": {3, 4, 5, 6, 7, 9},
              "tracking hop on a ramp": {2, 7}}
    print(name, sorted(states))
    assert wanted[name] <= states


def test_wide_band_step_ends_hop_after_one_band(logic_bench, tmp_path):
    """The one hop up leaves FINE below 8 with err positive, where a hop down would undo it."""
    corner = corner_file.read(CORNER)
    name, settings = list(scenarios(corner))[8]
    run, sleeps, port = scenario_run(corner, **settings)
    lines = logic_trace(logic_bench, tmp_path, run, sleeps, port)
    for source, rows in (("model", run.rows), ("logic", lines)):
        hop = [row for row in rows if row[1] == 9]
        count = [row for row in rows if row[1] == 6]
        print(f"{source}: {len(count)} COUNT lines, HOP bands {[row[9] for row in hop]}, "
              f"FINE {rows[rows.index(hop[-1]) + 1][8]} after it")
        assert len(hop) == 2
        assert hop[0][9] == count[-1][9] + 1 and hop[1][9] == hop[0][9]
        assert rows[rows.index(hop[-1]) + 1][8] == 0
