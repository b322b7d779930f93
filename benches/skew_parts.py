"""Retimer flip and TDC reading from separate decks"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import retimer_sweep as sweep  # noqa: E402
import waveform  # noqa: E402

TAPS = sweep.TAPS
CLOCK_PREFIX = "tdc_copy_"

# The TDC deck's reference has the search's pulses, because the line is slower while the
# comparators evaluate, so a reading depends on how long FREF_T has been low. Its first edge waits
# until the first DCO_T rise has run through the whole line at ss, with FREF_T still low.
TDC_FIRST_S = 0.8e-9
# The last word is read just before the stop, and FREF_T comes about 180 ps after its source edge at ss
TDC_TAIL_S = 0.3e-9
TDC_EDGES = 4

# Edges of the TDC deck are this far apart in age, so that the line's boundaries fall at
# different fractions of a tap
TDC_AGE_STEP_S = 2.6e-12

# Grid of the comparators' delay after their own clock, and its search range
DELAY_GRID_S = 0.02e-12
DELAY_RANGE_S = (-30e-12, 60e-12)

# Runs that stop early are moved by a period this many times before the solver is tightened
RETRY_MOVES = 1

FLIP_NAMES = ["FREF_T", "FREF_R", "CKR", "DCO_T", "DCO_C", "DCO_R"]


def log(text):
    print(f"# {text}", flush=True)


# Netlist pieces

def subcircuit(text, name):
    """Ports and element lines of one subcircuit, with continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = lines[0].split()[2:]
    ports = []
    for token in header:
        if token.lower().startswith("params:") or "=" in token:
            break
        ports.append(token)
    body = [line for line in lines[1:-1] if line.strip() and line.strip()[0] not in "*."]
    return ports, body


def transistors(body):
    """Transistor lines as dicts of their terminals, model, length and fins."""
    found = []
    for line in body:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "Nn":
            continue
        if len(fields) < 6:
            raise ValueError(f"short transistor line: {line}")
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "nfin" not in values or "l" not in values:
            raise ValueError(f"transistor without l or nfin: {line}")
        found.append({"name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
                      "bulk": fields[4], "model": fields[5], "l": values["l"], "nfin": int(values["nfin"])})
    return found


def gate_loads(devices, nets, prefix, rename=lambda net: net):
    """One transistor for each net, model and length, whose gate carries the summed fins of every
    device gated by that net; drain, source and body sit on the device's own rail."""
    wanted = {net.lower() for net in nets}
    groups = {}
    for device in devices:
        if device["gate"].lower() not in wanted:
            continue
        key = (device["gate"], device["model"], device["l"])
        fins, count = groups.get(key, (0, 0))
        groups[key] = (fins + device["nfin"], count + 1)
    if not groups:
        raise ValueError(f"no device is gated by {', '.join(sorted(nets))}")
    lines = []
    for index, ((net, model, length), (fins, count)) in enumerate(sorted(groups.items())):
        rail = "VDD" if model.lower().startswith("p") else "VSS"
        lines.append(f"N{prefix}{index} {rail} {rename(net)} {rail} {rail} {model} l={length} nfin={fins} "
                     f"delvtrand=0 $ gates of {count} device{'s' if count > 1 else ''} on {net}")
    return lines


def clock_tree(tdc_text):
    """Copies of the TDC's clock tree from FREF_T, with the comparator clock gates as gate loads.

    Returns the deck lines and the clock net of each comparator, tap 0 first."""
    ports, body = subcircuit(tdc_text, "tdc")
    if [port.upper() for port in ports[:4]] != ["VDD", "VSS", "DCO_T", "FREF_T"]:
        raise ValueError(f"tdc ports {ports[:4]} are not VDD VSS DCO_T FREF_T")
    devices = transistors(body)
    drivers = [device for device in devices if device["name"].lower().startswith("nclk")]
    if not drivers:
        raise ValueError("the tdc has no clock tree (no Nclk devices)")
    nets = {device["drain"] for device in drivers}
    port_names = {port.lower() for port in ports}

    def rename(net):
        return net if net.lower() in port_names else f"{CLOCK_PREFIX}{net}"

    if not any(device["gate"].upper() == "FREF_T" for device in drivers):
        raise ValueError("no Nclk device of the tdc is driven by FREF_T")
    lines = [f"{device['name']}_copy {rename(device['drain'])} {rename(device['gate'])} {rename(device['source'])} "
             f"{rename(device['bulk'])} {device['model']} l={device['l']} nfin={device['nfin']} delvtrand=0 "
             f"$ copy of the TDC's {device['name']}" for device in drivers]
    lines += gate_loads([device for device in devices if device not in drivers], nets, "clock_load_", rename)
    for line in body:
        fields = line.split()
        if fields[0][0] in "Cc" and fields[1] in nets:
            lines.append(f"{fields[0]}_copy {rename(fields[1])} {rename(fields[2])} {' '.join(fields[3:])}")

    # Find each comparator's clock net from its tail
    groups = {}
    for device in devices:
        match = re.fullmatch(r"nsa(\d+)t", device["name"].lower())
        if match:
            groups[int(match.group(1))] = device["gate"]
    if sorted(groups) != list(range(TAPS)) or not set(groups.values()) <= nets:
        raise ValueError("the tdc has no clocked tail for every comparator")
    return lines, [groups[tap] for tap in range(TAPS)]


