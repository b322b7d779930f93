"""TDC mismatch bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

TAPS = 48
PS = 1e12

# Threshold mismatch: every device of the TDC gets delvtrand drawn from a Gaussian of 20 mV over
# the root of its fin count, one standard normal a device in netlist order from NumPy's
# default_rng (PCG64) seeded with the seed. The same eight seeds run at every corner.
SIGMA_ONE_FIN_V = 0.020
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)

# Line run: one DCO_T pulse, half a period at 4.5 GHz wide, so both edges are in the line at once
# as they are at the top frequency. The 2 ps largest step is the one the tdc bench keeps.
LEAD_S = 60e-12
PULSE_S = 111e-12
LINE_STEP_S = 2e-12
LINE_MARGIN_S = 40e-12
FIRST_LINE_S = 1.0e-9

# Comparator run: the differential input of every comparator ramps from -RAMP_V to +RAMP_V over
# CYCLES clock cycles, so each latch flips once, at its comparator's input offset. Inputs sit at
# half the supply. The rising DCO_T edge crosses its mid node near 0.12 V at tt, where the input
# pair is below threshold and a static comparison never resolves, so the offset at half the supply
# stands for both edges. A 10 mV ramp step is 0.06 ps on the tap edges (about 175 mV/ps at tt).
RAMP_V = 0.12
CYCLES = 24
PERIOD_S = 150e-12
READ_AT = 0.85
RAIL_BAND = 0.25

# Largest steps of the comparator run, tried in turn where it stops early. At 20 ps ngspice
# stopped a few cycles short of the end without an error.
COMPARATOR_STEPS_S = (5e-12, 2e-12, 1e-12)

# First clock edge of the comparator run
CLOCK_FIRST_S = 100e-12

OSDI = Path(os.environ.get("PDK_ROOT", "")) / "asap7/models/osdi/bsimcmg.osdi"
SPICEINIT = f"set num_threads=1\nosdi {OSDI}\n"

DEVICE = re.compile(r"^([NnMm]\S*)\s+(.*)$")


def log(text):
    print(f"# {text}", flush=True)


# Netlist

def tdc_subcircuit(netlist_text):
    """The tdc subcircuit of the signoff netlist, checked to hold transistors and capacitors only."""
    found = re.search(r"^\.subckt\s+tdc\b.*?^\.ends\b[^\n]*", netlist_text, re.S | re.M | re.I)
    if not found:
        raise ValueError("the netlist has no subcircuit tdc")
    text = found.group(0)
    kinds = set()
    for line in text.splitlines()[1:-1]:
        stripped = line.strip()
        if stripped and stripped[0] not in "*+.":
            kinds.add(stripped[0].upper())
        elif stripped.lower().startswith((".include", ".lib", ".subckt")):
            raise ValueError(f"the tdc subcircuit holds '{stripped[:40]}'")
    if "N" not in kinds or not kinds <= {"N", "C"}:
        raise ValueError(f"tdc is not a transistor netlist (device kinds {sorted(kinds)})")
    return text + "\n"


def seeded_netlist(text, seed):
    """The netlist with each device's delvtrand=0 replaced by its draw; also the draws by device name."""
    lines = text.splitlines()
    devices = []
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if not match:
            continue
        body = line.split("$")[0]
        zeros = re.findall(r"(?i)(?<!\S)delvtrand=0(?!\S)", body)
        fins = re.findall(r"(?i)(?<!\S)nfin=(\d+)(?!\S)", body)
        if len(zeros) != 1:
            raise ValueError(f"device {match.group(1)} does not carry exactly one delvtrand=0")
        if len(fins) != 1 or int(fins[0]) < 1:
            raise ValueError(f"device {match.group(1)} has no fin count")
        devices.append((index, match.group(1), int(fins[0])))
    if not devices:
        raise ValueError("no devices to offset")

    draws = np.random.default_rng(seed).standard_normal(len(devices))
    offsets = {}
    for (index, name, fins), draw in zip(devices, draws):
        value = SIGMA_ONE_FIN_V / np.sqrt(fins) * draw
        if name.lower() in offsets:
            raise ValueError(f"device {name} appears twice")
        offsets[name.lower()] = value
        body, sep, comment = lines[index].partition("$")
        body = re.sub(r"(?i)(?<!\S)delvtrand=0(?!\S)", f"delvtrand={value:.6e}", body)
        lines[index] = body + sep + comment
    return "\n".join(lines) + "\n", offsets


