"""Retimer sweep bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

BLOCKS = ["refbuf", "tdc", "retimer", "counter"]
TAPS = 48
COUNT_BITS = 5
F_REF = 250e6
FCW_LOW = 12
FCW_HIGH = 18
FINE_STEP_S = 2e-12
LOCAL_TAPS = 3.0
RAIL_BAND = 0.25
OSDI = Path(os.environ.get("PDK_ROOT", "")) / "asap7/models/osdi/bsimcmg.osdi"
SPICEINIT = f"set num_threads=1\nosdi {OSDI}\n"

# FREF stays high for 1.3 DCO periods, so that its fall lands 0.3 periods clear of the retimer's
# instant whenever its rise meets it, and low for at least 1.25, so that the retimer samples each
# level cleanly at least once.
HIGH_PERIODS = 1.3
LOW_PERIODS = 1.25

# The last CKR comes up to two periods after FREF, and its count is read 100 ps later
# The reference buffer's FREF_R comes about 150 ps after the FREF_IN edge at ss, so TAIL_S leaves
# room for it, a CKR that waits a third period at the flip, and the count read.
TAIL_PERIODS = 2.0
TAIL_S = 0.45e-9

# Phases spread over the period at FCW 18 and FCW 12, and the reach of the 2 ps steps at FCW 12
# either side of the flip that FCW 18 predicts
SEARCH_POINTS = 12
LOW_POINTS = 8
PREDICT_S = 6e-12

DCO_START_S = 100e-12
WARM_UP_S = 0.2e-9
REF_RAMP_S = 100e-12 / 0.6

# The ring source has the same edge at both words, so that a reference phase gives the same age
RING_EDGE_S = 45e-12
MAX_STEP_S = 4e-12

# Solver settings, tried in turn where a run stops early: the scale of the largest step and the
# charge tolerance (None for the ngspice default). The one that last passed is kept for the later
# runs of the process. The default tolerance of 10 fC is far above the charge on a node here
# (0.1 fC on 0.15 fF), so the truncation error never shortens a step. At ff a 4 ps step across a
# fast DCO chain edge can then fail to converge, and ngspice starts each retry of the OSDI devices
# from the failed iterate, so the run stops with "timestep too small". A 0.1 fC tolerance
# shortens the steps at those edges, which gets past some of these stops but not all.
SOLVER_SETTINGS = ((1.0, None), (1.0, 1e-16), (0.75, 1e-16), (0.5, 1e-16))
SOLVER_SETTING = [SOLVER_SETTINGS[0]]

COUNT_NAMES = [f"CNT_Q{k}" for k in range(COUNT_BITS)]
TDC_NAMES = [f"TDC_Q{k}" for k in range(TAPS)]
EDGE_NAMES = ["FREF_T", "FREF_R", "CKR", "DCO_T", "DCO_C", "DCO_R", "xtdc.tap0", "xtdc.tap47"]


def log(text):
    print(f"# {text}", flush=True)


class Corner:
    """The corner that signoff runs, from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER", "SIGNOFF_PROCESS") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"retimer_sweep: {', '.join(missing)} not set; run it through signoff")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ["SIGNOFF_PROCESS"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])


def check_header(corner):
    """The header must load the corner's own model file and supply."""
    text = corner.header.read_text()
    models = re.findall(r"^\.include\s+\S*7nm_(\w+)\.pm", text, re.M | re.I)
    if [name.lower() for name in models] != [corner.process.lower()]:
        raise RuntimeError(f"{corner.header}: models {models} for process {corner.process}")
    supply = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not supply or abs(float(supply.group(1)) - corner.vdd) > 1e-6:
        raise RuntimeError(f"{corner.header}: supply does not match {corner.vdd} V")
    if not re.search(r"^\.param\s+cap_scale\s*=", text, re.M | re.I):
        raise RuntimeError(f"{corner.header}: no cap_scale")


def transistor_cells(netlist_text):
    """Subcircuits of the four blocks, each checked to be made of transistors only."""
    found = {}
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.S | re.M | re.I)
    for match in pattern.finditer(netlist_text):
        found[match.group(1).lower()] = match.group(0)
    cells = []
    for name in BLOCKS:
        if name not in found:
            raise RuntimeError(f"the netlist has no subcircuit {name}")
        body = found[name].splitlines()[1:-1]
        devices = [line for line in body if line.strip() and line.strip()[0] not in "*+."]
        kinds = {line.strip()[0].upper() for line in devices}
        transistors = [line for line in devices if line.strip()[0] in "Nn"]
        if not transistors or not kinds <= {"N", "C", "R"}:
            raise RuntimeError(f"{name} is not a transistor netlist (device kinds {sorted(kinds)})")
        cells.append(found[name])
    return "* blocks of the retimer sweep\n" + "\n".join(cells) + "\n"