def block_devices(cells_text, name):
    return transistors(subcircuit(cells_text, name)[1])


# Decks

def replace_line(text, pattern, lines):
    """Replace the one line that matches pattern with lines."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ValueError(f"the search deck has {len(found)} lines matching {pattern}")
    return re.sub(pattern, lambda match: "\n".join(lines), text, count=1, flags=re.M)


def resave(text, names, data_name):
    """Save the named vectors instead of the search deck's."""
    old = " ".join(f"v({name})" for name in sweep.EDGE_NAMES + sweep.TDC_NAMES + sweep.COUNT_NAMES)
    if text.count(old) != 2:
        raise ValueError("the search deck's saved vectors are not where expected")
    return text.replace(old, " ".join(f"v({name})" for name in names))


def flip_deck(header, cells_path, vdd, fcw, edges, stop, max_step, data_name, charge_tolerance=None):
    """The search deck with the TDC swapped for copies of its clock tree and DCO_T input."""
    text = sweep.sweep_deck(header, cells_path, vdd, fcw, edges, stop, max_step, data_name, charge_tolerance)
    cells = Path(cells_path).read_text()
    tree, _ = clock_tree(cells)
    inputs = gate_loads(block_devices(cells, "tdc"), {"DCO_T"}, "line_load_")
    text = replace_line(text, r"^xtdc .*$", ["* TDC clock tree and delay line input as transistor copies"]
                        + tree + inputs)
    text = re.sub(r"^Cin_TDC_Q\d+ .*\n", "", text, flags=re.M)
    text = text.replace(f"Retimer sweep at FCW {fcw}", f"Retimer flip at FCW {fcw} without the TDC", 1)
    return resave(text, FLIP_NAMES + sweep.COUNT_NAMES, data_name)


def tdc_names(groups):
    clocks = sorted(set(groups), key=lambda net: (len(net), net))
    return (["FREF_T", "DCO_T"] + [f"xtdc.tap{tap}" for tap in range(TAPS)] + [f"xtdc.mid{tap}" for tap in range(TAPS)]
            + [f"xtdc.{net}" for net in clocks] + sweep.TDC_NAMES), clocks


def tdc_deck(header, cells_path, vdd, fcw, edges, stop, max_step, data_name, charge_tolerance=None):
    """The search deck with the counter swapped for copies of its input gates."""
    text = sweep.sweep_deck(header, cells_path, vdd, fcw, edges, stop, max_step, data_name, charge_tolerance)
    cells = Path(cells_path).read_text()
    _, groups = clock_tree(cells)
    counter = gate_loads(block_devices(cells, "counter"), {"DCO_C", "CKR"}, "counter_load_")
    text = replace_line(text, r"^xcounter .*$", ["* Counter clock inputs as transistor copies"] + counter)
    text = re.sub(r"^Cin_CNT_Q\d+ .*\n", "", text, flags=re.M)
    text = text.replace(f"Retimer sweep at FCW {fcw}", f"TDC reading at FCW {fcw}", 1)
    return resave(text, tdc_names(groups)[0], data_name)


# Plans

def tdc_plan(fcw, phases):
    """Reference edge starts, one for each phase, from TDC_FIRST_S and as far apart as the search's."""
    period = 1 / (fcw * sweep.F_REF)
    gap = (sweep.HIGH_PERIODS + sweep.LOW_PERIODS) * period
    edges = []
    earliest = TDC_FIRST_S
    for phase in np.mod(np.asarray(phases, dtype=float), period):
        wait = np.mod(phase - (earliest - sweep.DCO_START_S), period)
        edges.append(earliest + wait)
        earliest = edges[-1] + gap
    return np.array(edges), edges[-1] + TDC_TAIL_S


