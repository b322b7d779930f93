"""TDC bench figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

TAPS = 48
GROUPS = 6
READ_AT = 0.8
RAIL_BAND = 0.25
REFERENCE_HZ = 250e6
EVENT_MARGIN = 100e-12
PS = 1e12


def log(text):
    print(f"# {text}", flush=True)


def read_plan(path):
    """Sample count, supply and stop times that the deck wrote, checked against where each run ended."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: no plan ({error})") from error
    number = r"([-+0-9.eE]+)"
    sweep = re.search(rf"^sweep samples {number} stop {number} end {number} supply {number}\s*$", text, re.M)
    power = re.search(rf"^power stop {number} end {number}\s*$", text, re.M)
    if not sweep or not power:
        raise ValueError(f"{path}: the sweep or power line is missing or garbled")
    try:
        samples, sweep_stop, sweep_end, supply = (float(value) for value in sweep.groups())
        power_stop, power_end = (float(value) for value in power.groups())
    except ValueError as error:
        raise ValueError(f"{path}: a value is not a number") from error
    if samples != int(samples) or samples < 4 or not 0.3 < supply < 1.2:
        raise ValueError(f"{path}: {samples:g} samples at {supply:g} V")
    for name, stop, end in (("sweep", sweep_stop, sweep_end), ("power", power_stop, power_end)):
        if end < stop * (1 - 1e-6):
            raise ValueError(f"{path}: the {name} run stopped at {end:.4g} s, before {stop:.4g} s")
    return {"samples": int(samples), "supply": supply, "sweep_stop": sweep_stop, "power_stop": power_stop}


def check_span(data, stop, path):
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: data end at {data['time'][-1]:.4g} s, before {stop:.4g} s")


def single_crossing(t, v, start, stop, rising):
    """The one crossing of zero in (start, stop), which must go the expected way."""
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    t, v = t[inside], v[inside]
    wanted = waveform.crossings(t, v, 0.0, rising=rising)
    other = waveform.crossings(t, v, 0.0, rising=not rising)
    if wanted.size != 1 or other.size:
        raise ValueError(f"{wanted.size} crossings and {other.size} reversed ones between {start:.4g} and {stop:.4g} s")
    return wanted[0]


def sweep_edges(clock, samples, supply):
    """FREF_T rises, and the DCO_T edge of each sample with its direction and the edge after it."""
    t = clock["time"]
    fref = waveform.crossings(t, clock["fref"], supply / 2, rising=True)
    rises = waveform.crossings(t, clock["dco"], supply / 2, rising=True)
    falls = waveform.crossings(t, clock["dco"], supply / 2, rising=False)
    edges = np.concatenate([rises, falls])
    order = np.argsort(edges)
    edges, rising = edges[order], np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    if fref.size != samples or edges.size < samples or edges.size > samples + 1:
        raise ValueError(f"{fref.size} FREF_T rises and {edges.size} DCO_T edges for {samples} samples")
    period = float(np.median(np.diff(fref)))
    if np.any(np.abs(fref - edges[:samples]) > period) or np.any(edges[samples:] < fref[-1]):
        raise ValueError("the DCO_T edges do not pair with the FREF_T rises")
    after = np.append(edges[1:], t[-1])[:samples]
    return fref, edges[:samples], rising[:samples], after, period


def tap_times(taps, edges, rising, after):
    """Zero crossings of tap minus mid node for every sample and tap, each in its own edge's window."""
    t = taps["time"]
    times = np.empty((edges.size, TAPS))
    for k in range(edges.size):
        for i in range(TAPS):
            try:
                times[k, i] = single_crossing(t, taps[f"line{i}"], edges[k], after[k], rising[k])
            except ValueError as error:
                raise ValueError(f"sample {k}, tap {i}: {error}") from None
    if np.any(np.diff(times, axis=1) <= 0):
        raise ValueError("a tap crossed before the tap ahead of it")
    return times


def read_codes(codes, read_times, supply):
    """Each output at its read time: 1, 0, or -1 where it is not near a rail."""
    t = codes["time"]
    if read_times[0] < t[0] or read_times[-1] > t[-1]:
        raise ValueError("a read time lies outside the code data")
    levels = np.array([np.interp(read_times, t, codes[f"q{i}"]) for i in range(TAPS)]).T / supply
    bits = np.full(levels.shape, -1, dtype=int)
    bits[levels > 1 - RAIL_BAND] = 1
    bits[levels < RAIL_BAND] = 0
    return bits


