"""DCO tuning figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

BANDS = 128
FINES = 64
TARGET_HZ = 4.5e9
RANGE_HZ = (3.0e9, 4.5e9)
BAND_CYCLES = 2
FINE_CYCLES = 4
FINAL_CYCLES = 8

BAND_COLUMNS = ["band", "f_off_hz", "f_on_hz", "stop_off_s", "end_off_s", "cycles_off_n",
                "stop_on_s", "end_on_s", "cycles_on_n"]
FINE_COLUMNS = ["fine", "band_code", "f_hz", "stop_s", "end_s", "cycles_n"]
FINAL_COLUMNS = ["item", "band_code", "fine_code", "stop_s", "end_s"]
WAVE_NAMES = ["enable", "out", "current", "supply"]


def read_table(path, columns, rows):
    """Columns of a table written by the deck, checked for names, row count and numbers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read the table ({error})") from error
    if not lines or lines[0] != columns:
        raise ValueError(f"{path}: header is not {' '.join(columns)}")
    body = lines[1:]
    if len(body) != rows:
        raise ValueError(f"{path}: {len(body)} rows, {rows} expected")
    values = []
    for number, words in enumerate(body, start=2):
        if len(words) != len(columns):
            raise ValueError(f"{path}: line {number} has {len(words)} fields")
        try:
            values.append([float(word) for word in words])
        except ValueError as error:
            raise ValueError(f"{path}: line {number} does not parse ({error})") from error
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not numbers")
    return {name: table[:, index] for index, name in enumerate(columns)}


def check_runs(name, stop, end, cycles, frequency, least):
    """Raise unless every run reached its stop time and timed at least `least` whole periods."""
    short = np.nonzero(end < stop * (1 - 1e-9))[0]
    if short.size:
        raise ValueError(f"{name}: run {short[0]} stopped at {end[short[0]]:.4g} s before {stop[short[0]]:.4g} s")
    few = np.nonzero((cycles < least) | (frequency <= 0))[0]
    if few.size:
        raise ValueError(f"{name}: run {few[0]} timed {cycles[few[0]]:g} periods, no clean frequency")


def centres(f_off, f_on):
    return (np.asarray(f_off, dtype=float) + np.asarray(f_on, dtype=float)) / 2


def overlap(f_off, f_on, low=RANGE_HZ[0], high=RANGE_HZ[1]):
    """Least overlap of neighbouring bands as a share of their spacing, in percent.

    Band b spans f_on[b] (every fine unit in) to f_off[b] (every fine unit out). The bands are
    sorted by centre, and for each neighbouring pair, upper u above lower w, the overlap is
    f_off[w] - f_on[u] and the spacing is centre[u] - centre[w]. A pair counts when the frequencies
    between f_off[w] and f_on[u] (its overlap, or its gap) reach into low to high. Returns
    (percent, upper band, lower band).
    """
    f_off = np.asarray(f_off, dtype=float)
    f_on = np.asarray(f_on, dtype=float)
    if f_off.shape != f_on.shape or f_off.size < 2:
        raise ValueError("need at least two bands with both fine limits")
    if np.any(f_off < f_on):
        raise ValueError("a band is higher with every fine unit in than with every unit out")
    centre = centres(f_off, f_on)
    order = np.argsort(-centre, kind="stable")
    worst = (np.inf, -1, -1)
    for upper, lower in zip(order[:-1], order[1:]):
        edges = sorted((f_off[lower], f_on[upper]))
        if edges[1] < low or edges[0] > high:
            continue
        spacing = centre[upper] - centre[lower]
        if spacing <= 0:
            continue
        share = 100 * (f_off[lower] - f_on[upper]) / spacing
        if share < worst[0]:
            worst = (float(share), int(upper), int(lower))
    if worst[1] < 0:
        raise ValueError("no pair of bands reaches the range")
    return worst


def nearest(values, target):
    """Index of the value nearest target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("nothing to search")
    return int(np.argmin(np.abs(values - target)))


def band_step(f_off, f_on, band):
    """Mean fall of the band centre for one code step about band, in Hz."""
    centre = centres(f_off, f_on)
    below = max(band - 1, 0)
    above = min(band + 1, centre.size - 1)
    if above == below:
        raise ValueError("one band has no step")
    return float((centre[below] - centre[above]) / (above - below))


def fine_steps(frequency):
    """Largest single step and whole range of a fine sweep, in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise ValueError("a fine sweep needs two codes")
    steps = frequency[:-1] - frequency[1:]
    return float(np.max(np.abs(steps))), float(frequency[0] - frequency[-1]), steps


def cycle_duty(t, v, level, t_start):
    """High share of each whole period after t_start (waveform.duty gives only the mean)."""
    rise = waveform.crossings(t, v, level, rising=True)
    fall = waveform.crossings(t, v, level, rising=False)
    rise = rise[rise >= t_start]
    if rise.size < 3:
        raise ValueError("fewer than three rising edges for the duty cycle")
    shares = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise ValueError("not exactly one falling edge within a period")
        shares.append((inside[0] - first) / (second - first))
    return np.array(shares)