def tdc_ages(centre_s, count=TDC_EDGES):
    """Ages in seconds around the centre, TDC_AGE_STEP_S apart."""
    return centre_s + (np.arange(count) - (count - 1) / 2) * TDC_AGE_STEP_S


# Reading the flip deck

def read_flip(path, vdd, fcw, edges, stop):
    """Each reference edge's FREF_T, CKR and count, as the search reads them, and the run's edges."""
    data = sweep.read_table(path, FLIP_NAMES + sweep.COUNT_NAMES)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"flip data end at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    period = 1 / (fcw * sweep.F_REF)
    t = data["time"]

    def crossings(name, rising=True):
        found = waveform.crossings(t, data[name], vdd / 2, rising=rising)
        return found[found > sweep.DCO_START_S]

    fref = crossings("fref_t")
    ckr = crossings("ckr")
    own_rises = crossings("dco_t")
    counter_rises = crossings("dco_c")
    sweep.paired_rises(own_rises, counter_rises, period)
    if fref.size != len(edges):
        raise ValueError(f"{fref.size} FREF_T rises for {len(edges)} reference edges")
    run = {"falls_r": crossings("dco_r", rising=False), "period": float(np.mean(np.diff(own_rises))),
           "ref_delay": float(np.median(fref - np.asarray(edges))), "own_rises": own_rises,
           "fref_rise_s": edge_time(t, data["fref_t"], fref, vdd),
           "fref_high": high_intervals(fref, crossings("fref_t", rising=False), stop)}
    points = []
    for index, edge in enumerate(fref):
        following = fref[index + 1] if index + 1 < fref.size else stop
        point = {"fref_t": float(edge), "ckr": None, "count": None, "counter_rises": None, "tdc_off_rail": 0}
        window = (ckr >= edge + 0.5 * period) & (ckr < following + 0.5 * period)
        if np.count_nonzero(window) == 1:
            point["ckr"] = float(ckr[window][0])
            later = ckr[ckr > point["ckr"]]
            count_read = later[0] - 15e-12 if later.size else stop - 5e-12
            bits = sweep.levels(data, sweep.COUNT_NAMES, count_read, vdd)
            if count_read - point["ckr"] > 100e-12 and np.all(bits >= 0):
                point["count"] = int(np.sum(bits << np.arange(sweep.COUNT_BITS)))
            point["counter_rises"] = int(np.count_nonzero(counter_rises < point["ckr"]))
        points.append(point)
    return points[1:], run


def high_intervals(rises, falls, stop):
    """(rise, fall) pairs of a clock, the last one open until stop."""
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        intervals.append((float(rise), float(later[0]) if later.size else float(stop)))
    return intervals


def high_fraction(start, end, intervals):
    """Fraction of the time from start to end that lies inside the intervals."""
    if not end > start:
        raise ValueError("an empty span has no fraction")
    covered = sum(max(0.0, min(end, fall) - max(start, rise)) for rise, fall in intervals)
    return covered / (end - start)


def line_spans(data, vdd, tap_guess, intervals, after):
    """Tap of each DCO_T rise from tap 0 to tap 47 that starts after `after`, and the fraction of
    its run with FREF_T high; the ends are paired as the search pairs them."""
    first = waveform.crossings(data["time"], data["xtdc.tap0"], vdd / 2, rising=True)
    last = waveform.crossings(data["time"], data["xtdc.tap47"], vdd / 2, rising=True)
    expect = (TAPS - 1) * tap_guess
    taps, fractions = [], []
    for start in first[first > after]:
        later = last[last > start]
        if later.size:
            end = later[np.argmin(np.abs(later - start - expect))]
            if abs(end - start - expect) < 0.25 * expect:
                taps.append((end - start) / (TAPS - 1))
                fractions.append(high_fraction(start, end, intervals))
    return np.array(taps), np.array(fractions)