def comparator_groups(text):
    """The clock net of each comparator, from the gate of the device on its tail node."""
    groups = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        nodes = match.group(2).split()
        tail = re.fullmatch(r"(?i)tail(\d+)", nodes[0])
        clock = re.fullmatch(r"(?i)clk(\d+)", nodes[1])
        if tail and clock:
            groups[int(tail.group(1))] = int(clock.group(1))
    if sorted(groups) != list(range(TAPS)):
        raise ValueError(f"tail clocks found for {len(groups)} of {TAPS} comparators")
    return [groups[i] for i in range(TAPS)]


def comparator_subcircuit(text, level):
    """The TDC with its line taken out and every comparator input driven from the node RAMP.

    Each tap sits at level plus half the ramp and its mid node at level less half, so the ramp is
    the differential input of every comparator."""
    lines = text.splitlines()
    header = lines[0].split()
    if len(header) < 2 or header[0].lower() != ".subckt" or header[1].lower() != "tdc":
        raise ValueError("not the tdc subcircuit")
    kept = [".subckt tdc_comparators VDD VSS FREF_T RAMP " + " ".join(f"TDC_Q{i}" for i in range(TAPS))
            + " params: cwire=0.15f"]
    dropped = 0
    for line in lines[1:]:
        if line.strip().startswith("+"):
            continue
        match = DEVICE.match(line)
        if match and re.fullmatch(r"(?i)(tap|mid)\d+", match.group(2).split()[0]):
            dropped += 1
            continue
        if line.strip().lower().startswith(".ends"):
            break
        kept.append(line)
    if dropped != 4 * TAPS:
        raise ValueError(f"{dropped} line devices found, not {4 * TAPS}")
    for i in range(TAPS):
        kept.append(f"Btap{i} tap{i} VSS V={level:.6f}+0.5*v(RAMP)")
        kept.append(f"Bmid{i} mid{i} VSS V={level:.6f}-0.5*v(RAMP)")
    kept.append(".ends tdc_comparators")
    return "\n".join(kept) + "\n"


# Decks

def line_deck(header, cells, stop):
    outputs = " ".join(f"TDC_Q{i}" for i in range(TAPS))
    loads = "\n".join(f"Cw_q{i} TDC_Q{i} 0 {{cwire*cap_scale}}" for i in range(TAPS))
    lines = " ".join(f"line{i}" for i in range(TAPS))
    levels = " ".join(f"v(xdut.tap{i})" for i in range(TAPS))
    return f"""TDC mismatch line run
.include {header}
.include {cells}
.param cwire=0.15f

Vdd VDD 0 {{vdd}}
Vtdc VDD_TDC 0 {{vdd}}

* Hold FREF_T low, so the comparators stay in precharge as they are before a sample
Vfref fref_in 0 {{vdd}}
Nfref_p FREF_T fref_in VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0
Nfref_n FREF_T fref_in 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Cw_fref_t FREF_T 0 {{cwire*cap_scale}}

* Send one DCO_T pulse, a fall and then a rise
Vdco dco_in 0 PULSE(0 {{vdd}} {LEAD_S - 6e-12:.6e} 12p 12p {PULSE_S - 12e-12:.6e} 10n)
Ndco_p DCO_T dco_in VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0
Ndco_n DCO_T dco_in 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cw_dco_t DCO_T 0 {{cwire*cap_scale}}

xdut VDD_TDC 0 DCO_T FREF_T {outputs} tdc cwire={{cwire}}
{loads}

.options noopiter
.control
tran {LINE_STEP_S:.3e} {stop:.6e}
foreach i {" ".join(str(i) for i in range(TAPS))}
  let line$i = v(xdut.tap$i) - v(xdut.mid$i)
end
wrdata line_diff.txt {lines}
wrdata line_level.txt {levels}
let last_time = time[length(time) - 1]
echo "# stop_time $&last_time"
.endc
.end
"""


