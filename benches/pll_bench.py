"""Closed-loop bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import behavioural
import loop_deck
import loop_measure
import waveform

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["dco", "counter", "tdc", "retimer", "refbuf", "outbuf"]
FCW = 18
F_TARGET = FCW * loop_deck.F_REF
SPICEINIT = "set num_threads=1\nosdi {osdi}\n"


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"pll_bench: {', '.join(missing)} not set; run it through signoff")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])


def log(text):
    print(f"# {text}", flush=True)


def split_subcircuits(text):
    """Subcircuit bodies by name, from .subckt to its .ends."""
    found = {}
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.S | re.M | re.I)
    for match in pattern.finditer(text):
        found[match.group(1).lower()] = match.group(0)
    return found


def ngspice(deck_path, folder, expect_stop):
    """Run one deck in its folder, and fail unless it reached its stop time."""
    osdi = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"{deck_path.name}: ngspice exit {result.returncode}; see {log_path}")
    stops = re.findall(r"^# stop_time (\S+)", text, re.M)
    # ngspice echoes six digits, so allow for its rounding
    if not stops or float(stops[-1]) < expect_stop * (1 - 1e-5):
        raise RuntimeError(f"{deck_path.name}: run stopped before {expect_stop:.4g} s; see {log_path}")
    return text


def build_logic(folder):
    """Verilate the controller into a d_cosim library in the run folder."""
    build = folder / "logic"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir()
    # vlnggen names the library after the first .v file it is given
    (build / "pll_cosim.v").symlink_to(ROOT / "benches" / "cosim" / "pll_cosim.sv")
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    script = "/usr/local/share/ngspice/scripts/vlnggen"
    arguments = ["pll_cosim.v"] + sources
    log_path = build / "vlnggen.log"
    with open(log_path, "w") as handle:
        subprocess.run(["ngspice", "--", script] + arguments, cwd=build, stdout=handle,
                       stderr=subprocess.STDOUT)
    library = build / "pll_cosim.so"
    if not library.exists():
        raise RuntimeError(f"the controller did not build; see {log_path}")
    return library


def phase_at(rows, edge):
    """Phase error in UI of reference edge `edge`, logged by the controller one edge later."""
    found = rows[rows[:, 0] == edge + 1]
    if found.size == 0:
        raise RuntimeError(f"trace has no phase sample for reference edge {edge}")
    return found[0, 2] / PHI_SCALE


def read_trace(path):
    """Rows of the controller's trace: cycle, gear, phi_e, dt_r, dt_f, off, r_v, fine, band, integral, enable."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 11:
            raise ValueError(f"{path}: unexpected trace line '{line}'")
        rows.append([int(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: empty trace")
    return np.array(rows)


PHI_SCALE = 2.0 ** 16


def code_sources(band_word, fine_word, vdd):
    """Static code pins through a logic-like source impedance; capacitors in = 1."""
    band_in = 127 - band_word
    fine_in = 63 - fine_word
    lines = []
    for k in range(7):
        level = vdd if (band_in >> k) & 1 else 0.0
        lines.append(f"Vband{k} band{k}_source 0 {level:.4f}\nRband{k} band{k}_source BAND{k} 2k")
    for k in range(63):
        level = vdd if k < fine_in else 0.0
        lines.append(f"Vfine{k} fine{k}_source 0 {level:.4f}\nRfine{k} fine{k}_source FINE{k} 2k")
    return "\n".join(lines)


def dco_frequency(corner, cells_path, folder, band_word, fine_word, stop=2.6e-9):
    """Frequency of the DCO at one code, with the output buffer, counter and retimer as its loads."""
    name = f"dco_b{band_word}_f{fine_word}"
    data = f"{name}.txt"
    pins = " ".join(["VDD VSS DCO_EN"] + [f"BAND{k}" for k in range(7)] + [f"FINE{k}" for k in range(63)]
                    + ["DCO_O DCO_C DCO_T DCO_R"])
    text = f"""DCO at one code
.include {corner.header}
.include {cells_path}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Venable enable_source 0 pwl(0 0 100p 0 115p {{vdd}})
Renable enable_source DCO_EN 2k
{code_sources(band_word, fine_word, corner.vdd)}
xdco {pins} dco
xoutbuf VDD VSS DCO_O CLK_OUT outbuf
Cspine CLK_OUT VSS {{60f*cap_scale}}
xcounter VDD VSS DCO_C ckr count0 count1 count2 count3 count4 counter
Vckr ckr 0 0
xretimer VDD VSS fref_r DCO_R ckr_unused retimer
Vfref_r fref_r 0 0
* TDC input stand-in
Nload_p tdc_in DCO_T VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0
Nload_n tdc_in DCO_T VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Cload tdc_in VSS {{1f*cap_scale}}
.tran 1p {stop:.4e} 0 3p
.options method=trap rshunt=1e9
.control
run
let last_time = time[length(time) - 1]
echo "# stop_time $&last_time"
wrdata {data} v(DCO_T)
.endc
.end
"""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    ngspice(deck_path, folder, stop)
    wave = waveform.read_wrdata(folder / data, ["dco_t"])
    return waveform.frequency(wave["time"], wave["dco_t"], corner.vdd / 2, skip=2, t_start=0.2e-9)


def choose_band(corner, cells_path, folder):
    """Binary search for the band whose middle fine code lies nearest the target, then its fine gain."""
    low, high = 0, 127
    while low < high:
        middle = (low + high) // 2
        frequency = dco_frequency(corner, cells_path, folder, middle, 32)
        log(f"band {middle}, fine 32: {frequency / 1e9:.4f} GHz")
        if frequency < F_TARGET:
            low = middle + 1
        else:
            high = middle
    candidates = {}
    for band in sorted({max(low - 1, 0), low}):
        bottom = dco_frequency(corner, cells_path, folder, band, 0)
        top = dco_frequency(corner, cells_path, folder, band, 63)
        log(f"band {band}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz")
        candidates[band] = (bottom, top)
    best = min(candidates, key=lambda band: abs(sum(candidates[band]) / 2 - F_TARGET))
    bottom, top = candidates[best]
    if not bottom < F_TARGET < top:
        raise RuntimeError(f"no band covers {F_TARGET / 1e9} GHz at fine 0 to 63")
    gain = (top - bottom) / 63
    word = int(round((F_TARGET - bottom) / gain))
    return best, word, gain


def run_block_deck(corner, cells_path, folder, name, body, stop, probes):
    """One short transient of a block at the corner; returns the probed waveforms."""
    data = f"{name}.txt"
    text = f"""{name}
.include {corner.header}
.include {cells_path}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
{body}
.tran 0.5p {stop:.4e} 0 2p
.options method=trap rshunt=1e9
.control
run
let last_time = time[length(time) - 1]
echo "# stop_time $&last_time"
wrdata {data} {' '.join(f'v({probe})' for probe in probes)}
.endc
.end
"""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    ngspice(deck_path, folder, stop)
    return waveform.read_wrdata(folder / data, probes)


def measure_tap(corner, cells_path):
    """Mean TDC tap from the delay line's first and last tap, rising and falling edges averaged."""
    outputs = " ".join(f"TDC_Q{k}" for k in range(48))
    loads = "\n".join(f"Cq{k} TDC_Q{k} VSS {{0.2f*cap_scale}}" for k in range(48))
    body = f"""Vedge edge_source 0 pwl(0 0 100p 0 120p {{vdd}} 700p {{vdd}} 720p 0)
Ndrive_p drive edge_source VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0
Ndrive_n drive edge_source VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Ndco_p DCO_T drive VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0
Ndco_n DCO_T drive VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Vclock FREF_T 0 0
xtdc VDD VSS DCO_T FREF_T {outputs} tdc
{loads}"""
    wave = run_block_deck(corner, cells_path, corner.folder, "tdc_taps", body, 1.3e-9,
                          ["xtdc.tap0", "xtdc.tap47"])
    level = corner.vdd / 2
    delays = []
    for rising in (True, False):
        first = waveform.crossings(wave["time"], wave["xtdc.tap0"], level, rising)
        last = waveform.crossings(wave["time"], wave["xtdc.tap47"], level, rising)
        if first.size != 1 or last.size != 1:
            raise RuntimeError("tap measurement: the edge did not pass the delay line once")
        delays.append((last[0] - first[0]) / 47)
    return float(np.mean(delays))


def measure_skew(corner, cells_path):
    """FREF_R after FREF_T at the reference buffer's outputs, with the retimer and a TDC clock input as loads."""
    body = """Vref ref_source 0 pwl(0 0 200p 0 367p {vdd} 2.2n {vdd} 2.367n 0)
Rref ref_source FREF_IN 50
xrefbuf VDD VSS FREF_IN FREF_L FREF_T FREF_R refbuf
Cclock FREF_L VSS {1f*cap_scale}
Ntdc_p tdc_clock FREF_T VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0
Ntdc_n tdc_clock FREF_T VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Ctdc tdc_clock VSS {6f*cap_scale}
Vdco DCO_R 0 0
xretimer VDD VSS FREF_R DCO_R CKR retimer"""
    wave = run_block_deck(corner, cells_path, corner.folder, "refbuf_skew", body, 1.2e-9, ["FREF_T", "FREF_R"])
    level = corner.vdd / 2
    tdc_edge = waveform.crossings(wave["time"], wave["FREF_T"], level, True)
    retimer_edge = waveform.crossings(wave["time"], wave["FREF_R"], level, True)
    if tdc_edge.size != 1 or retimer_edge.size != 1:
        raise RuntimeError("skew measurement: expected one rising edge on FREF_T and FREF_R")
    return float(retimer_edge[0] - tdc_edge[0])


def register_writes(preset, loop_on=True):
    integral = int(round(preset["word"] / preset["gain_lsb_per_ui"] * PHI_SCALE)) & 0xFFFFFFFF
    return [
        ("FCW", FCW),
        ("BAND", preset["band"]),
        ("I_LO", integral & 0xFFFF),
        ("I_HI", integral >> 16),
        ("G", int(round(preset["gain_lsb_per_ui"] * 64))),
        ("ALPHA_N", int(round(preset["alpha_n"] * 2 ** 15))),
        ("PHASE_OFFSET", 0),
        ("SKEW", int(round(preset["skew_taps"]))),
        ("GEAR_ACQ", 4),
        ("GEAR_MID", 4),
        ("RHO_ACQ", 0),
        ("CTRL", 1 if loop_on else 0),
    ]


class LoopRun:
    """One closed-loop transient: registers written while parked, then wake."""

    def __init__(self, corner, cells_path, library, preset, name):
        self.corner = corner
        self.cells_path = cells_path
        self.library = library
        self.preset = preset
        self.name = name
        self.writes = register_writes(preset)
        self.wake_cycle = len(self.writes) + 2
        # SLEEP falls mid-cycle, the enable follows at the next edge, and the DCO runs from there
        self.enable_edge = self.wake_cycle + 1
        self.first_sample = self.enable_edge + 1

    def edge_time(self, cycle, delays):
        return 1e-9 + cycle * loop_deck.T_REF + delays.get(cycle, 0.0)

    def run(self, delays, samples):
        """Simulate until the controller has logged `samples` phase samples after wake."""
        self.delays = delays
        folder = self.corner.folder
        last = self.first_sample + samples - 1
        stop = self.edge_time(last + 1, delays) + 0.3e-9
        trace = f"{self.name}_trace.txt"
        (folder / trace).unlink(missing_ok=True)
        registers = f"{self.name}_registers.txt"
        (folder / registers).write_text(loop_deck.register_script(self.writes, self.wake_cycle, stop))
        fref = loop_deck.fref_pwl(delays, stop, self.corner.vdd)
        data = f"{self.name}_wave.txt"
        probes = ["v(CLK_OUT)", "v(xpll.FREF_T)", "i(Vdd)"]
        text = loop_deck.deck(f"Closed loop {self.name}",
                              [self.corner.header, self.cells_path, ROOT / "analog" / "pll_analog.sp"],
                              self.corner.vdd, fref, stop, self.library, registers, trace, probes, data)
        deck_path = folder / f"{self.name}.sp"
        deck_path.write_text(text)
        env_trace = folder / "loop_trace.txt"
        env_trace.unlink(missing_ok=True)
        log(f"{self.name}: {stop * 1e9:.1f} ns, {samples} phase samples after wake")
        spice_log = ngspice(deck_path, folder, stop)
        points = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", spice_log)
        shutil.move(env_trace, folder / trace)
        rows = read_trace(folder / trace)
        wave = waveform.read_wrdata(folder / data, ["clk_out", "fref_t", "i_vdd"])
        return rows, wave, int(points[-1]) if points else 0, stop


def report(corner, loop, rows, wave, points, stop, preset, samples):
    """Print the loop's figures from the trace and from the output's edges."""
    cycles = list(range(loop.first_sample, loop.first_sample + samples))
    sequence = np.array([phase_at(rows, cycle) for cycle in cycles])
    last = cycles[-8:]
    digital_steps = float(np.max(np.abs(sequence[-8:]))) / preset["alpha_n"]

    fref_edges = waveform.crossings(wave["time"], wave["fref_t"], corner.vdd / 2)
    out_edges = waveform.crossings(wave["time"], wave["clk_out"], corner.vdd / 2)
    window_start = loop.edge_time(last[0], loop.delays) - 0.5e-9
    window_stop = loop.edge_time(last[-1], loop.delays) + 0.5e-9
    fref_window = fref_edges[(fref_edges > window_start) & (fref_edges < window_stop)]
    if fref_window.size != 8:
        raise RuntimeError(f"{fref_window.size} reference edges in the last 8 cycles")
    tap_ps = preset["alpha_n"] / F_TARGET * 1e12
    edge_steps = loop_measure.lock_error_steps(fref_window, out_edges, FCW, tap_ps, cycles=8)
    in_lock = (out_edges > fref_window[0]) & (out_edges < fref_window[-1])
    spur = loop_measure.ref_spur_dbc(out_edges[in_lock], loop_deck.F_REF)
    power = loop_measure.power_mw(wave["time"], wave["i_vdd"], corner.vdd, fref_window[0], fref_window[-1])

    np.savetxt(corner.folder / "loop_phase.txt", np.column_stack([cycles, sequence]),
               fmt=["%d", "%.6f"], header="cycle phase_error_ui (controller trace)")
    codes = np.array([rows[rows[:, 0] == cycle + 1][0, [1, 7, 8]] for cycle in cycles])
    times = [loop.edge_time(cycle, loop.delays) for cycle in cycles]
    np.savetxt(corner.folder / "loop_codes.txt", np.column_stack([times, cycles, codes]),
               fmt=["%.6e", "%d", "%d", "%d", "%d"], header="time_s cycle gear fine band (controller trace)")
    periods = np.diff(out_edges)
    np.savetxt(corner.folder / "loop_output.txt", np.column_stack([out_edges[1:], 1 / periods]),
               fmt="%.6e", header="time_s frequency_hz (CLK_OUT edges)")
    for cycle, value in zip(cycles, sequence):
        log(f"cycle {cycle - loop.first_sample + 1:2d}: phase error {value:+.4f} UI, "
            f"{value / preset['alpha_n']:+.2f} steps")
    log(f"lock error from the trace {digital_steps:.2f} steps, from CLK_OUT edges {edge_steps:.2f} steps")
    print(f"lock_error_steps = {max(digital_steps, edge_steps):.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"step_ui = {sequence[1]:.3f}")
    print(f"cycles_run = {samples + 1}")
    print(f"time_points = {points}")
    print(f"sim_stop_ns = {stop * 1e9:.2f}")


BEHAVIOURAL_DCO = {"f_top_hz": 5.2e9, "band_step_s": 1.23e-12, "fine_step_s": 0.99e-13}
BEHAVIOURAL_TAP_S = 8e-12
BEHAVIOURAL_SKEW_S = 50e-12


def behavioural_frequency(band_word, fine_word):
    period = (1 / BEHAVIOURAL_DCO["f_top_hz"] + BEHAVIOURAL_DCO["band_step_s"] * (127 - band_word)
              + BEHAVIOURAL_DCO["fine_step_s"] * (63 - fine_word))
    return 1 / period


def behavioural_band():
    best = min(range(128), key=lambda band: abs(behavioural_frequency(band, 32) - F_TARGET))
    gain = (behavioural_frequency(best, 63) - behavioural_frequency(best, 0)) / 63
    word = int(round((F_TARGET - behavioural_frequency(best, 0)) / gain))
    return best, word, gain


def cells_file(corner, stand_ins):
    cells = split_subcircuits(corner.netlist.read_text())
    missing = [name for name in BLOCKS if name not in cells and name not in stand_ins]
    if missing:
        raise RuntimeError(f"{corner.netlist}: no subcircuit for {', '.join(missing)}")
    makers = {
        "dco": lambda: behavioural.dco(corner.vdd, **BEHAVIOURAL_DCO),
        "tdc": lambda: behavioural.tdc(corner.vdd, BEHAVIOURAL_TAP_S),
        "counter": lambda: behavioural.counter(corner.vdd),
        "retimer": lambda: behavioural.retimer(corner.vdd),
        "refbuf": lambda: behavioural.refbuf(corner.vdd, BEHAVIOURAL_SKEW_S),
        "outbuf": lambda: behavioural.outbuf(corner.vdd),
    }
    for name in stand_ins:
        cells[name] = makers[name]()
    path = corner.folder / "loop_cells.sp"
    path.write_text("* blocks of the loop\n" + "\n".join(cells[name] for name in BLOCKS) + "\n")
    return path


def wrap_ui(value):
    return (value + 0.5) % 1.0 - 0.5


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--behavioural", default="", help="blocks to replace by stand-ins, comma separated")
    parser.add_argument("--samples", type=int, default=23)
    arguments = parser.parse_args()
    stand_ins = [name for name in arguments.behavioural.split(",") if name]
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"pll_bench: unknown blocks {sorted(unknown)}")

    corner = Corner()
    log(f"corner {corner.name}, {corner.vdd} V; stand-ins: {', '.join(stand_ins) or 'none'}")
    cells_path = cells_file(corner, stand_ins)

    # Measure the blocks at this corner
    if "dco" in stand_ins:
        band, word, gain = behavioural_band()
    else:
        band, word, gain = choose_band(corner, cells_path, corner.folder)
    tap = BEHAVIOURAL_TAP_S if "tdc" in stand_ins else measure_tap(corner, cells_path)
    skew = BEHAVIOURAL_SKEW_S if "refbuf" in stand_ins else measure_skew(corner, cells_path)
    period = 1 / F_TARGET
    preset = {"band": band, "word": word, "gain_lsb_per_ui": loop_deck.F_REF / gain,
              "alpha_n": tap / period, "skew_taps": skew / tap}
    log(f"preset: band {band}, fine {word}, {gain / 1e6:.3f} MHz per fine step, "
        f"tap {tap * 1e12:.2f} ps, skew {skew * 1e12:.1f} ps")

    library = build_logic(corner.folder)

    # Short run: the DCO's start phase and frequency error at the preset
    short = LoopRun(corner, cells_path, library, preset, "start")
    rows, _, _, _ = short.run({}, samples=2)
    enabled = rows[rows[:, 10] == 1]
    if enabled.size == 0 or enabled[0, 0] != short.enable_edge:
        found = enabled[0, 0] if enabled.size else "none"
        raise RuntimeError(f"start run: DCO enabled at edge {found}, expected {short.enable_edge}")
    phase_first = phase_at(rows, short.first_sample)
    drift = phase_at(rows, short.first_sample + 1) - phase_first
    log(f"start run: first phase error {phase_first:+.3f} UI, drift {drift:+.4f} UI a cycle")

    # Move the first sample to the lock point, then delay the reference by 0.55 UI. A delay
    # walks the last rising edge from 1.15 UI back to 0.6 UI before FREF, clear of the
    # retimer's sampling instant near 0.3 UI, where the count may be off by one.
    settle = (phase_first % 1.0) * period
    step_delay = 0.55 * period
    delays = {}
    for cycle in range(short.first_sample, short.first_sample + 400):
        delays[cycle] = settle + (step_delay if cycle > short.first_sample else 0.0)
    correction = drift * loop_deck.F_REF / gain
    preset["word"] = int(round(word + correction))
    log(f"main run: fine preset {preset['word']}, first sample moved {settle * 1e12:.1f} ps, "
        f"then the reference delayed {step_delay * 1e12:.1f} ps more")

    loop = LoopRun(corner, cells_path, library, preset, "loop")
    rows, wave, points, stop = loop.run(delays, samples=arguments.samples)
    report(corner, loop, rows, wave, points, stop, preset, arguments.samples)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        sys.exit(1)