def ngspice(deck_path, folder, expect_stop):
    """Run one deck, and fail unless it reached its stop time; returns its time points."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"{deck_path.name}: ngspice exit {result.returncode}; see {log_path}")
    stops = re.findall(r"^# stop_time (\S+)", text, re.M)
    if not stops or float(stops[-1]) < expect_stop * (1 - 1e-5):
        raise RuntimeError(f"{deck_path.name}: run stopped before {expect_stop:.4g} s; see {log_path}")
    points = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text)
    return int(points[-1]) if points else 0


def simulate(deck_path, folder, stop, make_deck, largest_step=MAX_STEP_S):
    """Run a deck, and again at the next solver setting each time it stops early.

    make_deck takes the largest step and the charge tolerance (None for the default)."""
    while True:
        scale, charge = SOLVER_SETTING[0]
        deck_path.write_text(make_deck(largest_step * scale, charge))
        try:
            return ngspice(deck_path, folder, stop)
        except RuntimeError as error:
            index = SOLVER_SETTINGS.index(SOLVER_SETTING[0]) + 1
            if index == len(SOLVER_SETTINGS):
                raise
            SOLVER_SETTING[0] = SOLVER_SETTINGS[index]
            scale, charge = SOLVER_SETTING[0]
            log(f"{error}; running again with a {largest_step * scale * 1e12:g} ps step and "
                f"{'the default' if charge is None else f'a {charge:g} C'} charge tolerance")
            failed = deck_path.with_name(f"{deck_path.stem}_failed{index}.log")
            deck_path.with_suffix(".log").replace(failed)


def read_table(path, names):
    """An ngspice wrdata file with one time column and named vectors."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        raw = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable data file ({error})") from error
    wanted = [name.lower() for name in names]
    columns = [column.lower() for column in header]
    if len(columns) != len(wanted) + 1 or raw.shape[1] != len(columns):
        raise ValueError(f"{path}: {raw.shape[1]} columns for {len(wanted)} vectors")
    if raw.shape[0] < 2 or not np.all(np.isfinite(raw)):
        raise ValueError(f"{path}: too few rows or values that are not numbers")
    data = {"time": raw[:, 0]}
    for index, name in enumerate(wanted):
        if columns[index + 1] not in (name, f"v({name})"):
            raise ValueError(f"{path}: column {index + 1} is {header[index + 1]}, not {name}")
        data[name] = raw[:, index + 1]
    steps = np.diff(data["time"])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time runs backwards")
    # Drop repeated times, which the printed digits give after the tiny steps at a breakpoint
    if np.any(steps == 0):
        keep = np.append(steps > 0, True)
        data = {name: values[keep] for name, values in data.items()}
    return data


# TDC word decode, as the logic does it

def majority(bits):
    """Single-tap bubbles suppressed by a majority of three; the end taps kept."""
    bits = np.asarray(bits, dtype=int)
    if bits.shape != (TAPS,) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a TDC word is 48 bits of 0 or 1")
    level = bits.copy()
    level[1:-1] = ((bits[:-2] & bits[1:-1]) | (bits[1:-1] & bits[2:]) | (bits[:-2] & bits[2:]))
    return level


def decode_word(bits):
    """dT_R and dT_F in taps from tap 0 back, None where the edge is missing from the word."""
    level = majority(bits)
    changes = [i for i in range(1, TAPS) if level[i] != level[i - 1]]
    first = changes[0] if changes else None
    second = changes[1] if len(changes) > 1 else None
    if level[0]:
        return first, second
    return second, first


def rise_taps(dt_r, dt_f, period_taps):
    """Age of the last rising edge in taps, from dT_F half a period on when the rise is missing."""
    if dt_r is not None:
        return float(dt_r)
    if dt_f is not None:
        return dt_f + period_taps / 2
    return None


def edges_off(rise, skew_taps, period_taps):
    """Rising edges between FREF and CKR by the logic's rule: two when (dT_R + SKEW) > half a period."""
    return 2 if rise + skew_taps > period_taps / 2 else 1


# Flip and count errors

def flip_bracket(ages, between):
    """Age of the oldest point that counts one edge between FREF and CKR, and of the youngest
    that counts two."""
    ages = np.asarray(ages, dtype=float)
    between = np.asarray(between)
    if ages.shape != between.shape or ages.size < 2:
        raise ValueError("ages and edge counts must match and hold at least two points")
    ones = ages[between == 1]
    twos = ages[between == 2]
    if ones.size == 0 or twos.size == 0:
        raise ValueError("the sweep does not bracket the flip (one or two edges throughout)")
    return float(ones.max()), float(twos.min())


def find_flip(ages, between):
    """Where the edges between FREF and CKR go from one to two, over the age of the last rise.

    Returns the centre and width of the flip in the units of `ages`. The width runs from the
    youngest point that counts two to the oldest that counts one where they overlap, or spans the
    gap between the last one and the first two where they do not."""
    last_one, first_two = flip_bracket(ages, between)
    return (last_one + first_two) / 2, abs(last_one - first_two)


def local_intercept(ages, rises, centre, span):
    """Mean of dT_R less the age, in taps, over points within `span` taps of the centre."""
    ages = np.asarray(ages, dtype=float)
    rises = np.asarray(rises, dtype=float)
    near = np.abs(ages - centre) <= span
    if np.count_nonzero(near) < 2:
        raise ValueError(f"fewer than two TDC readings within {span} taps of the flip")
    return float(np.mean(rises[near] - ages[near]))