def comparator_deck(header, cells, period, largest_step):
    outputs = " ".join(f"TDC_Q{i}" for i in range(TAPS))
    loads = "\n".join(f"Cw_q{i} TDC_Q{i} 0 {{cwire*cap_scale}}" for i in range(TAPS))
    start = CLOCK_FIRST_S - period / 2
    stop = CLOCK_FIRST_S + CYCLES * period
    saved = " ".join(f"v(TDC_Q{i})" for i in range(TAPS))
    return f"""TDC mismatch comparator run
.include {header}
.include {cells}
.param cwire=0.15f

Vdd VDD 0 {{vdd}}
Vtdc VDD_TDC 0 {{vdd}}

* Clock the comparators through the reference driver of the tdc bench
Vfref fref_in 0 PULSE({{vdd}} 0 {CLOCK_FIRST_S - 5e-12:.6e} 10p 10p {period / 2 - 10e-12:.6e} {period:.6e})
Nfref_p FREF_T fref_in VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0
Nfref_n FREF_T fref_in 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Cw_fref_t FREF_T 0 {{cwire*cap_scale}}

* Ramp the differential input across every comparator's offset
Vramp RAMP 0 PWL(0 {-RAMP_V} {start:.6e} {-RAMP_V} {stop:.6e} {RAMP_V})

xdut VDD_TDC 0 FREF_T RAMP {outputs} tdc_comparators cwire={{cwire}}
{loads}

.options noopiter
.control
tran 1p {stop:.6e} 0 {largest_step:.3e}
wrdata comparator_clock.txt v(FREF_T) v(RAMP) {" ".join(f"v(xdut.clk{g})" for g in range(6))}
wrdata comparator_outputs.txt {saved}
let last_time = time[length(time) - 1]
echo "# stop_time $&last_time"
.endc
.end
""", stop


def ngspice(deck_path, stop):
    """Run one deck in its folder; fails unless ngspice exits cleanly at its stop time."""
    folder = deck_path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"{deck_path.name}: ngspice exit {result.returncode}; see {log_path}")
    check_stop(text, stop, log_path)
    return text


def check_stop(text, stop, where):
    """The run must have echoed a stop time at or past the one asked for."""
    stops = re.findall(r"^# stop_time (\S+)", text, re.M)
    try:
        reached = float(stops[-1]) if stops else None
    except ValueError:
        reached = None
    # ngspice echoes six digits, so allow for its rounding
    if reached is None or reached < stop * (1 - 1e-5):
        raise RuntimeError(f"{where}: run stopped before {stop:.4g} s")
    return reached


# Line run

def single_crossing(t, v, rising):
    """The one zero crossing of v in the given direction, and the slope between its two samples."""
    above = v > 0
    ups = np.nonzero(~above[:-1] & above[1:])[0]
    downs = np.nonzero(above[:-1] & ~above[1:])[0]
    wanted, other = (ups, downs) if rising else (downs, ups)
    if wanted.size != 1:
        raise ValueError(f"{wanted.size} {'rising' if rising else 'falling'} crossings, not one")
    j = wanted[0]
    slope = (v[j + 1] - v[j]) / (t[j + 1] - t[j])
    return t[j] - v[j] / slope, slope


def line_edges(diff, level, stop):
    """Zero crossings of tap minus mid node for the DCO_T fall (row 0) and rise (row 1).

    Returns the crossing times, the slopes there in V/s and the tap level at each crossing."""
    t = diff["time"]
    if t[-1] < stop * (1 - 1e-5) or level["time"][-1] < stop * (1 - 1e-5):
        raise ValueError(f"the line data end at {t[-1]:.4g} s, before {stop:.4g} s")
    times = np.empty((2, TAPS))
    slopes = np.empty((2, TAPS))
    levels = np.empty((2, TAPS))
    for i in range(TAPS):
        v = diff[f"line{i}"]
        for row, rising in ((0, False), (1, True)):
            try:
                times[row, i], slopes[row, i] = single_crossing(t, v, rising)
            except ValueError as error:
                raise ValueError(f"tap {i}: {error}") from None
            levels[row, i] = np.interp(times[row, i], level["time"], level[f"tap{i}"])
    if not np.all(times[0] < times[1]):
        raise ValueError("a tap rose before it fell")
    if np.any(np.diff(times, axis=1) <= 0):
        raise ValueError("a tap crossed before the tap ahead of it")
    if times[1, -1] > stop - LINE_MARGIN_S / 2:
        raise ValueError(f"tap {TAPS - 1} crossed {(stop - times[1, -1]) * PS:.1f} ps before the stop")
    return times, slopes, levels


# Comparator run

