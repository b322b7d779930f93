"""Closed-loop bench"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import behavioural
from corner_runs import Corner, cells_file, dco_ports, log, ngspice
from corner_runs import cumulative_taps, line_times, tdc_line_deck
import loop_deck
import loop_measure
import retimer_sweep
import skew_parts
import waveform

ROOT = Path(__file__).resolve().parents[1]
# Append, so that the model's module names never shadow the benches'
sys.path.append(str(ROOT / "model"))
FCW = 18
F_TARGET = FCW * loop_deck.F_REF


def build_logic(folder):
    """Verilate the controller into a d_cosim library in the run folder."""
    build = folder / "logic"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir()
    # vlnggen names the library after the first .v file it is given
    (build / "pll_cosim.v").symlink_to(ROOT / "benches" / "cosim" / "pll_cosim.sv")
    script = "/usr/local/share/ngspice/scripts/vlnggen"
    # Let Verilator find the controller's modules by name, so other files in rtl/ stay out
    arguments = ["pll_cosim.v", "--top-module", "pll_cosim", "-y", str(ROOT / "rtl"), "+libext+.sv"]
    log_path = build / "vlnggen.log"
    with open(log_path, "w") as handle:
        subprocess.run(["ngspice", "--", script] + arguments, cwd=build, stdout=handle,
                       stderr=subprocess.STDOUT)
    library = build / "pll_cosim.so"
    if not library.exists():
        raise RuntimeError(f"the controller did not build; see {log_path}")
    return library


TRACE_COLUMNS = ["cycle", "state", "gear", "phi_e", "dt_r", "dt_f", "edges_off", "r_v", "fine", "band",
                 "integral", "enable", "replaced", "locked"]
COLUMN = {name: index for index, name in enumerate(TRACE_COLUMNS)}
PHI_SCALE = 2.0 ** 16


def read_trace(path):
    """Rows of the controller's trace, one for each FREF_L rising edge."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise ValueError(f"{path}: unexpected trace line '{line}'")
        rows.append([int(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: empty trace")
    return np.array(rows)


def trace_row(rows, edge):
    """The line that processes the sample of reference edge `edge`, written one edge later."""
    found = rows[rows[:, 0] == edge + 1]
    if found.size == 0:
        raise RuntimeError(f"trace has no line for reference edge {edge}")
    return found[0]


def phase_at(rows, edge):
    """Phase error in UI of reference edge `edge`."""
    return trace_row(rows, edge)[COLUMN["phi_e"]] / PHI_SCALE


def code_sources(band_word, fine_word, vdd, fines):
    """Static code pins through a logic-like source impedance; capacitors in = 1."""
    band_in = 127 - band_word
    fine_in = fines - fine_word
    lines = []
    for k in range(7):
        level = vdd if (band_in >> k) & 1 else 0.0
        lines.append(f"Vband{k} band{k}_source 0 {level:.4f}\nRband{k} band{k}_source BAND{k} 2k")
    for k in range(fines):
        level = vdd if k < fine_in else 0.0
        lines.append(f"Vfine{k} fine{k}_source 0 {level:.4f}\nRfine{k} fine{k}_source FINE{k} 2k")
    return "\n".join(lines)


SCAN_START_S = 0.2e-9
SCAN_SKIP = 2
FLOOR_HZ = 2.0e9
# Up before DCO_EN rises at 100 ps
SUPPLY_RAMP = "pwl(0 0 50p {vdd})"


def operating_point_failed(log_text):
    """True when ngspice found no operating point at time zero, not when a run stalled later."""
    return bool(re.search(r"Transient op failed|initial timepoint", log_text, re.I))



def dco_frequency(corner, cells_path, folder, band_word, fine_word, expected_hz, fines, periods=6):
    """Frequency of the DCO at one code, with the output buffer, counter and retimer as its loads.

    The run lasts long enough for `periods` timed periods at 0.8 times the expected frequency,
    and once more at twice that length if the band turns out slower still.
    """
    name = f"dco_b{band_word}_f{fine_word}"
    data = f"{name}.txt"
    pins = " ".join(["VDD VSS DCO_EN"] + [f"BAND{k}" for k in range(7)] + [f"FINE{k}" for k in range(fines)]
                    + ["DCO_O DCO_C DCO_T DCO_R"])
    stop = stop_time(SCAN_START_S + (SCAN_SKIP + periods + 1) / (0.8 * expected_hz))
    supply = "{vdd}"
    attempt = 0
    while True:
        text = f"""DCO at one code
.include {corner.header}
.include {cells_path}
Vdd VDD 0 {supply}
Vss VSS 0 0
Venable enable_source 0 pwl(0 0 100p 0 115p {{vdd}})
Renable enable_source DCO_EN 2k
{code_sources(band_word, fine_word, corner.vdd, fines)}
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
        try:
            ngspice(deck_path, folder, stop)
        except RuntimeError:
            # At ss and 100 C, with every fine unit out, no operating point was found with the
            # supply up at time zero. A supply ramped from zero starts from the trivial one.
            if supply != "{vdd}" or not operating_point_failed(deck_path.with_suffix(".log").read_text(errors="replace")):
                raise
            supply = SUPPLY_RAMP
            log(f"band {band_word}, fine {fine_word}: no operating point, run again with the supply ramped from zero")
            continue
        wave = waveform.read_wrdata(folder / data, ["dco_t"])
        edges = waveform.crossings(wave["time"], wave["dco_t"], corner.vdd / 2)
        if np.count_nonzero(edges >= SCAN_START_S) >= SCAN_SKIP + periods + 1 or attempt == 1:
            break
        attempt += 1
        stop = stop_time(SCAN_START_S + 2 * (stop - SCAN_START_S))
        log(f"band {band_word}, fine {fine_word}: slower than expected, run again to {stop * 1e9:.2f} ns")
    return waveform.frequency(wave["time"], wave["dco_t"], corner.vdd / 2, skip=SCAN_SKIP, t_start=SCAN_START_S)


def expected_frequency(measured, band_word):
    """Frequency of a band at the middle fine word by its period, linear in the band word through the nearest bands timed.

    With one band timed, the period is scaled as if the fixed capacitance were a sixth of the
    band bank, which overstates the slowing. With none, the scan's floor is returned.
    """
    if not measured:
        return FLOOR_HZ
    bands = sorted(measured, key=lambda band: abs(band - band_word))
    if len(bands) == 1:
        band = bands[0]
        return measured[band] * (127 - band + 24) / (127 - band_word + 24)
    first, second = bands[0], bands[1]
    slope = (1 / measured[second] - 1 / measured[first]) / (second - first)
    period = 1 / measured[first] + slope * (band_word - first)
    return 1 / period if period > 0 else measured[first]


def next_band(measured, target):
    """The band to time next at the middle fine word, or None once two adjacent bands bracket the target.

    The period is taken as linear in the band word through the two timed bands nearest the
    target on either side, and a band already timed is passed for its neighbour toward the target.
    """
    slow = [band for band in measured if measured[band] < target]
    fast = [band for band in measured if measured[band] >= target]
    below = max(slow) if slow else None
    above = min(fast) if fast else None
    if below is not None and above is not None and above == below + 1:
        return None
    if below is not None and below == 127:
        raise RuntimeError(f"band 127 runs at {measured[127] / 1e9:.4f} GHz, below {target / 1e9} GHz")
    if above is not None and above == 0:
        raise RuntimeError(f"band 0 runs at {measured[0] / 1e9:.4f} GHz, above {target / 1e9} GHz")
    if below is None or above is None:
        nearest = sorted(measured, key=lambda band: abs(1 / measured[band] - 1 / target))[:2]
    else:
        nearest = [below, above]
    if len(nearest) < 2:
        only = nearest[0]
        return min(only + 32, 127) if measured[only] < target else max(only - 32, 0)
    first, second = nearest
    slope = (1 / measured[second] - 1 / measured[first]) / (second - first)
    guess = first + (1 / target - 1 / measured[first]) / slope if slope < 0 else first
    low = 0 if below is None else below + 1
    high = 127 if above is None else above - 1
    band = int(min(max(round(guess), low), high))
    if band in measured:
        band = band - 1 if measured[band] >= target else band + 1
    return band


def choose_band(corner, cells_path, folder, fines):
    """Band whose middle fine word lies nearest the target, found by a search on the period, then its fine ends.

    Returns the band, the fine word, the fine gain and the scan itself (frequencies at the middle
    fine word by band, the fine ends of the band, and the duty cycle of DCO_T at the top fine word).
    """
    middle = (fines + 1) // 2
    measured = {}
    band = 63
    while band is not None:
        if len(measured) >= 12:
            raise RuntimeError("the band search did not bracket the target in 12 runs")
        frequency = dco_frequency(corner, cells_path, folder, band, middle, expected_frequency(measured, band),
                                  fines)
        measured[band] = frequency
        log(f"band {band}, fine {middle}: {frequency / 1e9:.4f} GHz")
        band = next_band(measured, F_TARGET)
    above = min(band for band in measured if measured[band] >= F_TARGET)
    best = min((above - 1, above), key=lambda band: abs(measured[band] - F_TARGET))
    ends = {}
    for candidate in [best, above if best != above else above - 1]:
        bottom = dco_frequency(corner, cells_path, folder, candidate, 0, 0.95 * measured[candidate], fines,
                               periods=10)
        top = dco_frequency(corner, cells_path, folder, candidate, fines, measured[candidate], fines, periods=10)
        log(f"band {candidate}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz")
        ends[candidate] = (bottom, top)
        if bottom < F_TARGET < top:
            best = candidate
            break
    else:
        raise RuntimeError(f"no band covers {F_TARGET / 1e9} GHz at fine 0 to {fines}")
    bottom, top = ends[best]
    gain = (top - bottom) / fines
    word = int(round((F_TARGET - bottom) / gain))
    wave = waveform.read_wrdata(folder / f"dco_b{best}_f{fines}.txt", ["dco_t"])
    duty = waveform.duty(wave["time"], wave["dco_t"], corner.vdd / 2, skip=SCAN_SKIP, t_start=SCAN_START_S)
    scan = {"middle": measured, "fines": fines, "band": best, "bottom": bottom, "top": top, "duty": duty}
    return best, word, gain, scan


def stop_time(stop):
    """A stop time with the five digits that ngspice echoes back."""
    return float(f"{stop:.4e}")


def tdc_and_retimer(corner, cells_path):
    """Tap, TDC offset, SKEW and FLIP at this corner, as the controller and the lock point need them.

    The split retimer search gives all four: the count's flip from a deck without the TDC, and
    the TDC's reading from a few edges near it. Its TDC offset names the edge that reads
    dT_R = 1, so one tap is added to give the instant at which dT_R taps equal the edge's age.
    The last value returned is the search's own result.
    """
    found = skew_parts.measure(corner, cells_path, corner.folder, fcw=FCW)
    tap = float(found["tap_s"])
    offset = float(found["tdc_offset_s"]) + tap
    log(f"split retimer search: SKEW {found['skew_taps']:.2f} taps, flip {found['flip_taps']:.2f} taps")
    return tap, offset, float(found["skew_taps"]), float(found["flip_taps"]), found


TARGET_UI = 0.6


class Schedule(NamedTuple):
    """Gear writes of a run, the gear in which its step is taken and how many samples that gear lasts."""
    writes: list
    alpha: float
    rho: float
    samples: int


# The transistor run needs no acquisition, because the preset codes already hold the frequency,
# so its step is taken in the tracking gear that the bandwidth rows describe
TRACKING = Schedule([("GEAR_ACQ", 0), ("GEAR_MID", 0), ("ALPHA_TRK", 54), ("RHO_TRK", 24)], 54 / 256,
                    24 / 4096, 255)
# The settling run locks through the whole schedule, acquisition with rho 0 then the middle gear
ACQUISITION = Schedule([("GEAR_ACQ", 8), ("GEAR_MID", 4), ("RHO_ACQ", 0)], 72 / 256, 0.0, 8)
START_ENABLE_EDGE = 3
# At ss the ring ran 4 MHz slow in the cycle after the first sample and settled within about five
# cycles, so the drift that the preset, the model and the gain fit take is the mean over four
DRIFT_CYCLES = 4
FAST_PERIOD = 0.5e-9
LOCKED_CYCLES = 8
TRANSISTOR_SAMPLES = 13
SETTLING_SAMPLES = 16
LOCKED_TAIL = 4


def register_values(preset):
    """Register values that set the corner's codes and the bench's gears, in order; CTRL goes last."""
    g = int(round(preset["gain_lsb_per_ui"] * 64))
    if not 0 < g <= 0xFFFF:
        raise RuntimeError(f"G of {preset['gain_lsb_per_ui']:.1f} fine LSB per UI does not fit Q10.6")
    integral = int(round(preset["word"] / preset["gain_lsb_per_ui"] * PHI_SCALE)) & 0xFFFFFFFF
    values = [
        ("BAND", preset["band"]),
        ("I_LO", integral & 0xFFFF),
        ("I_HI", integral >> 16),
        ("G", g),
        ("ALPHA_N", int(round(preset["alpha_n"] * 2 ** 15))),
        ("SKEW", int(round(preset["skew_taps"] * 4))),
        ("FLIP", int(round(preset["flip_taps"] * 4))),
    ] + preset.get("schedule", TRACKING).writes + [
        ("FCW", FCW),
        # loop enabled, calibration bypassed
        ("CTRL", 0x0005),
    ]
    return values


def register_writes(preset):
    """Writes of register_values that differ from reset; SLEEP falls with the last, CTRL."""
    return loop_deck.needed_writes(register_values(preset))


class Timing:
    """Reference edges of one run, with the delays added from a cycle on."""

    def __init__(self, fast_edges, count):
        self.base = loop_deck.reference_edges(fast_edges, FAST_PERIOD, count)
        self.delays = {}

    def edge(self, cycle):
        return self.base[cycle] + self.delays.get(cycle, 0.0)

    def edges(self):
        return [self.edge(cycle) for cycle in range(len(self.base))]


def wake_timing(enable, count):
    """Reference edges parked on the fast period up to the one at which DCO_EN rises, then 250 MHz.

    The start run and the loop run share this pattern, so the DCO wakes with the same history.
    """
    if enable < 1:
        raise ValueError(f"enable edge {enable}: no edge before it")
    return Timing(enable, count)


def run_deck(corner, name, build, stop, first=0, settings=None):
    """Run a deck made by build(max_step, shunt), moving down the solver settings while it stalls.

    Settings from first on are tried. Returns the time points and the index of the settings
    that completed the run.
    """
    settings = SOLVER_SETTINGS if settings is None else settings
    last = len(settings) - 1
    for index in range(first, last + 1):
        max_step, shunt = settings[index]
        deck_path = corner.folder / f"{name}.sp"
        deck_path.write_text(build(max_step, shunt))
        try:
            spice_log = ngspice(deck_path, corner.folder, stop)
            break
        except RuntimeError as error:
            log_path = deck_path.with_suffix(".log")
            text = log_path.read_text(errors="replace")
            stall = re.search(r"Timestep too small; time = ([^,\s]+)[^:]*:\s*([^\n]*?)\s*(?:Reference value|$)",
                              text, re.M)
            if stall is None:
                raise
            # Keep the stalled log, because the run at the next setting writes over it
            kept = log_path.with_name(f"{name}_stall{index}.log")
            shutil.copyfile(log_path, kept)
            log(f"{name}: the solver stalled at {float(stall.group(1)) * 1e9:.3f} ns with a "
                f"{max_step * 1e12:.2f} ps step ({stall.group(2).rstrip('.')}); log kept as {kept.name}")
            if index == last:
                raise
            following = settings[index + 1]
            log(f"{name}: run again with a {following[0] * 1e12:.2f} ps step and {following[1]:.0e} Ohm shunts "
                f"({error})")
    points = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", spice_log)
    if not points:
        raise RuntimeError(f"{name}: no time point count in the log")
    return int(points[-1]), index


def start_run(corner, cells_path, preset, offset, settings=None):
    """The DCO woken at the preset codes with no loop: its age at the first sample and its mean drift."""
    enable = START_ENABLE_EDGE
    timing = wake_timing(enable, enable + DRIFT_CYCLES + 3)
    first = enable + 1
    last = first + DRIFT_CYCLES
    # Run on past the last sample's instant by more than a period at the slowest corner
    stop = stop_time(timing.edge(last) + 0.6e-9)
    (corner.folder / "start_wake.txt").write_text(
        loop_deck.wake_script((timing.edge(enable - 1) + timing.edge(enable)) / 2, stop))
    fref = loop_deck.fref_pwl(timing.edges(), stop, corner.vdd)
    data = "start_wave.txt"
    def build(max_step, shunt):
        return loop_deck.deck("Start of the DCO at the preset codes",
                              [corner.header, cells_path, ROOT / "analog" / "pll_analog.sp"],
                              corner.vdd, fref, stop, ["v(xpll.DCO_T)", "v(xpll.FREF_T)"], data,
                              preset["fines"], static=(preset["band"], preset["word"], "start_wake.txt"),
                              max_step=max_step, shunt=shunt)

    log(f"start run: {stop * 1e9:.1f} ns, DCO enabled at edge {enable}")
    points, final = run_deck(corner, "start", build, stop, settings=settings)
    wave = waveform.read_wrdata(corner.folder / data, ["dco_t", "fref_t"])
    level = corner.vdd / 2
    dco = waveform.crossings(wave["time"], wave["dco_t"], level, True)
    fref = waveform.crossings(wave["time"], wave["fref_t"], level, True)
    instants = [fref[np.argmin(np.abs(fref - timing.edge(cycle)))] for cycle in range(first, last + 1)]
    try:
        age = loop_measure.lock_point_ui([instants[0]], dco, offset)
        advances = [loop_measure.phase_advance_ui(dco, start + offset, end + offset)
                    for start, end in zip(instants, instants[1:])]
    except ValueError as error:
        raise RuntimeError(f"start run: {error}") from error
    log("start run: drift " + ", ".join(f"{FCW - advance:+.4f}" for advance in advances) + " UI in the cycles after "
        "the first sample")
    return age, FCW - float(np.mean(advances)), points, final


# Largest step and shunt resistance, tried in this order while the solver stalls. The first
# is the setting on which the first transistor loop ran 41,401 time points at tt without a stall.
# At ff the decks stall on an edge of the reference buffer or the waking DCO, where FREF_T and
# FREF_L swing rail to rail within one step. A 0.1 fC charge tolerance (chgtol=1e-16), which lets
# the truncation error shorten those steps, took the ff start deck past its 4.0 ps stall, but it
# spent 8.9 CPU-minutes on 6.0 of its 10.6 ns, more than the whole deck costs at 3.0 ps.
# The start and loop runs must share a step, because the ring's simulated frequency moves with
# it. At ff a start run at 3.0 ps set the fine preset about 3 LSB off the loop run's lock at
# 2.0 ps, and the proportional-only acquisition held that as a phase error of 2.7 steps. A 3.0 ps
# loop run stalled 34.1 ns in, so a start run that stalls at 4.0 ps goes straight to 2.0 ps.
SOLVER_SETTINGS = [(4.0e-12, 1e9), (2.0e-12, 1e9)]


def window_distance_taps(age, preset):
    """Distance of a sample's rising-edge age from the centre of the count flip, in taps."""
    centre = 0.5 - preset["alpha_n"] * preset["skew_taps"]
    return abs((age - centre + 0.5) % 1.0 - 0.5) / preset["alpha_n"]


def predicted_ages(step_ui, drift_ui, samples, schedule=TRACKING):
    """Ages of the samples after an advancing step, from the linear loop in the gear of the step."""
    import replay as model_replay

    phases = model_replay.linear_phase(0.0, step_ui, drift_ui, schedule.alpha, schedule.rho, 1.0, samples + 1)
    return [(TARGET_UI - phase) % 1.0 for phase in phases[1:]]


# Prefer the smallest advance whose sample lands this near the flip centre, because the type-II
# tail after a larger step holds the phase further below the lock point over the locked cycles
STEP_TOLERANCE_TAPS = 0.25


def choose_step(preset, drift_ui, samples):
    """The advance in 0.5 to 0.8 UI that puts one of the samples after it, in the gear of the step, in the count flip.

    Returns the step, the predicted distance from the flip centre in taps and the sample.
    """
    schedule = preset.get("schedule", TRACKING)
    best = None
    for step in np.arange(0.50, 0.8001, 0.005):
        ages = predicted_ages(step, drift_ui, min(samples, schedule.samples), schedule)
        distances = [window_distance_taps(age, preset) for age in ages]
        sample = int(np.argmin(distances))
        found = (float(step), distances[sample], sample + 1)
        if distances[sample] <= STEP_TOLERANCE_TAPS:
            return found
        if best is None or distances[sample] < best[1]:
            best = found
    return best


COUNTER_BITS = 5


class LoopRun:
    """The closed loop: registers written while parked, SLEEP lowered with the last write."""

    def __init__(self, corner, cells_path, library, preset, samples, ripple=False):
        self.ripple = ripple
        self.corner = corner
        self.cells_path = cells_path
        self.library = library
        self.preset = preset
        self.samples = samples
        self.writes = register_writes(preset)
        count = loop_deck.ACCESS_CYCLES * len(self.writes) + samples + 8
        text, self.enable_edge = loop_deck.register_script(self.writes, [0.0] * (count + 1), 0.0)
        self.timing = wake_timing(self.enable_edge, count)
        self.first_sample = self.enable_edge + 1
        self.last_sample = self.first_sample + samples - 1

    def run(self, first=0, settings=None):
        folder = self.corner.folder
        stop = stop_time(self.timing.edge(self.last_sample + 1) + 0.3e-9)
        trace = "loop_trace.txt"
        (folder / trace).unlink(missing_ok=True)
        registers = "loop_registers.txt"
        text, enable = loop_deck.register_script(self.writes, self.timing.edges(), stop)
        if enable != self.enable_edge:
            raise RuntimeError("register script and bench disagree on the enable edge")
        (folder / registers).write_text(text)
        fref = loop_deck.fref_pwl(self.timing.edges(), stop, self.corner.vdd)
        data = "loop_wave.txt"
        probes = ["v(CLK_OUT)", "v(xpll.FREF_T)", "v(xpll.DCO_T)", "i(Vdd)", "v(FREF_L)"]
        names = ["clk_out", "fref_t", "dco_t", "i_vdd", "fref_l"]
        if self.ripple:
            probes += ["v(xpll.DCO_C)"] + [f"v(xpll.xcounter.bit{k})" for k in range(COUNTER_BITS)]
            names += ["dco_c"] + [f"bit{k}" for k in range(COUNTER_BITS)]
        def build(max_step, shunt):
            return loop_deck.deck("Closed loop", [self.corner.header, self.cells_path,
                                                  ROOT / "analog" / "pll_analog.sp"],
                                  self.corner.vdd, fref, stop, probes, data, self.preset["fines"],
                                  logic=(self.library, registers), max_step=max_step, shunt=shunt)

        writes = ", ".join(f"{name} {value}" for name, value in self.writes)
        log(f"loop run: {stop * 1e9:.1f} ns, {len(self.writes)} writes ({writes}), DCO enabled at edge "
            f"{self.enable_edge}, {self.samples} phase samples")
        points, final = run_deck(self.corner, "loop", build, stop, first=first, settings=settings)
        rows = read_trace(folder / trace)
        wave = waveform.read_wrdata(folder / data, names)
        return rows, wave, points, final


def check_wake(loop, rows):
    """The codes written must reach the pins, and the sequencer must re-zero on the first sample."""
    at_enable = trace_row(rows, loop.enable_edge - 1)
    if at_enable[COLUMN["band"]] != loop.preset["band"] or at_enable[COLUMN["fine"]] != loop.preset["word"]:
        raise RuntimeError(f"codes at wake are band {at_enable[COLUMN['band']]}, fine {at_enable[COLUMN['fine']]}, "
                           f"not {loop.preset['band']}, {loop.preset['word']}")
    states = [trace_row(rows, edge)[COLUMN["state"]] for edge in (loop.first_sample, loop.first_sample + 1)]
    if states != [2, 7]:
        raise RuntimeError(f"states {states} at the first two samples, expected REZERO then TRACK")


def check_reference(loop, rows, wave, vdd):
    """Every reference edge must reach FREF_L rail to rail and give the controller one trace line."""
    stop = wave["time"][-1]
    expected = sum(1 for edge in loop.timing.edges() if edge < stop)
    for share in (0.2, 0.8):
        found = waveform.crossings(wave["time"], wave["fref_l"], share * vdd, True).size
        if found != expected:
            raise RuntimeError(f"FREF_L rises through {share:.0%} of the supply {found} times "
                               f"for {expected} reference edges")
    if len(rows) != expected:
        raise RuntimeError(f"{len(rows)} trace lines for {expected} reference edges")


def sample_instants(loop, wave, vdd):
    """FREF_T rises of the loop's samples, the one nearest each reference source edge."""
    fref = waveform.crossings(wave["time"], wave["fref_t"], vdd / 2, True)
    cycles = list(range(loop.first_sample, loop.last_sample + 1))
    return np.array([fref[np.argmin(np.abs(fref - loop.timing.edge(cycle)))] for cycle in cycles])


def count_errors(sequence, instants, dco_edges, offset):
    """Samples whose change of phase error differs from the DCO's own by half a UI or more.

    The change the edges give is FCW less the DCO periods between the TDC's sampling
    instants, so a count that misses or adds a DCO edge shows as a whole UI.
    """
    sequence = np.asarray(sequence, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if sequence.size != instants.size or sequence.size < 2:
        raise ValueError("one sampling instant is needed for each of at least two samples")
    errors = 0
    for index in range(1, sequence.size):
        advance = loop_measure.phase_advance_ui(dco_edges, instants[index - 1] + offset, instants[index] + offset)
        if abs((sequence[index] - sequence[index - 1]) - (FCW - advance)) >= 0.5:
            errors += 1
    return errors


def wrong_sign_samples(sequence, fine, alpha_n, least_steps=2.0):
    """Samples after the step whose fine code has moved from the first sample's against the phase error.

    A positive phase error needs a faster DCO, so a higher fine word. Only the samples before
    the phase error first changes sign are judged, because after that the integral path may
    rightly hold the code on the side of the step. Samples within least_steps TDC steps of zero
    are left out, because the code may rest there.
    """
    sequence, fine = np.asarray(sequence, dtype=float), np.asarray(fine)
    if sequence.size != fine.size or sequence.size < 2:
        raise ValueError("phase and fine sequences differ in length or hold under two samples")
    wrong = 0
    side = np.sign(sequence[1])
    for phase, code in zip(sequence[1:], fine[1:]):
        if np.sign(phase) != side:
            break
        if abs(phase) < least_steps * alpha_n:
            continue
        if np.sign(code - fine[0]) != np.sign(phase):
            wrong += 1
    return wrong


def log_cycles(loop, rows, preset, label):
    for cycle in range(loop.first_sample, loop.last_sample + 1):
        line = trace_row(rows, cycle)
        value = line[COLUMN["phi_e"]] / PHI_SCALE
        log(f"{label} {cycle - loop.first_sample + 1:2d}: phase error {value:+.4f} UI, "
            f"{value / preset['alpha_n']:+.2f} steps, dT_R {line[COLUMN['dt_r']]}, "
            f"fine {line[COLUMN['fine']]}, gear {line[COLUMN['gear']]}"
            + (", replaced" if line[COLUMN["replaced"]] else ""))


def window_edges(corner, loop, wave, cycles):
    """FREF_T rises of the given cycles, checked to be one a cycle."""
    fref_edges = waveform.crossings(wave["time"], wave["fref_t"], corner.vdd / 2)
    start = loop.timing.edge(cycles[0]) - 0.5e-9
    stop = loop.timing.edge(cycles[-1]) + 0.5e-9
    window = fref_edges[(fref_edges > start) & (fref_edges < stop)]
    if window.size != len(cycles):
        raise RuntimeError(f"{window.size} reference edges in the last {len(cycles)} cycles")
    return window


def report_transistors(corner, loop, rows, wave, preset, step, offset):
    """Figures of the ten-cycle transistor run: the count, the sign of the correction, the lock point."""
    cycles = list(range(loop.first_sample, loop.last_sample + 1))
    sequence = np.array([phase_at(rows, cycle) for cycle in cycles])
    codes = np.array([trace_row(rows, cycle)[[COLUMN["gear"], COLUMN["fine"], COLUMN["band"]]]
                      for cycle in cycles])
    replaced = int(sum(trace_row(rows, cycle)[COLUMN["replaced"]] for cycle in cycles))
    log_cycles(loop, rows, preset, "cycle")

    # Count and sign of the correction after the step
    level = corner.vdd / 2
    dco_edges = waveform.crossings(wave["time"], wave["dco_t"], level, True)
    instants = sample_instants(loop, wave, corner.vdd)
    try:
        errors = count_errors(sequence, instants, dco_edges, offset)
    except ValueError as error:
        raise RuntimeError(f"count check: {error}") from error
    wrong = wrong_sign_samples(sequence, codes[:, 1], preset["alpha_n"])

    # Lock error, lock point and power over the locked cycles at the end
    tail = cycles[-LOCKED_TAIL:]
    tail_window = window_edges(corner, loop, wave, tail)
    out_edges = waveform.crossings(wave["time"], wave["clk_out"], level)
    tap_ps = preset["alpha_n"] / F_TARGET * 1e12
    trace_steps = float(np.max(np.abs(sequence[-LOCKED_TAIL:]))) / preset["alpha_n"]
    edge_steps = loop_measure.lock_error_steps(tail_window, out_edges, FCW, tap_ps, cycles=LOCKED_TAIL)
    power = loop_measure.power_mw(wave["time"], wave["i_vdd"], corner.vdd, tail_window[0], tail_window[-1])
    lock_point = loop_measure.lock_point_ui(tail_window, dco_edges, offset)
    point_steps = loop_measure.lock_point_error_steps(lock_point, TARGET_UI, 1 / F_TARGET, tap_ps * 1e-12)

    np.savetxt(corner.folder / "loop_phase.txt", np.column_stack([cycles, sequence]),
               fmt=["%d", "%.6f"], header="cycle phase_error_ui (controller trace, transistor run)")
    times = [loop.timing.edge(cycle) for cycle in cycles]
    np.savetxt(corner.folder / "loop_codes.txt", np.column_stack([times, cycles, codes]),
               fmt=["%.6e", "%d", "%d", "%d", "%d"], header="time_s cycle gear fine band (controller trace)")
    periods = np.diff(out_edges)
    np.savetxt(corner.folder / "loop_output.txt", np.column_stack([out_edges[1:], 1 / periods]),
               fmt="%.6e", header="time_s frequency_hz (CLK_OUT edges)")
    log(f"transistor run: {errors} count errors, {wrong} corrections of the wrong sign; over the last "
        f"{LOCKED_TAIL} cycles {trace_steps:.2f} steps from the trace and {edge_steps:.2f} from CLK_OUT edges")
    log(f"lock point {lock_point:.3f} UI from DCO_T and FREF_T edges, {offset * 1e12:.1f} ps TDC offset")
    print(f"count_errors = {errors}")
    print(f"wrong_sign_samples = {wrong}")
    print(f"transistor_lock_steps = {max(trace_steps, edge_steps):.3f}")
    print(f"power_mw = {power:.3f}")
    print(f"step_ui = {sequence[1]:.3f}")
    print(f"step_advance_ui = {step:.3f}")
    print(f"replaced_samples = {replaced}")
    print(f"lock_point_ui = {lock_point:.3f}")
    print(f"lock_point_error_steps = {point_steps:.3f}")
    print(f"cycles_run = {loop.samples + 1}")
    return sequence


def counter_settle(corner, loop, wave):
    """Settle time of the transistor counter's ripple over the loop run's samples after wake."""
    start = loop.timing.edge(loop.first_sample)
    bits = [wave[f"bit{k}"] for k in range(COUNTER_BITS)]
    try:
        settle = loop_measure.counter_settle_s(wave["time"], wave["dco_c"], bits, corner.vdd / 2, start,
                                               wave["time"][-1])
    except ValueError as error:
        raise RuntimeError(f"counter settle time: {error}") from error
    log(f"counter: a full carry settles {settle * 1e12:.1f} ps after the DCO_C rise in the loop run")
    return settle


def report_settling(corner, loop, rows, wave, preset):
    """Lock error and spur of the settling run, over its last 8 cycles."""
    cycles = list(range(loop.first_sample, loop.last_sample + 1))
    sequence = np.array([phase_at(rows, cycle) for cycle in cycles])
    log_cycles(loop, rows, preset, "settling cycle")
    last = cycles[-LOCKED_CYCLES:]
    window = window_edges(corner, loop, wave, last)
    out_edges = waveform.crossings(wave["time"], wave["clk_out"], corner.vdd / 2)
    tap_ps = preset["alpha_n"] / F_TARGET * 1e12
    trace_steps = float(np.max(np.abs(sequence[-LOCKED_CYCLES:]))) / preset["alpha_n"]
    edge_steps = loop_measure.lock_error_steps(window, out_edges, FCW, tap_ps, cycles=LOCKED_CYCLES)
    in_lock = (out_edges > window[0]) & (out_edges < window[-1])
    spur = loop_measure.ref_spur_dbc(out_edges[in_lock], loop_deck.F_REF)
    np.savetxt(corner.folder / "settle_phase.txt", np.column_stack([cycles, sequence]),
               fmt=["%d", "%.6f"], header="cycle phase_error_ui (controller trace, settling run)")
    log(f"settling run: lock error from the trace {trace_steps:.2f} steps, from CLK_OUT edges {edge_steps:.2f} steps")
    print(f"lock_error_steps = {max(trace_steps, edge_steps):.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"settling_cycles_run = {loop.samples + 1}")


def measure_tap_table(corner, cells_path):
    """Delay of every TDC tap after tap 0, from one rise and one fall down the idle line."""
    text, stop, edges = tdc_line_deck(corner.header, cells_path, "tdc_line.txt")
    deck_path = corner.folder / "tdc_line.sp"
    deck_path.write_text(text)
    ngspice(deck_path, corner.folder, stop)
    taps = waveform.read_wrdata(corner.folder / "tdc_line.txt", [f"line{k}" for k in range(48)])
    try:
        return cumulative_taps(line_times(taps, edges, stop))
    except ValueError as error:
        raise RuntimeError(f"tap table: {error}") from error


def model_corner(corner, scan, sweep, tap_table, kind):
    """The model's corner parameters from this bench's own scans and retimer search.

    The band bank is taken as linear in the band word, with the step between the chosen band
    and its neighbour at the middle fine word, so the bands near the loop's own are right and the far ones
    are not. The fine unit is the chosen band's. The temperature coefficient is not measured,
    because the replay runs at the corner's temperature.
    """
    import corner as corner_file

    band = scan["band"]
    fines = scan["fines"]
    middle = (fines + 1) // 2
    measured = scan["middle"]
    neighbour = band + 1 if band + 1 in measured else band - 1
    if neighbour not in measured:
        raise RuntimeError(f"the scan holds no neighbour of band {band} at fine {middle}")
    low, high = sorted((band, neighbour))
    band_step = 1 / measured[low] - 1 / measured[high]
    period_out = 1 / scan["top"]
    unit = (1 / scan["bottom"] - period_out) / fines
    missing = [name for name in ("SIGNOFF_TEMP", "SIGNOFF_PROCESS") if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set; run it through signoff")
    checks = ([[band, fines, scan["top"]], [band, 0, scan["bottom"]]]
              + [[b, middle, f] for b, f in sorted(measured.items())])
    parameters = corner_file.Corner(
        name=corner.name, process=os.environ["SIGNOFF_PROCESS"], vdd=corner.vdd,
        temp_c=float(os.environ["SIGNOFF_TEMP"]),
        run=(f"loop bench at {corner.name}: band {band} and its fine ends, band step from bands {low} and "
             f"{high} at fine {middle} (bank taken as linear in the band word), taps from one rise and fall down "
             f"the TDC line, SKEW, flip, retimer instant and TDC offset from the split retimer search at FCW {FCW}; "
             "temperature coefficients of the DCO and taps not measured, because the replay runs at one temperature"),
        kind=kind, period_top_s=period_out - band_step * (127 - band),
        band_bit_s=[band_step * 2 ** k for k in range(7)], fine_units=fines,
        fine_unit_points=[[period_out, unit]], temp_coeff_per_c=0.0, tap_temp_coeff_per_c=0.0, checks=checks,
        tap_s=tap_table,
        tdc_offset_s=sweep["tdc_offset_s"], retimer_instant_s=sweep["retimer_instant_s"],
        skew_taps=sweep["skew_taps"], flip_taps=sweep["flip_taps"], duty_cycle=scan["duty"])
    try:
        parameters.check()
    except ValueError as error:
        raise RuntimeError(str(error)) from error
    for check_band, fine, measured in checks:
        error = 100 * (parameters.frequency_hz(check_band, fine) / measured - 1)
        if abs(check_band - band) <= 1:
            log(f"model corner: band {check_band}, fine {fine} {error:+.3f} % from the scan")
    corner_file.write(parameters, corner.folder / "loop_corner.json")
    return parameters


def model_registers(loop):
    """Every register value of the loop run, for the model, checked against the writes it made."""
    values = register_values(loop.preset)
    if loop_deck.needed_writes(values) != loop.writes:
        raise RuntimeError("the model's registers are not those the loop run wrote")
    return values


def first_sample_row(rows):
    """Index of the model's line that re-zeroed first after wake, as replay.first_error_ui finds it."""
    import params as model_params

    for index, (row, after) in enumerate(zip(rows, rows[1:])):
        if row[1] == model_params.REZERO and row[11] and after[1] != model_params.REZERO:
            return index
    raise RuntimeError("the model never re-zeroes after wake")


def model_sequence(parameters, registers, offset_hz, first_phi, step, count):
    """The model's phase errors from its first sample, with the reference advanced after it."""
    import params as model_params
    import replay as model_replay

    run = {"fcw": FCW, "registers": dict(registers), "delays": {}, "offset_hz": offset_hz,
           "samples": count + 24, "first_phi_ui": first_phi}
    first = first_sample_row(model_replay.replay(parameters, run))
    advance = -step / F_TARGET
    run["delays"] = {cycle: advance for cycle in range(first + 1, first + count)}
    run["samples"] = first + count + 1
    rows = model_replay.replay(parameters, run)
    if first_sample_row(rows) != first:
        raise RuntimeError("the model's first sample moved when the step was added")
    return np.array([rows[first + k][3] / model_params.UI for k in range(count)]), rows[first:first + count]


def model_agreement(corner, parameters, registers, offset_hz, sequence, step, drift):
    """model_error_pct and model_gain_error_pct over the samples after the step, both sequences logged and kept.

    The samples before the first correction of the step lands are equal by construction, so both
    figures leave them out. drift is the start run's lag in UI a cycle left after the fine preset moved.
    """
    import replay as model_replay

    model, rows = model_sequence(parameters, registers, offset_hz, float(sequence[0]), step, len(sequence))
    for index, (ours, theirs, row) in enumerate(zip(model, sequence, rows)):
        log(f"sample {index + 1:2d}: model {ours:+.4f} UI, transistors {theirs:+.4f} UI, "
            f"model fine {row[8]}" + (", replaced" if row[12] else ""))
    np.savetxt(corner.folder / "loop_model.txt", np.column_stack([np.arange(1, len(model) + 1), model, sequence]),
               fmt=["%d", "%.6f", "%.6f"], header="sample model_phase_ui transistor_phase_ui")
    fixed = model_replay.FIXED_SAMPLES
    values = dict(registers)
    alpha, rho = values["ALPHA_TRK"] / 256, values["RHO_TRK"] / 4096
    try:
        error = model_replay.model_error_pct(model[fixed:], sequence[fixed:], step)
        gains = [model_replay.fit_loop_gain(phases, step, drift, alpha, rho) for phases in (model, sequence)]
        gain_error = model_replay.gain_error_pct(*gains)
    except ValueError as error:
        raise RuntimeError(f"model agreement: {error}") from error
    log(f"model agreement over samples {fixed + 1} to {len(sequence)}: loop gain {gains[0]:.3f} in the model and "
        f"{gains[1]:.3f} on transistors against the linear loop of alpha {alpha:.4f} and rho {rho:.5f}, "
        f"drift {drift:+.4f} UI a cycle from the start run")
    return error, gain_error


# The stand-ins' flops take data at the clock edge itself, so the settling run steps at 1 ps to
# keep the bridges' timing error within an eighth of a tap
SETTLING_SETTINGS = [(1.0e-12, 1e9)]
STAND_IN_FIRST_S = 2e-12
# Input bridge and flop output delays inside every stand-in path
BRIDGE_S = 1e-12
FLOP_OUTPUT_S = 1e-12
STAND_IN_FLOP_S = 15e-12
STAND_IN_REFBUF_S = 20e-12
STAND_IN_OUTBUF_S = 25e-12


def stand_in_cells(folder, vdd, parameters, band, word, frequency_hz, tap_s, timing):
    """Every block as a stand-in fitted to this corner's runs; returns the cells file.

    The DCO's period is linear in the codes with the corner's band and fine steps, and runs at
    the start run's frequency at the preset codes. timing holds the DCO_T duty cycle, the
    counter's stage delay, the TDC's clock delay and the reference buffer's FREF_R delay.
    """
    band_step = parameters.band_bit_s[0]
    fine_step = sorted(parameters.fine_unit_points)[-1][1]
    fines = parameters.fine_units
    period_top = 1 / frequency_hz - band_step * (127 - band) - fine_step * (fines - word)
    cells = [behavioural.dco(vdd, 1 / period_top, band_step, fine_step, fines, timing["duty"]),
             behavioural.counter(vdd, timing["counter_stage_s"]),
             behavioural.tdc(vdd, tap_s, STAND_IN_FIRST_S, timing["tdc_clock_s"]),
             behavioural.retimer(vdd),
             behavioural.refbuf(vdd, timing["fref_r_s"]),
             behavioural.outbuf(vdd)]
    path = folder / "loop_cells.sp"
    path.write_text("* stand-ins of the blocks, fitted to the corner\n" + "\n".join(cells) + "\n")
    return path, period_top, band_step, fine_step


def counter_stage_s(settle_s):
    """Clock-to-output delay of each stand-in toggle flop that gives the measured settle time over five stages."""
    return max(1e-12, (settle_s - BRIDGE_S) / COUNTER_BITS - FLOP_OUTPUT_S)


def fit_stand_ins(settling, vdd, parameters, band, word, frequency_hz, tap_s, sweep, duty, settle_s):
    """Stand-ins whose TDC offset and retimer instant are those of the transistors at this corner.

    A first search on the stand-ins measures how far their own chain moves both figures from
    the delays set, and the second, on the corrected stand-ins, gives the settling run's
    registers. Returns the cells file, the DCO fit and the second search.
    """
    timing = {"duty": duty, "counter_stage_s": counter_stage_s(settle_s),
              "tdc_clock_s": max(1e-12, sweep["tdc_offset_s"] + STAND_IN_FIRST_S),
              "fref_r_s": max(1e-12, sweep["retimer_instant_s"])}
    trial = settling.folder / "fit"
    trial.mkdir(exist_ok=True)
    cells, *_ = stand_in_cells(trial, vdd, parameters, band, word, frequency_hz, tap_s, timing)
    first = retimer_sweep.find_skew(settling, cells, trial, fcw=FCW)
    offset_move = sweep["tdc_offset_s"] - float(first["tdc_offset_s"])
    instant_move = sweep["retimer_instant_s"] - float(first["retimer_instant_s"])
    log(f"stand-in search before correction: TDC offset {first['tdc_offset_s'] * 1e12:.1f} ps, retimer instant "
        f"{first['retimer_instant_s'] * 1e12:.1f} ps, SKEW {first['skew_taps']:.2f} taps")
    timing["tdc_clock_s"] = max(1e-12, timing["tdc_clock_s"] + offset_move)
    timing["fref_r_s"] = max(1e-12, timing["fref_r_s"] + instant_move)
    cells, period_top, band_step, fine_step = stand_in_cells(settling.folder, vdd, parameters, band, word,
                                                             frequency_hz, tap_s, timing)
    found = retimer_sweep.find_skew(settling, cells, settling.folder, fcw=FCW)
    log_stand_in_sources(parameters, band, frequency_hz, tap_s, sweep, timing, settle_s, found)
    return cells, period_top, band_step, fine_step, found


def log_stand_in_sources(parameters, band, frequency_hz, tap_s, sweep, timing, settle_s, found):
    """One log line for every stand-in parameter, naming the run it comes from or why it stays generic."""
    fines = parameters.fine_units
    period = 1 / frequency_hz
    ckr_s = STAND_IN_FLOP_S + FLOP_OUTPUT_S
    lines = [
        f"DCO period at the preset codes {period * 1e12:.2f} ps: the start run at this corner",
        f"DCO band step {parameters.band_bit_s[0] * 1e15:.1f} fs a band LSB: the scans of band {band} "
        "and its neighbour at the middle fine word",
        f"DCO fine step {sorted(parameters.fine_unit_points)[-1][1] * 1e15:.2f} fs a unit: the scans of band "
        f"{band} at fine 0 and {fines}",
        f"DCO_T duty cycle {timing['duty']:.3f}: the scan of band {band} at fine {fines}",
        f"TDC tap {tap_s * 1e12:.3f} ps: the mean of the tap table from the TDC line run",
        f"TDC clock delay {timing['tdc_clock_s'] * 1e12:.1f} ps: gives the transistors' TDC offset of "
        f"{sweep['tdc_offset_s'] * 1e12:.1f} ps from the split retimer search (stand-ins "
        f"{found['tdc_offset_s'] * 1e12:.1f} ps in their own search)",
        f"TDC first tap {STAND_IN_FIRST_S * 1e12:.0f} ps: generic, because only its difference from the clock "
        "delay bears on the reading, and the clock delay is fitted to the measured offset",
        f"reference buffer FREF_R delay {timing['fref_r_s'] * 1e12:.1f} ps after FREF_T: gives the transistors' "
        f"retimer instant of {sweep['retimer_instant_s'] * 1e12:.1f} ps from the split retimer search "
        f"(stand-ins {found['retimer_instant_s'] * 1e12:.1f} ps, SKEW {found['skew_taps']:.2f} taps against "
        f"{sweep['skew_taps']:.2f})",
        f"reference buffer FREF_L and FREF_T delay {STAND_IN_REFBUF_S * 1e12:.0f} ps: generic, because it moves "
        "every reference edge alike and the start run places the first sample on the stand-ins' own edges",
        f"counter stage {timing['counter_stage_s'] * 1e12:.2f} ps: a full carry settles in "
        f"{settle_s * 1e12:.1f} ps, as the transistor counter's ripple did in the loop run",
        f"counter, TDC and retimer flop clock to output {STAND_IN_FLOP_S * 1e12:.0f} ps: generic, because the "
        f"controller captures CNT_Q and TDC_Q at the FREF_L fall, 2 ns later, and CKR samples the count "
        f"{ckr_s * 1e12:.0f} ps after the DCO_R fall, {(period * timing['duty'] + ckr_s) * 1e12:.0f} ps after the "
        f"DCO_C rise that the count settles from ({settle_s * 1e12:.1f} ps) and "
        f"{(period * (1 - timing['duty']) - ckr_s) * 1e12:.0f} ps before the next",
        f"output buffer {STAND_IN_OUTBUF_S * 1e12:.0f} ps: generic, because the lock error and the spur are "
        "taken from differences of CLK_OUT edges, which a fixed delay leaves as they are",
        f"bridges {BRIDGE_S * 1e12:.0f} ps in and 8 ps edges out: generic, because they lie inside the TDC offset "
        "and the retimer instant that the stand-in search measures and the fit corrects",
    ]
    for line in lines:
        log(f"stand-in {line}")


def stand_in_frequency(period_top, band_step, fine_step, band, word, fines):
    return 1 / (period_top + band_step * (127 - band) + fine_step * (fines - word))


def first_sample_age(loop, wave, vdd, offset):
    """Age of the last DCO_T rise at the TDC's sampling instant of the loop run's first sample, in UI."""
    dco = waveform.crossings(wave["time"], wave["dco_t"], vdd / 2, True)
    fref = waveform.crossings(wave["time"], wave["fref_t"], vdd / 2, True)
    if fref.size == 0:
        raise RuntimeError("the loop run has no FREF_T rise")
    instant = fref[np.argmin(np.abs(fref - loop.timing.edge(loop.first_sample)))]
    try:
        return loop_measure.lock_point_ui([instant], dco, offset)
    except ValueError as error:
        raise RuntimeError(f"first sample: {error}") from error


def realign_ui(age):
    """Shift in UI, within half a UI either way, that moves a first sample of this age onto the lock point."""
    return (TARGET_UI - age + 0.5) % 1.0 - 0.5


# A stand-in DCO's phase at wake follows its whole code history, so the start run does not
# predict the loop run's first sample; the settling run is repeated once when it lands this far off
REALIGN_LIMIT_UI = 0.05


def closed_loop(corner, cells_path, library, preset, gain, offset, samples, settings, realign=False, ripple=False):
    """Start run, step and closed-loop run at the preset codes; returns what the reports need.

    With realign, a loop run whose first sample lies more than REALIGN_LIMIT_UI from the lock
    point runs again with every reference edge from the first sample moved by the difference.
    """

    # Wake the DCO at the preset codes alone, for its start phase and drift
    age, drift, start_points, first = start_run(corner, cells_path, preset, offset, settings)
    if first > 0:
        log(f"start run completed with a {settings[first][0] * 1e12:.1f} ps step, "
            "and the loop run starts at that step")
    word = preset["word"]
    correction = int(round(drift * loop_deck.F_REF / gain))
    residual = drift - correction * gain / loop_deck.F_REF
    log(f"start run: first sample {age:.3f} UI after the last rise, mean drift {drift:+.4f} UI a cycle, "
        f"fine preset moved {correction:+d}")
    preset = dict(preset, word=word + correction)
    if not 0 <= preset["word"] <= preset["fines"]:
        raise RuntimeError(f"fine preset {preset['word']} outside the bank")

    # Put the first sample on the lock point, then advance the reference so that a later sample
    # lands in the count flip, where the prediction must replace it
    step, distance, sample = choose_step(preset, residual, samples - 1)
    log(f"step: advance {step:.3f} UI, sample {sample} after it predicted {distance:.2f} taps from the flip centre")
    loop = LoopRun(corner, cells_path, library, preset, samples, ripple)
    period = 1 / F_TARGET
    age_main = age + correction * gain / loop_deck.F_REF
    settle = ((TARGET_UI - age_main) % 1.0) * period
    for cycle in range(loop.first_sample, len(loop.timing.base)):
        loop.timing.delays[cycle] = settle - (step * period if cycle > loop.first_sample else 0.0)
    log(f"main run: first sample moved {settle * 1e12:.1f} ps, then the reference advanced {step * period * 1e12:.1f} ps")

    # Run the loop at the step that completed the start run, so that the fine preset holds
    rows, wave, points, final = loop.run(first, settings)
    if realign:
        shift = realign_ui(first_sample_age(loop, wave, corner.vdd, offset))
        if abs(shift) > REALIGN_LIMIT_UI:
            log(f"loop run: first sample {shift:+.3f} UI from the lock point, run again with the reference "
                f"moved {shift * period * 1e12:+.1f} ps from the first sample on")
            for cycle in range(loop.first_sample, len(loop.timing.base)):
                loop.timing.delays[cycle] += shift * period
            rows, wave, again, final = loop.run(first, settings)
            points += again
    if final != first:
        log(f"loop run completed at {settings[final][0] * 1e12:.1f} ps, not the start run's "
            f"{settings[first][0] * 1e12:.1f} ps, so the fine preset may be off the loop's lock")
    check_reference(loop, rows, wave, corner.vdd)
    check_wake(loop, rows)
    return {"loop": loop, "rows": rows, "wave": wave, "preset": preset, "step": step, "drift": drift,
            "residual": residual, "points": start_points + points}


class SubCorner:
    """The corner with its own run folder, for the settling run."""

    def __init__(self, corner, name):
        self.name = corner.name
        self.vdd = corner.vdd
        self.header = corner.header
        self.netlist = corner.netlist
        self.folder = corner.folder / name
        self.folder.mkdir(exist_ok=True)


def stage_cpu(stage, before):
    """Log the CPU seconds of the runs (child processes) and of this script since before.

    before is the pair that the last call returned, or (0, 0); returns the running pair."""
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = (runs.ru_utime + runs.ru_stime, own.ru_utime + own.ru_stime)
    log(f"{stage}: {total[0] - before[0]:.0f} CPU-s in runs, {total[1] - before[1]:.0f} CPU-s in the script")
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--samples", type=int, default=TRANSISTOR_SAMPLES,
                        help="phase samples of the transistor run after wake")
    arguments = parser.parse_args()
    if not LOCKED_TAIL + 5 <= arguments.samples <= 23:
        raise SystemExit(f"pll_bench: {arguments.samples} samples, {LOCKED_TAIL + 5} to 23 allowed")

    corner = Corner()
    log(f"corner {corner.name}, {corner.vdd} V")
    cells_path = cells_file(corner)
    _, fines = dco_ports(cells_path.read_text())
    log(f"dco: {fines} fine units")
    if fines != loop_deck.FINE_UNITS:
        raise RuntimeError(f"the DCO has {fines} fine pins and the controller drives {loop_deck.FINE_UNITS}")

    # Measure the blocks at this corner
    band, word, gain, scan = choose_band(corner, cells_path, corner.folder, fines)
    spent = stage_cpu("band scans", (0.0, 0.0))
    tap, offset, skew_taps, flip_taps, sweep = tdc_and_retimer(corner, cells_path)
    spent = stage_cpu("split retimer search", spent)
    period = 1 / F_TARGET
    preset = {"band": band, "word": word, "fines": fines, "gain_lsb_per_ui": loop_deck.F_REF / gain,
              "alpha_n": tap / period, "skew_taps": skew_taps, "flip_taps": flip_taps}
    log(f"preset: band {band}, fine {word}, {gain / 1e6:.3f} MHz per fine step, tap {tap * 1e12:.2f} ps, "
        f"TDC offset {offset * 1e12:.1f} ps, SKEW {skew_taps:.2f} taps, flip {flip_taps:.2f} taps, "
        f"DCO_T duty {scan['duty']:.3f}")
    library = build_logic(corner.folder)
    spent = stage_cpu("controller build", spent)

    # Ten cycles on transistors, started in lock, with the step after the first sample
    log(f"transistor run: every block on transistors, {arguments.samples} samples")
    run = closed_loop(corner, cells_path, library, preset, gain, offset, arguments.samples, SOLVER_SETTINGS,
                      ripple=True)
    sequence = report_transistors(corner, run["loop"], run["rows"], run["wave"], run["preset"], run["step"], offset)
    settle = counter_settle(corner, run["loop"], run["wave"])
    spent = stage_cpu("transistor start and loop runs", spent)

    # Replay the transistor run on the model, with the corner parameters of this bench's own runs
    tap_table = measure_tap_table(corner, cells_path)
    parameters = model_corner(corner, scan, sweep, tap_table, "schematic")
    frequency = (FCW - run["drift"]) * loop_deck.F_REF
    offset_hz = frequency - parameters.frequency_hz(band, word)
    log(f"model: DCO {offset_hz / 1e6:+.2f} MHz from the corner fit in the start run, "
        f"tap table {tap_table[-1] / 47 * 1e12:.2f} ps mean")
    registers = model_registers(run["loop"])
    error, gain_error = model_agreement(corner, parameters, registers, offset_hz, sequence, run["step"],
                                        run["residual"])
    print(f"model_error_pct = {error:.2f}")
    print(f"model_gain_error_pct = {gain_error:.2f}")
    spent = stage_cpu("tap table and model replay", spent)

    # Settling run: every block a stand-in fitted to this corner, with its own SKEW search
    settling = SubCorner(corner, "settling")
    mean_tap = tap_table[-1] / 47
    stand_ins, period_top, band_step, fine_step, found = fit_stand_ins(
        settling, corner.vdd, parameters, band, word, frequency, mean_tap, sweep, scan["duty"], settle)
    fines = parameters.fine_units
    stand_in_gain = (stand_in_frequency(period_top, band_step, fine_step, band, fines, fines)
                     - stand_in_frequency(period_top, band_step, fine_step, band, 0, fines)) / fines
    stand_in_offset = float(found["tdc_offset_s"]) + float(found["tap_s"])
    settling_preset = dict(preset, schedule=ACQUISITION, alpha_n=float(found["tap_s"]) / period,
                           skew_taps=float(found["skew_taps"]), flip_taps=float(found["flip_taps"]),
                           gain_lsb_per_ui=loop_deck.F_REF / stand_in_gain)
    log(f"settling run: stand-ins at {frequency / 1e9:.4f} GHz at band {band}, fine {word}, "
        f"{stand_in_gain / 1e6:.3f} MHz per fine step, tap {found['tap_s'] * 1e12:.2f} ps, "
        f"SKEW {found['skew_taps']:.2f} taps, flip {found['flip_taps']:.2f} taps")
    settled = closed_loop(settling, stand_ins, library, settling_preset, stand_in_gain, stand_in_offset,
                          SETTLING_SAMPLES, SETTLING_SETTINGS, realign=True)
    report_settling(settling, settled["loop"], settled["rows"], settled["wave"], settled["preset"])
    stage_cpu("settling search and run", spent)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"time points: transistor start and loop runs {run['points']}, settling runs {settled['points']}")
    print(f"time_points = {run['points']}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        sys.exit(1)