def skew_at_flip(ages, rises, between, period_taps):
    """SKEW = N/2 - dT_R at the flip, and the flip's width, both in taps."""
    centre, width = find_flip(ages, between)
    rise_at_flip = centre + local_intercept(ages, rises, centre, LOCAL_TAPS)
    return period_taps / 2 - rise_at_flip, width, centre


def count_errors(rises, counts, truths, skew_taps, flip_taps, period_taps):
    """Points whose count less the rule's edges differs from the rises up to the one dT_R names.

    Points whose (dT_R + SKEW) lies within 1 + FLIP/2 taps of half a period are replaced by the
    logic's prediction and are not counted. A point with no rising or falling edge in its word, or
    no count, is an error."""
    errors = 0
    replaced = 0
    for rise, count, truth in zip(rises, counts, truths):
        if rise is None or count is None or truth is None:
            errors += 1
            continue
        if abs(rise + skew_taps - period_taps / 2) <= 1 + flip_taps / 2:
            replaced += 1
            continue
        if count - edges_off(rise, skew_taps, period_taps) != truth:
            errors += 1
    return errors, replaced


# Decks

def dco_buffer(suffix):
    """One of the DCO's output chains from the ring node, as sized in the DCO."""
    return (f"Nbuf_{suffix}_p1 tap_{suffix} ring VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ as in the DCO\n"
            f"Nbuf_{suffix}_n1 tap_{suffix} ring VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ as in the DCO\n"
            f"Nbuf_{suffix}_p2 DCO_{suffix.upper()} tap_{suffix} VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ as in the DCO\n"
            f"Nbuf_{suffix}_n2 DCO_{suffix.upper()} tap_{suffix} VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ as in the DCO\n"
            f"Cw_tap_{suffix} tap_{suffix} VSS {{cwire*cap_scale}}")


def ring_stage():
    """The ring stage that drives ring3 and its load, inverting the source."""
    return ("Nring_p ring ring_source VDD VDD pmos_lvt l=60n nfin=16 delvtrand=0 $ a third of a ring stage, 60n as in the ring\n"
            "Nring_n ring ring_source VSS VSS nmos_lvt l=60n nfin=16 delvtrand=0 $ a third of a ring stage, 60n as in the ring\n"
            "Cring ring VSS {4f*cap_scale} $ ring node load besides the four output chains")