def supply_power(t, current, supply, t_first, t_last):
    """Mean power drawn between two times, from the source current (negative when it delivers)."""
    t = np.asarray(t, dtype=float)
    window = (t >= t_first) & (t <= t_last)
    if t_last <= t_first or np.count_nonzero(window) < 2:
        raise ValueError("no samples between the edges for the power")
    power = -np.asarray(current, dtype=float)[window] * np.asarray(supply, dtype=float)[window]
    return float(np.trapezoid(power, t[window]) / (t[window][-1] - t[window][0]))


def startup(t, enable, out, level):
    """Delay from the enable edge to the first output edge, either way, in s."""
    enabled = waveform.crossings(t, enable, level, rising=True)
    if enabled.size == 0:
        raise ValueError("DCO_EN never rises")
    edges = np.concatenate([waveform.crossings(t, out, level, rising=True),
                            waveform.crossings(t, out, level, rising=False)])
    edges = np.sort(edges[edges > enabled[0]])
    if edges.size == 0:
        raise ValueError("no output edge after DCO_EN")
    return float(edges[0] - enabled[0])


def figures(folder):
    """Every figure of one run folder as (name, value) pairs, with diagnostic lines."""
    notes = []

    # Band sweep
    bands = read_table(os.path.join(folder, "dco_bands.txt"), BAND_COLUMNS, BANDS)
    if not np.array_equal(bands["band"], np.arange(BANDS)):
        raise ValueError("band codes are not 0 to 127 in order")
    check_runs("band sweep, fine out", bands["stop_off_s"], bands["end_off_s"], bands["cycles_off_n"], bands["f_off_hz"], BAND_CYCLES)
    check_runs("band sweep, fine in", bands["stop_on_s"], bands["end_on_s"], bands["cycles_on_n"], bands["f_on_hz"], BAND_CYCLES)
    f_off, f_on = bands["f_off_hz"], bands["f_on_hz"]
    print(f"# read {BANDS} bands from {f_off[0] / 1e9:.3f} to {f_on[-1] / 1e9:.3f} GHz", flush=True)
    share, upper, lower = overlap(f_off, f_on)
    best = nearest(centres(f_off, f_on), TARGET_HZ)
    notes.append(f"# least overlap between bands {upper} and {lower}")

    # Fine sweep at the band nearest 4.5 GHz
    fine = read_table(os.path.join(folder, "dco_fine.txt"), FINE_COLUMNS, FINES)
    if not np.array_equal(fine["fine"], np.arange(FINES)):
        raise ValueError("fine codes are not 0 to 63 in order")
    if np.any(fine["band_code"] != best):
        raise ValueError(f"fine sweep ran at band {fine['band_code'][0]:g}, not at band {best} nearest 4.5 GHz")
    check_runs("fine sweep", fine["stop_s"], fine["end_s"], fine["cycles_n"], fine["f_hz"], FINE_CYCLES)
    largest, span, steps = fine_steps(fine["f_hz"])
    notes.append(f"# fine steps {steps.min() / 1e6:.3f} to {steps.max() / 1e6:.3f} MHz at band {best}")
    print(f"# read {FINES} fine codes at band {best}", flush=True)

    # Final run near 4.5 GHz
    final = read_table(os.path.join(folder, "dco_final.txt"), FINAL_COLUMNS, 1)
    wave = waveform.read_wrdata(os.path.join(folder, "dco_wave.txt"), WAVE_NAMES)
    stop = final["stop_s"][0] * (1 - 1e-9)
    if final["end_s"][0] < stop or wave["time"][-1] < stop:
        raise ValueError("the final run stopped before its stop time")
    t = wave["time"]
    level = float(np.median(wave["supply"])) / 2
    delay = startup(t, wave["enable"], wave["out"], level)
    enabled = waveform.crossings(t, wave["enable"], level)[0]
    rise = waveform.crossings(t, wave["out"], level)
    rise = rise[rise > enabled]
    if rise.size < FINAL_CYCLES + 3:
        raise ValueError(f"the final run has only {rise.size} rising edges")
    first_period = rise[1] - rise[0]
    rise = rise[2:]
    shares = cycle_duty(t, wave["out"], level, rise[0])
    frequency = (rise.size - 1) / (rise[-1] - rise[0])
    power = supply_power(t, wave["current"], wave["supply"], rise[0], rise[-1])
    notes.append(f"# final run at band {final['band_code'][0]:g} fine {final['fine_code'][0]:g}, "
                 f"{frequency / 1e9:.4f} GHz over {rise.size - 1} periods")
    notes.append(f"# first period {100 * (first_period * frequency - 1):+.3f} % from the settled one")
    print("# read the final run", flush=True)

    values = [
        ("fmax_ghz", f_off[0] / 1e9),
        ("fmin_ghz", f_on[-1] / 1e9),
        ("overlap_pct", share),
        ("kband_mhz", band_step(f_off, f_on, best) / 1e6),
        ("fine_range_mhz", span / 1e6),
        ("fine_step_mhz", largest / 1e6),
        ("duty_pct", 100 * float(np.mean(shares))),
        ("duty_error_pct", 100 * float(np.max(np.abs(shares - 0.5)))),
        ("power_mw", power * 1e3),
        ("startup_ps", delay * 1e12),
    ]
    return values, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dco_post: SIGNOFF_DIR is not set")
    try:
        values, notes = figures(folder)
    except ValueError as error:
        sys.exit(f"dco_post: {error}")
    for note in notes:
        print(note)
    for name, value in values:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