def fit_line(taps, fractions):
    """Tap with FREF_T low and with FREF_T high, from a straight line through the spans."""
    taps = np.asarray(taps, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if taps.size != fractions.size or taps.size < 3 or np.ptp(fractions) < 0.2:
        raise ValueError("too few line spans, or too little spread of FREF_T, to part the two taps")
    slope, low = np.polyfit(fractions, taps, 1)
    return float(low), float(low + slope)


def run_tap(rises, intervals, model, stop):
    """The mean tap that the search's line timing would give over a run's DCO_T rises."""
    starts = np.asarray(rises, dtype=float) + model["rise_delays"][0]
    ends = starts + (TAPS - 1) * model["tap"]
    keep = (starts > sweep.DCO_START_S) & (ends < stop)
    if not np.any(keep):
        raise ValueError("no DCO_T rise runs through the whole line")
    fractions = np.array([high_fraction(start, end, intervals) for start, end in zip(starts[keep], ends[keep])])
    return float(np.mean(model["tap_low"] + (model["tap_high"] - model["tap_low"]) * fractions))


def edge_time(t, values, rises, vdd):
    """Median 20 to 80 % time of the given rising edges."""
    low = waveform.crossings(t, values, 0.2 * vdd, rising=True)
    high = waveform.crossings(t, values, 0.8 * vdd, rising=True)
    times = []
    for rise in rises:
        before = low[(low < rise) & (low > rise - 50e-12)]
        after = high[(high > rise) & (high < rise + 50e-12)]
        if before.size and after.size:
            times.append(after[0] - before[-1])
    return float(np.median(times)) if times else float("nan")


# The TDC's reading

def last_edge_bits(instants, rises, falls):
    """Bits of one tap: 1 where the last edge to reach it before an instant rose.

    rises and falls are the sorted times at which edges reach the tap. An instant that no edge
    reaches first reads -1."""
    instants = np.asarray(instants, dtype=float)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rise_index = np.searchsorted(rises, instants)
    fall_index = np.searchsorted(falls, instants)
    last_rise = np.where(rise_index > 0, rises[np.maximum(rise_index - 1, 0)] if rises.size else 0.0, -np.inf)
    last_fall = np.where(fall_index > 0, falls[np.maximum(fall_index - 1, 0)] if falls.size else 0.0, -np.inf)
    bits = (last_rise > last_fall).astype(int)
    bits[(rise_index == 0) & (fall_index == 0)] = -1
    return bits


def arrivals(edges, delays):
    """Times at which each DCO_T edge reaches each tap, one sorted array a tap."""
    edges = np.sort(np.asarray(edges, dtype=float))
    return [edges + delay for delay in delays]


def model_bits(instants, model, rises, falls):
    """The word read with comparator k deciding at instants[k], for the given DCO_T edges."""
    rise_arrivals = arrivals(rises, model["rise_delays"])
    fall_arrivals = arrivals(falls, model["fall_delays"])
    return np.array([last_edge_bits([instant], rise_arrivals[tap], fall_arrivals[tap])[0]
                     for tap, instant in enumerate(instants)])


def reading_error(bits, word, edge):
    """Taps between one edge decoded from bits and the read word; 48 where one of them lacks it.

    edge is 0 for dT_R and 1 for dT_F."""
    modelled, read = sweep.decode_word(bits)[edge], word[edge]
    if (modelled is None) != (read is None):
        return TAPS
    return 0 if modelled is None else abs(modelled - read)


def fit_delay(samples, rise_arrivals, fall_arrivals, grid, edge):
    """The comparators' delay after their clock that reproduces one decoded edge of the readings.

    samples are (clock instant of each comparator, read dT_R and dT_F); the arrivals hold, for
    each tap, the times at which rises and falls reach it; edge is 0 to fit dT_R and 1 for dT_F.
    Returns the middle of the longest range of delays with the least error, the range's width
    and that error in taps."""
    grid = np.asarray(grid, dtype=float)
    error = np.zeros(grid.size, dtype=int)
    for clocks, word in samples:
        if not len(clocks) == len(rise_arrivals) == len(fall_arrivals):
            raise ValueError("clock instants and tap arrivals do not match")
        bits = np.array([last_edge_bits(clock + grid, rise_arrivals[tap], fall_arrivals[tap])
                         for tap, clock in enumerate(clocks)])
        changes = np.nonzero(np.any(bits[:, 1:] != bits[:, :-1], axis=0))[0] + 1
        # decode only where the word changes along the grid
        for start, end in zip(np.concatenate([[0], changes]), np.concatenate([changes, [grid.size]])):
            error[start:end] += reading_error(bits[:, start], word, edge)
    best = int(error.min())
    first, last = longest_run(error == best)
    if first == 0 or last == grid.size - 1:
        raise ValueError("the best comparator delay lies at the end of the search range")
    return float((grid[first] + grid[last]) / 2), float(grid[last] - grid[first]), best


def longest_run(flags):
    """First and last index of the longest run of true flags; the earliest of equal runs."""
    flags = np.asarray(flags, dtype=bool)
    if not flags.any():
        raise ValueError("no flag is set")
    edges = np.diff(np.concatenate([[0], flags.astype(int), [0]]))
    starts = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0] - 1
    pick = int(np.argmax(ends - starts))
    return int(starts[pick]), int(ends[pick])