def comparator_offsets(clock, outputs, supply, period, groups):
    """Input offset of each comparator in volts, and the lag of its group clock behind their mean.

    The offset is the ramp midway between the last sample that reads low and the first that reads
    high, each taken at the rise of the comparator's own group clock."""
    t = clock["time"]
    fref = waveform.crossings(t, clock["fref"], supply / 2, rising=True)
    if fref.size != CYCLES:
        raise ValueError(f"{fref.size} FREF_T rises for {CYCLES} cycles")
    count = max(groups) + 1
    instants = np.empty((count, CYCLES))
    for g in range(count):
        rises = waveform.crossings(t, clock[f"clk{g}"], supply / 2, rising=True)
        for k, edge in enumerate(fref):
            after = rises[(rises > edge) & (rises < edge + period / 2)]
            if after.size != 1:
                raise ValueError(f"clock group {g}: {after.size} rises after FREF_T rise {k}")
            instants[g, k] = after[0]
    lags = (instants - fref).mean(axis=1)
    lags = lags[groups] - lags.mean()

    # Read each latch late in the cycle, before the next FREF_T rise
    read = outputs["time"]
    reads = fref + READ_AT * period
    if read[-1] < reads[-1]:
        raise ValueError("the comparator outputs end before the last read")
    offsets = np.empty(TAPS)
    for i, g in enumerate(groups):
        ramp = np.interp(instants[g], t, clock["ramp"])
        levels = np.interp(reads, read, outputs[f"q{i}"]) / supply
        high = levels > 0.5
        flips = np.nonzero(np.diff(high.astype(int)))[0]
        if flips.size != 1 or high[0]:
            raise ValueError(f"comparator {i} reads {''.join('1' if bit else '0' for bit in high)}, "
                             f"not one flip from low to high")
        k = flips[0] + 1

        # Only the two reads either side of the flip may find a latch still resolving
        unsettled = np.nonzero((levels > RAIL_BAND) & (levels < 1 - RAIL_BAND))[0]
        if np.any((unsettled < k - 1) | (unsettled > k)):
            raise ValueError(f"comparator {i} has not settled {READ_AT * period * PS:.0f} ps after FREF_T "
                             f"in cycle {unsettled[0]}")
        offsets[i] = (ramp[k - 1] + ramp[k]) / 2
    return offsets, lags


# Figures

def effective_times(times, slopes, offsets, lags):
    """Tap times as the comparators read them.

    A comparator reads the edge as arrived once tap minus mid passes its offset, which takes
    offset / slope after the zero crossing, on either edge. A comparator clocked late samples late,
    so its tap looks early by that lag."""
    return times + offsets[None, :] / slopes - lags[None, :]


def seed_figures(effective):
    """Least span and coarsest step over the two edges, and the finest step."""
    steps = np.diff(effective, axis=1)
    return {
        "span_ps": float((effective[:, -1] - effective[:, 0]).min() * PS),
        "step_ps": float(steps.max() * PS),
        "step_min_ps": float(steps.min() * PS),
    }


def worst(figures):
    """Least span and coarsest step over the seeds, each with its seed."""
    if not figures:
        raise ValueError("no seed gave figures")
    for seed, values in figures.items():
        for name in ("span_ps", "step_ps"):
            if not np.isfinite(values.get(name, np.nan)):
                raise ValueError(f"seed {seed} gave no {name}")
    span_seed = min(figures, key=lambda seed: figures[seed]["span_ps"])
    step_seed = max(figures, key=lambda seed: figures[seed]["step_ps"])
    return (figures[span_seed]["span_ps"], span_seed), (figures[step_seed]["step_ps"], step_seed)


# Runs