def predicted(times, instants, rising):
    """The code that an ideal sampler at each instant would read."""
    reached = times < instants[:, None]
    return np.where(reached == rising[:, None], 1, 0)


def errors(times, instants, rising, bits):
    """Wrong bits, their distance from the predicted boundary in taps, and in ps."""
    wrong = bits != predicted(times, instants, rising)
    boundary = np.count_nonzero(times < instants[:, None], axis=1)
    index = np.arange(TAPS)[None, :]
    taps = np.where(index < boundary[:, None], boundary[:, None] - index, index - boundary[:, None] + 1)
    seconds = np.abs(times - instants[:, None])
    return wrong, np.where(wrong, taps, 0), np.where(wrong, seconds, 0.0)


def fit_instant(times, fref, rising, bits):
    """The sampling delay after FREF_T that leaves the fewest wrong bits.

    The first sample's edge comes after FREF_T and the last one's has passed tap 47, so the search
    is held to delays that read them all old and all new, and a sampler that fires far off the
    FREF_T rise can't be fitted away."""
    low = times[-1, -1] - fref[-1]
    high = times[0, 0] - fref[0]
    if not low < high:
        raise ValueError("the sweep does not bracket the sampling instant")
    points = np.sort((times - fref[:, None]).ravel())
    points = np.concatenate([[low], points[(points > low) & (points < high)], [high]])
    delays = (points[:-1] + points[1:]) / 2
    scores = []
    for delay in delays:
        wrong, _, seconds = errors(times, fref + delay, rising, bits)
        scores.append((np.count_nonzero(wrong), float(seconds.max())))
    best = min(scores)
    return float(np.median([delay for delay, score in zip(delays, scores) if score == best]))


def sweep_figures(times, fref, edges, rising, bits, clocks, clock_rise):
    delay = fit_instant(times, fref, rising, bits)
    wrong, taps, seconds = errors(times, fref + delay, rising, bits)
    steps = np.diff(times, axis=1)
    spans = times[:, -1] - times[:, 0]

    # Offset is positive where the edge that reads between taps 0 and 1 reaches DCO_T after FREF_T
    lead = np.mean(times[:, 0] - edges) + np.mean(steps[:, 0]) / 2
    return {
        "span_ps": spans.min() * PS,
        "step_ps": max(steps.max(), seconds.max()) * PS,
        "tap_ps": spans.mean() / (TAPS - 1) * PS,
        "tap_min_ps": steps.min() * PS,
        "offset_ps": (delay - lead) * PS,
        "skew_ps": clocks.max() * PS,
        "clock_edge_ps": clock_rise.max() * PS,
        "code_error_taps": float(taps.max()),
        "wrong_bits": int(np.count_nonzero(wrong)),
        "delay_ps": delay * PS,
    }


def clock_skew(clock, fref, supply):
    """Spread of the group clock rises after each FREF_T rise."""
    t = clock["time"]
    rises = [waveform.crossings(t, clock[f"clk{g}"], supply / 2, rising=True) for g in range(GROUPS)]
    spread = []
    for edge in fref:
        first = []
        for group in rises:
            after = group[group > edge]
            if after.size == 0:
                raise ValueError(f"no group clock rise after FREF_T at {edge:.4g} s")
            first.append(after[0])
        spread.append(max(first) - min(first))
    return np.array(spread)


def clock_edges(clock, fref, supply):
    """20 to 80 % rise time of every group clock after each FREF_T rise."""
    t = clock["time"]
    edges = []
    for g in range(GROUPS):
        low = waveform.crossings(t, clock[f"clk{g}"], 0.2 * supply, rising=True)
        high = waveform.crossings(t, clock[f"clk{g}"], 0.8 * supply, rising=True)
        for edge in fref:
            start = low[low > edge]
            if start.size == 0:
                raise ValueError(f"group clock {g} does not rise after FREF_T at {edge:.4g} s")
            end = high[high > start[0]]
            if end.size == 0:
                raise ValueError(f"group clock {g} does not reach 80 % after FREF_T at {edge:.4g} s")
            edges.append(end[0] - start[0])
    return np.array(edges)