def follow_edges(starts, crossings, reach):
    """Delay from each DCO_T edge to each tap, following the edge down the line.

    crossings holds each tap's sorted crossings in the edge's direction; the edge must reach
    each tap within reach of the one before. Returns an (edges, taps) array, nan where lost."""
    delays = np.full((len(starts), len(crossings)), np.nan)
    for row, start in enumerate(starts):
        previous = start
        for tap, found in enumerate(crossings):
            index = np.searchsorted(found, previous, side="right")
            if index == len(found) or found[index] - previous > reach:
                break
            delays[row, tap] = found[index] - start
            previous = found[index]
    return delays


def quiet_delays(starts, delays, windows):
    """Median delay to each tap over the edges that ran that far inside one window.

    windows are (start, end, rank) with FREF_T low; a lower rank is taken first where it has
    any edge. Returns the delays and, for each tap, the rank used."""
    taps = delays.shape[1]
    chosen = np.full(taps, np.nan)
    ranks = np.full(taps, -1)
    for tap in range(taps):
        for rank in sorted({window[2] for window in windows}):
            found = [delays[row, tap] for row, start in enumerate(starts)
                     if np.isfinite(delays[row, tap]) and any(
                         low <= start and start + delays[row, tap] <= high
                         for low, high, kind in windows if kind == rank)]
            if found:
                chosen[tap] = float(np.median(found))
                ranks[tap] = rank
                break
        if not np.isfinite(chosen[tap]):
            raise ValueError(f"no DCO_T edge reaches tap {tap} while FREF_T is low")
    return chosen, ranks