class Corner:
    """The corner that signoff runs, from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"tdc_mismatch: {', '.join(missing)} not set; run it through signoff")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])


def run_comparators(deck, cells, header, groups, supply):
    """Comparator run, again at a smaller largest step each time it stops early."""
    for largest_step in COMPARATOR_STEPS_S:
        text, stop = comparator_deck(header, cells.name, PERIOD_S, largest_step)
        deck.write_text(text)
        try:
            ngspice(deck, stop)
            break
        except RuntimeError as error:
            if largest_step == COMPARATOR_STEPS_S[-1]:
                raise
            log(f"{error}; running again with a smaller step")
            deck.with_suffix(".log").replace(deck.with_name(f"{deck.stem}_{largest_step * PS:g}ps.log"))
    folder = deck.parent
    clock = waveform.read_wrdata(folder / "comparator_clock.txt", ["fref", "ramp"] + [f"clk{g}" for g in range(6)])
    outputs = waveform.read_wrdata(folder / "comparator_outputs.txt", [f"q{i}" for i in range(TAPS)])
    return comparator_offsets(clock, outputs, supply, PERIOD_S, groups)


def run_seed(corner, tdc_text, seed, line_stop):
    """Line and comparator runs of one seed; returns its figures and when its last tap rose."""
    folder = corner.folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    seeded, offsets = seeded_netlist(tdc_text, seed)
    cells = folder / "tdc_seed.sp"
    cells.write_text(f"* tdc with the threshold offsets of seed {seed}\n" + seeded)
    spread = np.array(list(offsets.values()))
    log(f"seed {seed}: {spread.size} devices, delvtrand {spread.std() * 1e3:.2f} mV rms, "
        f"{np.abs(spread).max() * 1e3:.1f} mV largest")

    # Time both edges down the line
    deck = folder / "line.sp"
    deck.write_text(line_deck(corner.header, cells.name, line_stop))
    ngspice(deck, line_stop)
    diff = waveform.read_wrdata(folder / "line_diff.txt", [f"line{i}" for i in range(TAPS)])
    level = waveform.read_wrdata(folder / "line_level.txt", [f"tap{i}" for i in range(TAPS)])
    times, slopes, levels = line_edges(diff, level, line_stop)

    # Find each comparator's input offset
    compare = folder / "tdc_comparators.sp"
    compare.write_text(f"* comparators of seed {seed} with the line taken out\n"
                       + comparator_subcircuit(seeded, corner.vdd / 2))
    offsets_v, lags = run_comparators(folder / "comparators.sp", compare, corner.header,
                                      comparator_groups(seeded), corner.vdd)

    effective = effective_times(times, slopes, offsets_v, lags)
    figures = seed_figures(effective)
    line_alone = seed_figures(times)
    shift = np.abs(offsets_v[None, :] / slopes).max()
    log(f"seed {seed}: span {figures['span_ps']:.2f} ps, coarsest step {figures['step_ps']:.2f} ps, "
        f"finest {figures['step_min_ps']:.2f} ps; line alone {line_alone['span_ps']:.2f} ps span, "
        f"{line_alone['step_ps']:.2f} ps step; comparator offsets {offsets_v.std() * 1e3:.1f} mV rms, "
        f"{np.abs(offsets_v).max() * 1e3:.1f} mV largest, at most {shift * PS:.2f} ps; "
        f"clock groups {np.ptp(lags) * PS:.2f} ps apart; edges cross at {levels[0].mean():.3f} V "
        f"(fall) and {levels[1].mean():.3f} V (rise)")
    return figures, times[1, -1]


def line_stop_after(last_rise, first_rise):
    """Stop time of the next line run, from the latest last-tap rise seen so far.

    The stop falls on a whole picosecond, because ngspice echoes the last time with five digits."""
    stop = last_rise + max(LINE_MARGIN_S, 0.1 * (last_rise - first_rise))
    return np.ceil(stop * PS - 1e-6) / PS


def main():
    corner = Corner()
    log(f"corner {corner.name}, {corner.vdd} V; seeds {', '.join(map(str, SEEDS))}; "
        f"delvtrand sigma {SIGMA_ONE_FIN_V * 1e3:g} mV over the root of the fin count")
    tdc_text = tdc_subcircuit(corner.netlist.read_text())
    corner.header.read_text()
    start = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]

    # The first seed runs long enough for an edge at ss with doubled wire loads; the others stop
    # a margin after the latest last tap seen
    figures = {}
    line_stop = LEAD_S + PULSE_S + FIRST_LINE_S
    latest = 0.0
    for seed in SEEDS:
        figures[seed], last_rise = run_seed(corner, tdc_text, seed, line_stop)
        latest = max(latest, last_rise)
        line_stop = line_stop_after(latest, LEAD_S + PULSE_S)

    (span, span_seed), (step, step_seed) = worst(figures)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    ngspice_cpu, script_cpu = (end.ru_utime + end.ru_stime - begin.ru_utime - begin.ru_stime
                               for end, begin in zip(used, start))
    log(f"least span at seed {span_seed}, coarsest step at seed {step_seed}; "
        f"{ngspice_cpu / 60:.2f} CPU-minutes of ngspice and {script_cpu / 60:.2f} of the script for "
        f"{len(SEEDS)} seeds")
    print(f"span_ps = {span:.3f}")
    print(f"step_ps = {step:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"tdc_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