def energy(t, current, supply, start, stop):
    """Supply energy between two times, from the current drawn."""
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, t, current), grid) * supply)


def power_mw(power, supply, reference=REFERENCE_HZ):
    """Mean supply power with the reference at its own rate, from one short reference pulse.

    The line's power is taken over the last whole DCO_T period that ends before the FREF_T rise,
    from the third DCO_T rise on. Each FREF_T edge adds the energy of the whole DCO_T periods around
    it, less the line's share of them."""
    t = power["time"]
    ups = waveform.crossings(t, power["fref"], supply / 2, rising=True)
    downs = waveform.crossings(t, power["fref"], supply / 2, rising=False)
    if ups.size != 1 or downs.size != 1 or not downs[0] > ups[0]:
        raise ValueError(f"{ups.size} FREF_T rises and {downs.size} falls in the power run, not one pulse")
    rises = waveform.crossings(t, power["dco"], supply / 2, rising=True)
    if rises.size < 4:
        raise ValueError(f"only {rises.size} DCO_T rises in the power run")
    up, down = ups[0], downs[0]
    before = np.nonzero((rises[1:] <= up - EVENT_MARGIN) & (rises[:-1] >= rises[2]))[0]
    if before.size == 0:
        raise ValueError("no whole DCO_T period before the FREF_T rise")
    line_start, line_stop = rises[before[-1]], rises[before[-1] + 1]
    line = energy(t, power["supply"], supply, line_start, line_stop) / (line_stop - line_start)

    # Whole DCO_T periods around each FREF_T edge
    after_up = rises[rises >= up + EVENT_MARGIN]
    before_down = rises[rises <= down - EVENT_MARGIN]
    after_down = rises[rises >= down + EVENT_MARGIN]
    if after_up.size == 0 or after_down.size == 0 or before_down.size == 0 or before_down[-1] < after_up[0]:
        raise ValueError("the FREF_T pulse does not leave whole DCO_T periods around each edge")
    extra = 0.0
    for start, stop in ((line_stop, after_up[0]), (before_down[-1], after_down[0])):
        extra += energy(t, power["supply"], supply, start, stop) - line * (stop - start)
    return (line + reference * extra) * 1e3


def measure(folder):
    folder = Path(folder)
    plan = read_plan(folder / "tdc_plan.txt")
    supply, samples = plan["supply"], plan["samples"]
    log(f"plan: {samples} samples at {supply:g} V")

    clock = waveform.read_wrdata(folder / "tdc_clock.txt", ["dco", "fref"] + [f"clk{g}" for g in range(GROUPS)])
    taps = waveform.read_wrdata(folder / "tdc_taps.txt", [f"line{i}" for i in range(TAPS)])
    codes = waveform.read_wrdata(folder / "tdc_codes.txt", [f"q{i}" for i in range(TAPS)])
    power = waveform.read_wrdata(folder / "tdc_power.txt", ["supply", "fref", "dco"])
    for name, data, stop in (("clock", clock, plan["sweep_stop"]), ("taps", taps, plan["sweep_stop"]),
                             ("codes", codes, plan["sweep_stop"]), ("power", power, plan["power_stop"])):
        check_span(data, stop, name)
    log(f"read {taps['time'].size} sweep points")

    fref, edges, rising, after, period = sweep_edges(clock, samples, supply)
    times = tap_times(taps, edges, rising, after)
    bits = read_codes(codes, fref + READ_AT * period, supply)
    log(f"{np.count_nonzero(bits < 0)} outputs off the rails at read time")

    figures = sweep_figures(times, fref, edges, rising, bits, clock_skew(clock, fref, supply),
                            clock_edges(clock, fref, supply))
    figures["power_mw"] = power_mw(power, supply)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("tdc_post: SIGNOFF_DIR is not set")
    try:
        figures = measure(folder)
    except ValueError as error:
        raise SystemExit(f"tdc_post: {error}") from None
    log(f"sampling {figures.pop('delay_ps'):.2f} ps after FREF_T, {figures.pop('wrong_bits')} wrong bits")
    for name in ("span_ps", "step_ps", "tap_ps", "tap_min_ps", "offset_ps", "skew_ps", "clock_edge_ps",
                 "code_error_taps", "power_mw"):
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main()