def read_tdc(path, vdd, fcw, edges, stop, groups):
    """Tap, DCO_T phases, the delays to each tap while FREF_T is low, and the comparators' delay."""
    names, clocks = tdc_names(groups)
    data = sweep.read_table(path, names)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"TDC data end at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    period = 1 / (fcw * sweep.F_REF)
    t = data["time"]
    half = vdd / 2

    def crossings(values, level, rising):
        found = waveform.crossings(t, values, level, rising=rising)
        return found[found > sweep.DCO_START_S]

    fref = crossings(data["fref_t"], half, True)
    fref_falls = crossings(data["fref_t"], half, False)
    if fref.size != len(edges) or fref_falls.size < len(edges) - 1:
        raise ValueError(f"{fref.size} FREF_T rises and {fref_falls.size} falls for {len(edges)} reference edges")
    rises = crossings(data["dco_t"], half, True)
    falls = crossings(data["dco_t"], half, False)
    for found in (rises, falls):
        if found.size < 4 or np.any(np.abs(np.diff(found) - period) > period / 10):
            raise ValueError("DCO_T edges are not one period apart")

    # Time each group's clock after FREF_T
    group_delay = {}
    for net in clocks:
        found = crossings(data[f"xtdc.{net.lower()}"], half, True)
        delays = []
        for edge in fref:
            later = found[(found > edge) & (found < edge + 100e-12)]
            if later.size == 0:
                raise ValueError(f"no {net} rise within 100 ps of FREF_T")
            delays.append(later[0] - edge)
        group_delay[net] = np.array(delays)
    clock_s = np.array([np.mean(group_delay[groups[tap]]) for tap in range(TAPS)])

    # Follow every DCO_T edge down the line, where comparator inputs cross as tap and mid node meet
    tap_rises, tap_falls = [], []
    for tap in range(TAPS):
        difference = data[f"xtdc.tap{tap}"] - data[f"xtdc.mid{tap}"]
        tap_rises.append(crossings(difference, 0.0, True))
        tap_falls.append(crossings(difference, 0.0, False))
    lag = float(np.mean(clock_s))
    windows = [(0.0, fref[0] + lag, 1)] + [(fall + lag, rise + lag, 0) for fall, rise in zip(fref_falls, fref[1:])]
    rise_follow = follow_edges(rises, tap_rises, period / 2)
    fall_follow = follow_edges(falls, tap_falls, period / 2)
    rise_delays, rise_ranks = quiet_delays(rises, rise_follow, windows)
    fall_delays, fall_ranks = quiet_delays(falls, fall_follow, windows)

    # Read the words and fit the comparator delay that gives them
    samples = []
    for index, edge in enumerate(fref):
        read = fref[index + 1] - 10e-12 if index + 1 < fref.size else stop - 5e-12
        bits = sweep.levels(data, sweep.TDC_NAMES, read, vdd)
        if np.any(bits < 0):
            raise ValueError(f"TDC word after the FREF_T rise at {edge * 1e9:.3f} ns is off the rails")
        samples.append((np.array([edge + group_delay[groups[tap]][index] for tap in range(TAPS)]),
                        sweep.decode_word(bits)))
    # The comparators decide a rising and a falling tap at different delays, so each edge has its own
    grid = np.arange(DELAY_RANGE_S[0], DELAY_RANGE_S[1], DELAY_GRID_S)
    rise_arrivals, fall_arrivals = arrivals(rises, rise_delays), arrivals(falls, fall_delays)
    delay, spread, wrong = fit_delay(samples, rise_arrivals, fall_arrivals, grid, 0)
    fall_delay, fall_spread, fall_wrong = fit_delay(samples, rise_arrivals, fall_arrivals, grid, 1)
    fall_delays = fall_delays + delay - fall_delay

    # Time the line as the search does, over the part of the run with reference edges, and part
    # its tap into the taps with FREF_T low and high, which a run's reference timing mixes
    active = t >= fref[0] - period
    line = {name: data[name][active] for name in ("time", "xtdc.tap0", "xtdc.tap47")}
    line_tap = sweep.line_tap(line, vdd, float(np.mean(np.diff(rise_delays))))
    try:
        tap_low, tap_high = fit_line(*line_spans(data, vdd, line_tap, high_intervals(fref, fref_falls, stop),
                                                 fref[0] - period))
    except ValueError as error:
        log(f"{error}; every run takes the line's mean tap")
        tap_low = tap_high = line_tap
    model = {"period": period, "rise_delays": rise_delays, "fall_delays": fall_delays, "clock_s": clock_s,
             "delay_s": delay, "delay_range_s": spread, "wrong_bits": wrong, "fall_delay_s": fall_delay,
             "fall_delay_range_s": fall_spread, "fall_wrong_bits": fall_wrong,
             "startup_taps": int(np.count_nonzero(rise_ranks > 0) + np.count_nonzero(fall_ranks > 0)),
             "tap": line_tap, "tap_low": tap_low, "tap_high": tap_high,
             "dco_delay": float(np.median(np.mod(rises - sweep.DCO_START_S - period / 2, period))),
             "dco_fall_delay": float(np.median(np.mod(falls - sweep.DCO_START_S, period))),
             "ref_delay": float(np.median(fref - np.asarray(edges))),
             "fref_rise_s": edge_time(t, data["fref_t"], fref, vdd)}
    model["misread_taps"] = max(reading_error(model_bits(clocks_at + delay, model, rises, falls), word, edge)
                                for clocks_at, word in samples for edge in (0, 1))
    return model


def periodic_edges(model, stop):
    """DCO_T rises and falls of a deck driven from the ring source, up to stop."""
    period = model["period"]
    count = int(np.ceil(stop / period)) + 1
    rises = sweep.DCO_START_S + period / 2 + model["dco_delay"] + period * np.arange(count)
    falls = sweep.DCO_START_S + model["dco_fall_delay"] + period * np.arange(count)
    return rises[rises < stop], falls[falls < stop]


def model_word(fref_t, model, rises, falls):
    """The word the TDC reads for a FREF_T rise at fref_t."""
    return model_bits(fref_t + model["clock_s"] + model["delay_s"], model, rises, falls)


def apply_model(points, run, model, stop):
    """TDC readings of the flip deck's points from the model, and the DCO_T rises they name."""
    rises, falls = periodic_edges(model, stop)
    run["rises"] = rises
    run["dco_delay"] = model["dco_delay"]
    run["tap"] = run_tap(run["own_rises"], run["fref_high"], model, stop)
    for point in points:
        point["dt_r"], point["dt_f"] = sweep.decode_word(model_word(point["fref_t"], model, rises, falls))


# Runs

def cpu_now():
    times = os.times()
    return times.children_user + times.children_system