def reference_points(edges, high, vdd):
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + REF_RAMP_S, vdd), (start + high, vdd), (start + high + REF_RAMP_S, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def sweep_plan(fcw, phases):
    """Reference edge start times: a warm-up edge, then one edge for each phase.

    Each edge starts at the first instant that holds a phase still to run, once the last edge has
    been high and low for long enough. Returns the edges, the phases in their order, and the stop."""
    period = 1 / (fcw * F_REF)
    remaining = list(np.mod(np.asarray(phases, dtype=float), period))
    gap = (HIGH_PERIODS + LOW_PERIODS) * period
    edges = [DCO_START_S + np.ceil(WARM_UP_S / period) * period]
    order = []
    while remaining:
        earliest = edges[-1] + gap
        waits = np.mod(np.array(remaining) - (earliest - DCO_START_S), period)
        # a wait of a whole period less rounding is no wait
        waits[waits > period * (1 - 1e-9)] -= period
        pick = int(np.argmin(waits))
        edges.append(earliest + waits[pick])
        order.append(remaining.pop(pick))
    stop = edges[-1] + TAIL_PERIODS * period + TAIL_S
    return np.array(edges), np.array(order), stop


def sweep_deck(header, cells_path, vdd, fcw, edges, stop, max_step, data_name, charge_tolerance=None):
    period = 1 / (fcw * F_REF)
    high = HIGH_PERIODS * period
    edge = RING_EDGE_S
    phase = f"(time - {DCO_START_S:.6e} - {period:.6e}*floor((time - {DCO_START_S:.6e})/{period:.6e}))"
    # The logic's capture flops load each output with one small gate and its wire
    loads = "\n".join(f"Cin_{name} {name} VSS {{(cwire + 0.1f)*cap_scale}}" for name in TDC_NAMES + COUNT_NAMES)
    saved = " ".join(f"v({name})" for name in EDGE_NAMES + TDC_NAMES + COUNT_NAMES)
    return f"""Retimer sweep at FCW {fcw}
.include {header}
.include {cells_path}
.param cwire=0.15f

* Ramp the supply up from zero
Vdd VDD 0 pwl(0 0 50p {{vdd}})
Vss VSS 0 0

* Drive a ring node, then the DCO's own output chains
* The source idles low, so that no gate sits above the supply while it ramps. It and the reference
* are B sources, whose corners set no breakpoints; each breakpoint cost about five time points.
Bring ring_source 0 V={{vdd}}*(time < {DCO_START_S:.6e} ? 0 : max(0, min(1, min({phase}/{edge:.4e}, ({period / 2 + edge:.6e} - {phase})/{edge:.4e}))))
{ring_stage()}
{dco_buffer("c")}
{dco_buffer("t")}
{dco_buffer("r")}
Nbuf_o_p1 tap_o ring VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ DCO_O chain input, as in the DCO
Nbuf_o_n1 tap_o ring VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ DCO_O chain input, as in the DCO
Cw_tap_o tap_o VSS {{cwire*cap_scale}}

* Reference through its source resistance
Bfref fref_source 0 V=pwl(time, {reference_points(edges, high, vdd).replace(" ", ", ")})
Rfref fref_source FREF_IN 50

* Blocks, joined as in pll_analog
xrefbuf VDD VSS FREF_IN FREF_L FREF_T FREF_R refbuf
xtdc VDD VSS DCO_T FREF_T {" ".join(TDC_NAMES)} tdc
xretimer VDD VSS FREF_R DCO_R CKR retimer
xcounter VDD VSS DCO_C CKR {" ".join(COUNT_NAMES)} counter
Cw_fref_t FREF_T VSS {{cwire*cap_scale}}
Cw_fref_r FREF_R VSS {{cwire*cap_scale}}
Cw_ckr CKR VSS {{cwire*cap_scale}}
Cw_dco_c DCO_C VSS {{cwire*cap_scale}}
Cw_dco_t DCO_T VSS {{cwire*cap_scale}}
Cw_dco_r DCO_R VSS {{cwire*cap_scale}}

* Logic clock tree input
Nclock_p clock_tree FREF_L VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ four fins of clock tree input
Nclock_n clock_tree FREF_L VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ four fins of clock tree input
Cw_fref_l FREF_L VSS {{cwire*cap_scale}}
Cw_clock_tree clock_tree VSS {{cwire*cap_scale}}

* Capture flop inputs of the logic
{loads}

.tran 0.5p {stop:.6e} 0 {max_step:.3e}
.options method=trap rshunt=1e9{"" if charge_tolerance is None else f" chgtol={charge_tolerance:g}"}
.save {saved}
.control
run
let last_time = time[length(time) - 1]
echo "# stop_time $&last_time"
set wr_singlescale
set wr_vecnames
wrdata {data_name} {saved}
.endc
.end
"""


# Runs

def paired_rises(dco_t, dco_c, period):
    """Rising edges of DCO_T and DCO_C, which must pair one to one."""
    if dco_t.size != dco_c.size or dco_t.size < 4:
        raise ValueError(f"{dco_t.size} DCO_T and {dco_c.size} DCO_C rises")
    if np.any(np.abs(dco_t - dco_c) > period / 4):
        raise ValueError("DCO_T and DCO_C rises do not pair")
    if np.any(np.abs(np.diff(dco_t) - period) > period / 10):
        raise ValueError("DCO_T rises are not one period apart")


def line_tap(data, vdd, tap_guess):
    """Mean tap from tap 0 to tap 47 over every rising edge in the run."""
    first = waveform.crossings(data["time"], data["xtdc.tap0"], vdd / 2, rising=True)
    last = waveform.crossings(data["time"], data["xtdc.tap47"], vdd / 2, rising=True)
    first = first[first > DCO_START_S]
    expect = (TAPS - 1) * tap_guess
    spans = []
    for start in first:
        later = last[last > start]
        if later.size:
            span = later[np.argmin(np.abs(later - start - expect))] - start
            if abs(span - expect) < 0.25 * expect:
                spans.append(span)
    if len(spans) < 3:
        raise ValueError("fewer than three edges timed through the delay line")
    return float(np.mean(spans)) / (TAPS - 1)


def read_sweep(path, vdd, fcw, edges, stop, tap_guess):
    """Each measured reference edge's TDC word and count, and the run's DCO edges and tap."""
    data = read_table(path, EDGE_NAMES + TDC_NAMES + COUNT_NAMES)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"sweep data end at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    period = 1 / (fcw * F_REF)
    t = data["time"]
    half = vdd / 2

    def crossings(name, rising=True):
        # skip anything the supply ramp stirs up before the DCO starts
        found = waveform.crossings(t, data[name], half, rising=rising)
        return found[found > DCO_START_S]

    fref = crossings("fref_t")
    ckr = crossings("ckr")
    rises = crossings("dco_t")
    counter_rises = crossings("dco_c")
    paired_rises(rises, counter_rises, period)
    if fref.size != len(edges):
        raise ValueError(f"{fref.size} FREF_T rises for {len(edges)} reference edges")
    run = {"rises": rises, "falls_r": crossings("dco_r", rising=False),
           "period": float(np.mean(np.diff(rises))),
           "ref_delay": float(np.median(fref - np.asarray(edges))),
           "dco_delay": float(np.median(np.mod(rises - DCO_START_S - period / 2, period)))}

    # Read the word before the next FREF_T rise, and the count before the next CKR rise
    points = []
    for index, edge in enumerate(fref):
        following = fref[index + 1] if index + 1 < fref.size else stop
        tdc_read = following - 10e-12 if index + 1 < fref.size else stop - 5e-12
        word = levels(data, TDC_NAMES, tdc_read, vdd)
        point = {"fref_t": float(edge), "ckr": None, "count": None, "counter_rises": None,
                 "tdc_off_rail": int(np.count_nonzero(word < 0))}
        point["dt_r"], point["dt_f"] = decode_word(
            np.array([np.interp(tdc_read, t, data[name.lower()]) > half for name in TDC_NAMES], dtype=int))
        window = (ckr >= edge + 0.5 * period) & (ckr < following + 0.5 * period)
        if np.count_nonzero(window) == 1:
            point["ckr"] = float(ckr[window][0])
            later = ckr[ckr > point["ckr"]]
            count_read = later[0] - 15e-12 if later.size else stop - 5e-12
            bits = levels(data, COUNT_NAMES, count_read, vdd)
            if count_read - point["ckr"] > 100e-12 and np.all(bits >= 0):
                point["count"] = int(np.sum(bits << np.arange(COUNT_BITS)))
            point["counter_rises"] = int(np.count_nonzero(counter_rises < point["ckr"]))
        points.append(point)

    # Time the delay line, pairing its ends by a guess from the words where none is given
    if tap_guess is None:
        spans = [abs(point["dt_r"] - point["dt_f"]) for point in points
                 if point["dt_r"] is not None and point["dt_f"] is not None]
        if not spans:
            raise ValueError("no TDC word holds both edges")
        tap_guess = run["period"] / (2 * float(np.median(spans)))
    run["tap"] = line_tap(data, vdd, tap_guess)
    # the first edge only warms the blocks up
    return points[1:], run


def levels(data, names, at, vdd):
    """Bits of the named vectors at one time: 1, 0, or -1 off the rails."""
    value = np.array([np.interp(at, data["time"], data[name.lower()]) for name in names]) / vdd
    bits = np.full(value.shape, -1, dtype=int)
    bits[value > 1 - RAIL_BAND] = 1
    bits[value < RAIL_BAND] = 0
    return bits


def name_edges(points, run):
    """The TDC's offset, and for each point the rising edge that its reading names.

    An edge that reaches DCO_T at FREF_T + offset reads dT_R = 1 on average. Each point gets the
    index of its named edge (truth, the rises up to and including it), the edge's age before FREF_T
    in taps, and the DCO_R fall after it. Returns the offset and the largest reading error in taps."""
    rises, tap, period = run["rises"], run["tap"], run["period"]
    period_taps = period / tap
    residuals = []
    for point in points:
        point["rise"] = rise_taps(point["dt_r"], point["dt_f"], period_taps)
        if point["rise"] is None:
            continue
        before = rises[rises < point["fref_t"]]
        if before.size == 0:
            raise ValueError("a reference edge comes before the first DCO rise")
        residual = (point["rise"] - 1) * tap - (point["fref_t"] - before[-1])
        residuals.append((residual + period / 2) % period - period / 2)
    if len(residuals) < 3:
        raise ValueError("fewer than three TDC readings with an edge")
    offset = float(np.median(residuals))
    errors = []
    for point in points:
        point["truth"] = point["age_taps"] = point["fall_r"] = None
        if point["rise"] is None:
            continue
        expected = point["fref_t"] + offset - (point["rise"] - 1) * tap
        index = int(np.argmin(np.abs(rises - expected)))
        point["truth"] = index + 1
        point["age_taps"] = (point["fref_t"] - rises[index]) / tap
        falls = run["falls_r"][run["falls_r"] > rises[index]]
        point["fall_r"] = float(falls[0] - rises[index]) if falls.size else None
        errors.append((rises[index] - expected) / tap)
    errors = np.array(errors)
    return offset + float(np.mean(errors)) * tap, float(np.max(np.abs(errors - np.mean(errors))))


def count_values(points):
    """Each point's count as a number of DCO_C rises: CNT_Q less its power-up state.

    The power-up state is the most common difference of CNT_Q and the DCO_C rises before CKR; a
    point that differs from it keeps its difference as a count error. Returns how many agree."""
    offsets = [(point["count"] - point["counter_rises"]) % 2 ** COUNT_BITS for point in points
               if point["count"] is not None and point["counter_rises"] is not None]
    if not offsets:
        raise ValueError("no point has a count")
    values, tally = np.unique(offsets, return_counts=True)
    start = int(values[np.argmax(tally)])
    for point in points:
        point["absolute"] = point["between"] = None
        if point["count"] is None or point["counter_rises"] is None:
            continue
        half = 2 ** (COUNT_BITS - 1)
        slip = (point["count"] - start - point["counter_rises"] + half) % 2 ** COUNT_BITS - half
        point["absolute"] = point["counter_rises"] + slip
        if point["truth"] is not None:
            point["between"] = point["absolute"] - point["truth"]
    return int(np.max(tally))


def run_sweep(header, cells_path, folder, vdd, fcw, phases, tap_guess, name):
    """Simulate one sweep and read its points; returns the points and the run's figures."""
    edges, phases, stop = sweep_plan(fcw, phases)
    log(f"{name}: FCW {fcw}, {len(phases)} reference edges, {stop * 1e9:.2f} ns")
    before = os.times()
    time_points = simulate(folder / f"{name}.sp", folder, stop,
                           lambda step, charge: sweep_deck(header, cells_path, vdd, fcw, edges, stop, step,
                                                           f"{name}.txt", charge))
    after = os.times()
    points, run = read_sweep(folder / f"{name}.txt", vdd, fcw, edges, stop, tap_guess)
    for point, phase in zip(points, phases):
        point["phase"] = float(phase)
    run["offset"], run["misread"] = name_edges(points, run)
    run["shift"] = phase_shift(points, run)
    agree = count_values(points)
    run["cpu"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    run["time_points"] = time_points
    off_rail = sum(point["tdc_off_rail"] for point in points)
    log(f"{name}: {time_points} time points, {run['cpu']:.0f} CPU-s, tap {run['tap'] * 1e12:.3f} ps, "
        f"TDC offset {run['offset'] * 1e12:.1f} ps, readings within {run['misread']:.2f} taps, "
        f"count agrees with DCO_C at {agree} of {len(points)}, {off_rail} TDC bits off the rails")
    return points, run


def merge(runs):
    """Tap, period, offset and phase shift of several runs at one FCW, weighted by their points."""
    weights = np.array([run["points"] for run in runs], dtype=float)
    return {key: float(np.average([run[key] for run in runs], weights=weights))
            for key in ("tap", "period", "offset", "shift")}


def usable_points(points):
    """Points with a named rise and one or two edges between FREF and CKR."""
    return [point for point in points if point["age_taps"] is not None and point["between"] in (1, 2)]


def points_bracket(points):
    """The flip's bracket over the ages of the usable points."""
    usable = usable_points(points)
    return flip_bracket([point["age_taps"] for point in usable], [point["between"] for point in usable])


def flip_figures(points, tap, period):
    """SKEW and the flip's width in taps, and the flip's age in taps."""
    usable = usable_points(points)
    ages = [point["age_taps"] for point in usable]
    rises = [point["rise"] for point in usable]
    between = [point["between"] for point in usable]
    return skew_at_flip(ages, rises, between, period / tap)


def phase_shift(points, run):
    """Age of the named rise less the time from the ring source's fall to the reference edge, in
    seconds and not wrapped to a period.

    The ring source falls half a period after each phase origin, and DCO_T rises after it. The
    delays from the two sources to FREF_T and DCO_T give the shift at any FCW, and the points' own
    ages correct it within the run's period."""
    base = run["ref_delay"] - run["dco_delay"]
    residuals = np.array([point["age_taps"] * run["tap"] - (point["phase"] - run["period"] / 2) - base
                          for point in points if point["age_taps"] is not None])
    if residuals.size == 0:
        raise ValueError("no point has an age to place the reference phase")
    angle = np.angle(np.mean(np.exp(2j * np.pi * residuals / run["period"])))
    return base + float(angle / (2 * np.pi) * run["period"])


def phase_for_age(ages_taps, tap, period, shift):
    """Reference phases that put the named rise the given ages before FREF_T."""
    return np.mod(np.asarray(ages_taps, dtype=float) * tap - shift + period / 2, period)


def fine_ages(low, high, tap):
    """Ages in taps FINE_STEP_S apart inside a bracket, clear of its ends."""
    low, high = min(low, high), max(low, high)
    step = FINE_STEP_S / tap
    return np.arange(low + step, high - 0.25 * step, step)


def resolved(last_one, first_two, tap):
    """True where the points overlap in the flip or bracket it within a step and a half."""
    return first_two - last_one <= 1.5 * FINE_STEP_S / tap


def retimer_instant(points, centre_taps, tap):
    """Time from FREF_T to the DCO_R fall that meets the retimer's sampling instant."""
    delays = [point["fall_r"] for point in points if point.get("fall_r") is not None]
    if not delays:
        raise ValueError("no DCO_R fall to time the retimer's instant")
    return float(np.mean(delays)) - centre_taps * tap


def corner_setup(corner):
    """Check the corner and write the four blocks' netlist into its folder."""
    check_header(corner)
    cells_path = corner.folder / "retimer_cells.sp"
    cells_path.write_text(transistor_cells(corner.netlist.read_text()))
    return cells_path


def find_skew(corner, cells_path, folder, fcw=FCW_HIGH):
    """SKEW from a search for the flip at one FCW, on refbuf, tdc, retimer and counter.

    corner needs vdd and header (the signoff header of the corner); cells_path holds the four
    blocks. A run of SEARCH_POINTS reference phases over one DCO period brackets the flip, and a
    run in 2 ps steps across that bracket places it. Returns a dict:

    skew_taps          SKEW = N/2 - dT_R at the flip, N the DCO period in taps
    flip_taps          width of the flip, where the edge count is uncertain, in taps; where no
                       point falls inside it, the gap between the two points that bracket it
    tap_s              mean tap of the delay line, tap 0 to tap 47, in seconds
    retimer_instant_s  time from the FREF_T rise to the DCO_R fall at which the count flips
    tdc_offset_s       time from the FREF_T rise to a DCO_T rise that reads dT_R = 1 (tap 0 to 1)
    period_s           DCO period of the runs
    centre_taps        age of the last DCO_T rise before FREF_T at the flip, in taps
    shift_s            age of the named rise less the time from the ring source's fall to the
                       reference edge, in seconds
    cpu_s              CPU seconds of the two runs
    time_points        time points of the two runs
    points             every reference edge read, as dicts (dt_r, dt_f, age_taps, absolute count,
                       truth, between and the times they came from)

    Raises RuntimeError when a run fails and ValueError when its output can't be read or holds
    no flip.
    """
    folder = Path(folder)
    period = 1 / (fcw * F_REF)
    found, run = run_sweep(corner.header, cells_path, folder, corner.vdd, fcw,
                           np.arange(SEARCH_POINTS) * period / SEARCH_POINTS, None, f"skew{fcw}_coarse")
    last_one, first_two = points_bracket(found)
    ages = fine_ages(last_one, first_two, run["tap"])
    if ages.size == 0:
        return summarise([found], [run])
    fine, fine_run = run_sweep(corner.header, cells_path, folder, corner.vdd, fcw,
                               phase_for_age(ages, run["tap"], period, run["shift"]), run["tap"],
                               f"skew{fcw}_fine")
    return summarise([found, fine], [run, fine_run])


def tap_ages(period_taps):
    """Ages over one whole period, evenly spread and at most a tap apart."""
    if not np.isfinite(period_taps) or period_taps < 2:
        raise ValueError(f"a period of {period_taps} taps can't be swept one tap at a time")
    count = int(np.ceil(period_taps - 1e-9))
    return np.arange(count) * period_taps / count


def high_phases(high, fcw=FCW_HIGH):
    """Phases one tap apart over the period, from the tap and shift of a search at this FCW."""
    tap = high["tap_s"]
    if not tap > 0:
        raise ValueError(f"tap of {tap} s")
    period = 1 / (fcw * F_REF)
    return phase_for_age(tap_ages(period / tap), tap, period, high["shift_s"])


def low_phases(high, full=False):
    """Phases at FCW 12 over its period, then 2 ps steps where the flip at FCW 18 predicts it.

    The period is covered by LOW_POINTS phases, or one tap apart in the full sweep. Returns the
    phases and the predicted age of the flip in taps."""
    period = 1 / (FCW_LOW * F_REF)
    tap = high["tap_s"]
    if not tap > 0:
        raise ValueError(f"tap of {tap} s")
    centre = high["centre_taps"] + (period - high["period_s"]) / (2 * tap)
    ages = fine_ages(centre - PREDICT_S / tap, centre + PREDICT_S / tap, tap)
    if full:
        spread = phase_for_age(tap_ages(period / tap), tap, period, high["shift_s"])
    else:
        spread = np.arange(LOW_POINTS) * period / LOW_POINTS
    return np.concatenate([spread, phase_for_age(ages, tap, period, high["shift_s"])]), centre


def sweep_low(corner, cells_path, high, full=False):
    """FCW 12 over a period, with 2 ps steps where the flip at FCW 18 predicts it.

    The flip lies at the same SKEW at both words, so its age moves by half the difference of the
    periods. Where the flip found lies outside the 2 ps steps, a second run takes them across it."""
    fcw = FCW_LOW
    period = 1 / (fcw * F_REF)
    tap = high["tap_s"]
    phases, centre = low_phases(high, full)
    found, run = run_sweep(corner.header, cells_path, corner.folder, corner.vdd, fcw, phases, tap,
                           f"sweep{fcw}")
    last_one, first_two = points_bracket(found)
    if resolved(last_one, first_two, run["tap"]):
        return summarise([found], [run])

    log(f"FCW {fcw}: the flip lies between {last_one:.2f} and {first_two:.2f} taps, outside the 2 ps "
        f"steps from {centre - PREDICT_S / tap:.2f} to {centre + PREDICT_S / tap:.2f}")
    fine, fine_run = run_sweep(corner.header, cells_path, corner.folder, corner.vdd, fcw,
                               phase_for_age(fine_ages(last_one, first_two, run["tap"]), run["tap"],
                                             period, run["shift"]), run["tap"], f"sweep{fcw}_fine")
    return summarise([found, fine], [run, fine_run])


def sweep_high_full(corner, cells_path):
    """FCW 18 one tap apart over the period, after the search that places the flip.

    Where the one-tap points move the flip outside the search's 2 ps steps, another run takes
    2 ps steps across it."""
    fcw = FCW_HIGH
    period = 1 / (fcw * F_REF)
    high = find_skew(corner, cells_path, corner.folder, fcw)
    search = {"tap": high["tap_s"], "period": high["period_s"], "offset": high["tdc_offset_s"],
              "shift": high["shift_s"], "cpu": high["cpu_s"], "time_points": high["time_points"]}
    found, run = run_sweep(corner.header, cells_path, corner.folder, corner.vdd, fcw, high_phases(high, fcw),
                           high["tap_s"], f"sweep{fcw}_taps")
    point_sets, runs = [high["points"], found], [search, run]
    last_one, first_two = points_bracket(high["points"] + found)
    if resolved(last_one, first_two, run["tap"]):
        return summarise(point_sets, runs)

    log(f"FCW {fcw}: the one-tap points put the flip between {last_one:.2f} and {first_two:.2f} taps, "
        f"outside the search's 2 ps steps")
    fine, fine_run = run_sweep(corner.header, cells_path, corner.folder, corner.vdd, fcw,
                               phase_for_age(fine_ages(last_one, first_two, run["tap"]), run["tap"],
                                             period, run["shift"]), run["tap"], f"sweep{fcw}_fine")
    return summarise(point_sets + [fine], runs + [fine_run])


def summarise(point_sets, runs):
    """SKEW, flip and timing of the runs at one FCW."""
    for points, run in zip(point_sets, runs):
        run["points"] = len(points)
    points = [point for found in point_sets for point in found]
    merged = merge(runs)
    skew, width, centre = flip_figures(points, merged["tap"], merged["period"])
    return {"skew_taps": skew, "flip_taps": width, "tap_s": merged["tap"],
            "retimer_instant_s": retimer_instant(points, centre, merged["tap"]),
            "tdc_offset_s": merged["offset"], "period_s": merged["period"], "centre_taps": centre,
            "shift_s": merged["shift"], "cpu_s": sum(run["cpu"] for run in runs),
            "time_points": sum(run["time_points"] for run in runs), "points": points}


def write_points(path, results, skew, flip):
    """Every point of the sweeps with the rule's verdict, for the record."""
    lines = ["# fcw phase_ps dt_r dt_f age_taps count truth between edges_off replaced error"]
    for fcw, result in results.items():
        period_taps = result["period_s"] / result["tap_s"]
        for point in sorted(result["points"], key=lambda point: point["phase"]):
            rise = point["rise"]
            inside = rise is not None and abs(rise + skew - period_taps / 2) <= 1 + flip / 2
            off = edges_off(rise, skew, period_taps) if rise is not None else -1
            wrong = (point["absolute"] is None or point["truth"] is None
                     or (not inside and point["absolute"] - off != point["truth"]))
            fields = [fcw, f"{point['phase'] * 1e12:.3f}",
                      -1 if point["dt_r"] is None else point["dt_r"], -1 if point["dt_f"] is None else point["dt_f"],
                      "nan" if point["age_taps"] is None else f"{point['age_taps']:.3f}",
                      -1 if point["absolute"] is None else point["absolute"],
                      -1 if point["truth"] is None else point["truth"],
                      -1 if point["between"] is None else point["between"], off, int(inside), int(wrong)]
            lines.append(" ".join(str(field) for field in fields))
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="retimer sweep on refbuf, tdc, retimer and counter")
    parser.add_argument("--full", action="store_true",
                        help="phases one tap apart over the period at FCW 12 and 18")
    options = parser.parse_args(arguments)
    corner = Corner()
    log(f"corner {corner.name}, {corner.vdd} V, process {corner.process}, "
        f"{'full sweep' if options.full else 'short sweep'}")
    cells_path = corner_setup(corner)
    start = os.times()

    if options.full:
        results = {FCW_HIGH: sweep_high_full(corner, cells_path)}
    else:
        results = {FCW_HIGH: find_skew(corner, cells_path, corner.folder, FCW_HIGH)}
    results[FCW_LOW] = sweep_low(corner, cells_path, results[FCW_HIGH], options.full)
    for fcw, result in results.items():
        log(f"FCW {fcw}: SKEW {result['skew_taps']:.2f} taps, flip {result['flip_taps']:.2f} taps wide at "
            f"{result['centre_taps']:.2f} taps after the rise, N {result['period_s'] / result['tap_s']:.2f} taps, "
            f"retimer instant {result['retimer_instant_s'] * 1e12:.1f} ps, "
            f"TDC offset {result['tdc_offset_s'] * 1e12:.1f} ps")

    # Judge every point by the rule that the logic is given: SKEW from FCW 18, the wider flip
    skew = results[FCW_HIGH]["skew_taps"]
    flip = max(result["flip_taps"] for result in results.values())
    errors = replaced = points = 0
    for fcw, result in results.items():
        found = result["points"]
        wrong, inside = count_errors([point["rise"] for point in found], [point["absolute"] for point in found],
                                     [point["truth"] for point in found], skew, flip,
                                     result["period_s"] / result["tap_s"])
        log(f"FCW {fcw}: {len(found)} points, {wrong} count errors, {inside} inside the window")
        errors += wrong
        replaced += inside
        points += len(found)
    write_points(corner.folder / "retimer_sweep_points.txt", results, skew, flip)
    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)
    log(f"{points} points, {sum(r['time_points'] for r in results.values())} time points, "
        f"{cpu / 60:.1f} CPU-minutes of ngspice")

    print(f"skew_taps = {skew:.3f}")
    print(f"skew_spread_taps = {abs(results[FCW_LOW]['skew_taps'] - skew):.3f}")
    print(f"flip_taps = {flip:.3f}")
    print(f"count_errors = {errors}")
    print(f"skew12_taps = {results[FCW_LOW]['skew_taps']:.3f}")
    print(f"tap_ps = {results[FCW_HIGH]['tap_s'] * 1e12:.3f}")
    print(f"retimer_instant_ps = {results[FCW_HIGH]['retimer_instant_s'] * 1e12:.2f}")
    print(f"tdc_offset_ps = {results[FCW_HIGH]['tdc_offset_s'] * 1e12:.2f}")
    print(f"sweep_points = {points}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"retimer_sweep: {error}", file=sys.stderr)
        sys.exit(1)