def simulate(folder, name, edges, stop, period, make_deck):
    """Run a deck, and where it stops early, once more with every reference edge a period later.

    Only then is the search's next solver setting taken, because the tighter charge tolerance
    changes the line's tap by a few percent, and the search keeps the default where its own runs
    pass. make_deck takes the edges, the stop, the largest step and the charge tolerance. Returns
    the time points, edges and stop of the run that passed."""
    deck_path = folder / f"{name}.sp"
    moves = 0
    failures = 0
    while True:
        scale, charge = sweep.SOLVER_SETTING[0]
        moved = np.asarray(edges) + moves * period
        end = stop + moves * period
        deck_path.write_text(make_deck(moved, end, sweep.MAX_STEP_S * scale, charge))
        try:
            return sweep.ngspice(deck_path, folder, end), moved, end
        except RuntimeError as error:
            failures += 1
            failed = deck_path.with_name(f"{deck_path.stem}_failed{failures}.log")
            deck_path.with_suffix(".log").replace(failed)
            # a run that stops before the first reference edge stops there again when the edges move
            if moves < RETRY_MOVES and stopped_at(failed) > moved[0]:
                moves += 1
                log(f"{error}; running again with the reference edges {moves} periods later")
                continue
            index = sweep.SOLVER_SETTINGS.index(sweep.SOLVER_SETTING[0]) + 1
            if index == len(sweep.SOLVER_SETTINGS):
                raise
            sweep.SOLVER_SETTING[0] = sweep.SOLVER_SETTINGS[index]
            moves = 0
            scale, charge = sweep.SOLVER_SETTING[0]
            log(f"{error}; running again with a {sweep.MAX_STEP_S * scale * 1e12:g} ps step and "
                f"{'the default' if charge is None else f'a {charge:g} C'} charge tolerance")


def stopped_at(log_path):
    """Time at which a run's log says it stopped, 0 where it says nothing."""
    try:
        stops = re.findall(r"^# stop_time (\S+)", Path(log_path).read_text(errors="replace"), re.M)
        return float(stops[-1]) if stops else 0.0
    except (OSError, ValueError):
        return 0.0


def run_flip(corner, cells_path, folder, fcw, phases, name):
    """Simulate the flip deck at the given phases and read its points."""
    edges, phases, stop = sweep.sweep_plan(fcw, phases)
    log(f"{name}: FCW {fcw}, {len(phases)} reference edges, {stop * 1e9:.2f} ns")
    before = cpu_now()
    time_points, edges, stop = simulate(
        folder, name, edges, stop, 1 / (fcw * sweep.F_REF),
        lambda moved, end, step, charge: flip_deck(corner.header, cells_path, corner.vdd, fcw, moved, end, step,
                                                   f"{name}.txt", charge))
    points, run = read_flip(folder / f"{name}.txt", corner.vdd, fcw, edges, stop)
    for point, phase in zip(points, phases):
        point["phase"] = float(phase)
    run["cpu"] = cpu_now() - before
    run["time_points"] = time_points
    run["stop"] = stop
    return points, run


def name_points(points, run, model):
    """Readings, named edges, phase shift and counts of one flip run."""
    apply_model(points, run, model, run["stop"])
    run["offset"], run["misread"] = sweep.name_edges(points, run)
    run["shift"] = sweep.phase_shift(points, run)
    agree = sweep.count_values(points)
    log(f"{len(points)} points: tap {run['tap'] * 1e12:.3f} ps, TDC offset {run['offset'] * 1e12:.1f} ps, "
        f"readings within {run['misread']:.2f} taps, count agrees with DCO_C at {agree} of {len(points)}")


def run_tdc(corner, cells_path, folder, fcw, phases, groups, name):
    """Simulate the TDC deck at the given phases and fit its model."""
    edges, stop = tdc_plan(fcw, phases)
    log(f"{name}: FCW {fcw}, {len(edges)} reference edges, {stop * 1e9:.2f} ns")
    before = cpu_now()
    time_points, edges, stop = simulate(
        folder, name, edges, stop, 1 / (fcw * sweep.F_REF),
        lambda moved, end, step, charge: tdc_deck(corner.header, cells_path, corner.vdd, fcw, moved, end, step,
                                                  f"{name}.txt", charge))
    model = read_tdc(folder / f"{name}.txt", corner.vdd, fcw, edges, stop, groups)
    model["cpu"] = cpu_now() - before
    model["time_points"] = time_points
    return model


def measure(corner, cells_path, folder, fcw=sweep.FCW_HIGH):
    """SKEW, the flip and the TDC's offset as find_skew gives them, from a flip deck without the TDC
    and a short TDC deck.

    The flip deck runs the search's reference phases on refbuf, retimer and counter, with copies
    of the TDC's clock tree and line input on FREF_T and DCO_T. The TDC deck samples a few edges
    near the flip on the real TDC, driven from the same ring source and reference, and gives the
    delay from DCO_T to each tap while FREF_T is low, each clock group's delay and the
    comparators' delay after their clock. Each point of the flip deck then reads the word that
    this model gives for its FREF_T rise, and the search's own functions take the points from
    there. Returns find_skew's figures, with the TDC deck's fit under "tdc".
    """
    folder = Path(folder)
    period = 1 / (fcw * sweep.F_REF)
    _, groups = clock_tree(Path(cells_path).read_text())

    # Bracket the flip without the TDC
    coarse, coarse_run = run_flip(corner, cells_path, folder, fcw,
                                  np.arange(sweep.SEARCH_POINTS) * period / sweep.SEARCH_POINTS, f"flip{fcw}_coarse")
    log(f"flip{fcw}_coarse: {coarse_run['time_points']} time points, {coarse_run['cpu']:.0f} CPU-s")
    last_one, first_two = provisional_bracket(coarse, coarse_run)

    # Sample the TDC around it
    shift = coarse_run["ref_delay"] - own_dco_delay(coarse_run)
    model = run_tdc(corner, cells_path, folder, fcw,
                    sweep.phase_for_age(tdc_ages((last_one + first_two) / 2), 1.0, period, shift), groups,
                    f"tdc{fcw}")
    log(f"tdc{fcw}: {model['time_points']} time points, {model['cpu']:.0f} CPU-s, tap {model['tap'] * 1e12:.3f} ps, "
        f"comparator delay {model['delay_s'] * 1e12:.2f} ps within {model['delay_range_s'] * 1e12:.2f} ps, "
        f"{model['wrong_bits']} taps off the fit, words within {model['misread_taps']} taps of the model, "
        f"{model['startup_taps']} tap delays from before the first edge, "
        f"FREF_T 20-80 % {model['fref_rise_s'] * 1e12:.1f} ps (flip deck {coarse_run['fref_rise_s'] * 1e12:.1f} ps), "
        f"FREF_T delay {model['ref_delay'] * 1e12:.1f} ps (flip deck {coarse_run['ref_delay'] * 1e12:.1f} ps), "
        f"DCO_T delay {model['dco_delay'] * 1e12:.1f} ps (flip deck {own_dco_delay(coarse_run) * 1e12:.1f} ps)")

    # Place the flip in 2 ps steps, as the search does
    name_points(coarse, coarse_run, model)
    last_one, first_two = sweep.points_bracket(coarse)
    ages = sweep.fine_ages(last_one, first_two, coarse_run["tap"])
    point_sets, runs = [coarse], [coarse_run]
    if ages.size:
        fine, fine_run = run_flip(corner, cells_path, folder, fcw,
                                  sweep.phase_for_age(ages, coarse_run["tap"], period, coarse_run["shift"]),
                                  f"flip{fcw}_fine")
        name_points(fine, fine_run, model)
        point_sets.append(fine)
        runs.append(fine_run)
    result = sweep.summarise(point_sets, runs)
    result["cpu_s"] += model["cpu"]
    result["time_points"] += model["time_points"]
    result["tdc"] = {key: model[key] for key in ("tap", "tap_low", "tap_high", "delay_s", "delay_range_s",
                                                 "wrong_bits", "dco_delay",
                                                 "ref_delay", "fref_rise_s", "cpu", "time_points")}
    log(f"skew{fcw} in parts: SKEW {result['skew_taps']:.2f} taps, flip {result['flip_taps']:.2f} taps wide at "
        f"{result['centre_taps']:.2f} taps after the rise, tap {result['tap_s'] * 1e12:.3f} ps, retimer instant "
        f"{result['retimer_instant_s'] * 1e12:.1f} ps, TDC offset {result['tdc_offset_s'] * 1e12:.1f} ps, "
        f"{result['time_points']} time points, {result['cpu_s']:.0f} CPU-s")
    return result


def own_dco_delay(run):
    """Phase of the flip deck's own DCO_T rises after the ring source's fall."""
    period = run["period"]
    return float(np.median(np.mod(run["own_rises"] - sweep.DCO_START_S - period / 2, period)))


def provisional_bracket(points, run):
    """The flip's bracket in seconds of age, naming the last rise of the flip deck's DCO_T before FREF_T."""
    rises = run["own_rises"]
    ages, between = [], []
    for point in points:
        before = rises[rises < point["fref_t"]]
        if before.size == 0 or point["counter_rises"] is None:
            continue
        ages.append(point["fref_t"] - before[-1])
        between.append(point["counter_rises"] - before.size)
    return sweep.flip_bracket(ages, between)
