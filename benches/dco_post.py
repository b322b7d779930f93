"""DCO tuning figures"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

BANDS = 128
FINES = 128
TARGET_HZ = 4.5e9
RANGE_HZ = (3.0e9, 4.5e9)
BAND_CYCLES = 2
FINE_CYCLES = 5
DUTY_CYCLES = 2
AGREEMENT = 0.005

BAND_COLUMNS = ["band", "measured_n", "f_off_hz", "f_on_hz", "stop_s", "end_s", "cycles_off_n", "cycles_on_n"]
FINE_COLUMNS = ["fine", "band_code", "f_hz", "from_s", "to_s", "cycles_n", "part_n", "stop_s", "end_s"]
PARTS = 1
RUN_COLUMNS = ["run", "band_code", "fine_code", "park_s", "load_flag", "stop_s", "end_s", "f_hz", "cycles_n"]
RUNS = ("off", "on", "staircase", "fcw18", "fcw12")
WAVE_NAMES = ["enable", "out", "current", "supply"]
RINGS = ["ring1", "ring2", "ring3", "ring4", "ring5"]
STAIRCASE_NAMES = ["enable", "out"] + RINGS + ["current", "supply"]
LONG_PARK_S = 20e-9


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


def read_plan(path):
    """Whether the deck finished every phase, and whether it swept every band."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"{path}: no plan ({error})") from error
    found = re.fullmatch(r"\s*complete ([01]) sweep ([01])\s*", text)
    if not found:
        raise ValueError(f"{path}: garbled plan line")
    if found.group(1) != "1":
        raise ValueError("the deck stopped before its last run (see run.log)")
    return found.group(2) == "1"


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


def band_reversals(f_off, f_on):
    """Neighbouring codes whose frequency does not fall with the code, and bands whose fine units raise it."""
    f_off = np.asarray(f_off, dtype=float)
    f_on = np.asarray(f_on, dtype=float)
    pairs = (np.diff(f_off) >= 0) | (np.diff(f_on) >= 0)
    return int(np.count_nonzero(pairs) + np.count_nonzero(f_on >= f_off))


def overlap(f_off, f_on, low=RANGE_HZ[0], high=RANGE_HZ[1]):
    """Least overlap of neighbouring codes as a share of their spacing, in percent.

    Band k spans f_on[k] (every fine unit in) to f_off[k] (every fine unit out), and code k + 1 lies
    below code k. The overlap of the pair is f_off[k + 1] - f_on[k], its spacing the fall of the
    centre. A pair counts when the frequencies between those two edges (its overlap, or its gap)
    reach into low to high. A pair that rises with the code has no spacing and is left to
    band_reversals. Returns (percent, upper code, lower code).
    """
    f_off = np.asarray(f_off, dtype=float)
    f_on = np.asarray(f_on, dtype=float)
    if f_off.shape != f_on.shape or f_off.ndim != 1 or f_off.size < 2:
        raise ValueError("need at least two bands with both fine limits")
    centre = centres(f_off, f_on)
    worst = (np.inf, -1, -1)
    for upper in range(f_off.size - 1):
        lower = upper + 1
        edges = sorted((f_off[lower], f_on[upper]))
        if edges[1] < low or edges[0] > high:
            continue
        spacing = centre[upper] - centre[lower]
        if spacing <= 0:
            continue
        share = 100 * (f_off[lower] - f_on[upper]) / spacing
        if share < worst[0]:
            worst = (float(share), upper, lower)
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
    """Largest signed step, whole range and every step of a fine sweep, in Hz.

    A step is the fall of frequency from one code to the next, so a unit that raises the frequency
    gives a negative step."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise ValueError("a fine sweep needs two codes")
    steps = frequency[:-1] - frequency[1:]
    return float(np.max(steps)), float(frequency[0] - frequency[-1]), steps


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


def worst_duty(shares):
    """The share farthest from one half."""
    shares = np.asarray(shares, dtype=float)
    if shares.size == 0:
        raise ValueError("no periods for the duty cycle")
    return float(shares[np.argmax(np.abs(shares - 0.5))])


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


def window_frequency(t, v, level, start, stop, cubic=False):
    """Mean frequency from the rising crossings between two times."""
    find = waveform.crossings_cubic if cubic else waveform.crossings
    edges = find(t, v, level, rising=True)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising edges between {start:.4g} and {stop:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_edges(t, rings, level):
    """Cubic crossings of every ring node, rising and falling, as a list of edge arrays."""
    return [waveform.crossings_cubic(t, v, level, rising=rising) for v in rings for rising in (True, False)]


def pooled_frequency(edges, start, stop, least):
    """Frequency from the whole periods of every edge list between two times, and their number.

    Each list adds the span from its first to its last edge in the window and the periods between
    them, so the edges of all ring nodes share one mean period."""
    span, periods = 0.0, 0
    for times in edges:
        inside = times[(times > start) & (times < stop)]
        if inside.size > 1:
            span += inside[-1] - inside[0]
            periods += inside.size - 1
    if periods < least:
        raise ValueError(f"only {periods} whole periods between {start:.4g} and {stop:.4g} s")
    return periods / span, periods


def agree(name, deck, wave):
    """Raise unless the deck's frequency and the waveform's agree within AGREEMENT."""
    if not deck > 0 or abs(wave / deck - 1) > AGREEMENT:
        raise ValueError(f"{name}: the deck timed {deck / 1e9:.5g} GHz, the waveform gives {wave / 1e9:.5g} GHz")


def read_wave(path, stop, names=WAVE_NAMES):
    wave = waveform.read_wrdata(path, names)
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise ValueError(f"{path}: data end at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    return wave, float(np.median(wave["supply"])) / 2


def duty_run(folder, name, runs, index):
    """Worst duty share, power and frequency of a duty run, its frequency checked against the deck's."""
    wave, level = read_wave(os.path.join(folder, f"dco_duty{name[3:]}.txt"), runs["stop_s"][index])
    t = wave["time"]
    enabled = waveform.crossings(t, wave["enable"], level)
    if enabled.size == 0:
        raise ValueError(f"{name}: DCO_EN never rises")
    rise = waveform.crossings(t, wave["out"], level)
    rise = rise[rise > enabled[0]][1:]
    if rise.size < DUTY_CYCLES + 1:
        raise ValueError(f"{name}: only {rise.size} settled rising edges at DCO_T")
    frequency = window_frequency(t, wave["out"], level, rise[0] - 1e-15, rise[-1] + 1e-15)
    agree(name, runs["f_hz"][index], frequency)
    shares = cycle_duty(t, wave["out"], level, rise[0])
    power = supply_power(t, wave["current"], wave["supply"], rise[0], rise[-1])
    return worst_duty(shares), power, frequency


def figures(folder):
    """Every figure of one run folder as (name, value) pairs, with diagnostic lines."""
    notes = []
    sweep = read_plan(os.path.join(folder, "dco_plan.txt"))

    # Runs at fixed codes
    runs = read_table(os.path.join(folder, "dco_runs.txt"), RUN_COLUMNS, len(RUNS))
    check_runs("fixed-code runs", runs["stop_s"], runs["end_s"], runs["cycles_n"], runs["f_hz"], BAND_CYCLES)
    expected = {"off": (0, 0), "on": (BANDS - 1, FINES - 1)}
    for name, codes in expected.items():
        index = RUNS.index(name)
        if (runs["band_code"][index], runs["fine_code"][index]) != codes:
            raise ValueError(f"the {name} run used band {runs['band_code'][index]:g} fine {runs['fine_code'][index]:g}")
    if runs["park_s"][RUNS.index("staircase")] < LONG_PARK_S:
        raise ValueError("the staircase run was parked for less than 20 ns")
    if not all(runs["load_flag"][RUNS.index(name)] == 1 for name in ("fcw18", "fcw12")):
        raise ValueError("a duty run did not drive the counter, TDC and retimer")

    # Bands walked from above 4.5 GHz to below 3.0 GHz
    bands = read_table(os.path.join(folder, "dco_bands.txt"), BAND_COLUMNS, BANDS)
    if not np.array_equal(bands["band"], np.arange(BANDS)):
        raise ValueError("band codes are not 0 to 127 in order")
    codes = np.nonzero(bands["measured_n"] == 1)[0]
    if codes.size < 2 or not np.array_equal(codes, np.arange(codes[0], codes[-1] + 1)):
        raise ValueError("the measured bands are not a run of neighbouring codes")
    if sweep and codes.size != BANDS:
        raise ValueError("a full sweep that did not measure every band")
    rows = {name: bands[name][codes] for name in BAND_COLUMNS}
    check_runs("band walk, fine out", rows["stop_s"], rows["end_s"], rows["cycles_off_n"], rows["f_off_hz"], BAND_CYCLES)
    check_runs("band walk, fine in", rows["stop_s"], rows["end_s"], rows["cycles_on_n"], rows["f_on_hz"], BAND_CYCLES)
    f_off, f_on = rows["f_off_hz"], rows["f_on_hz"]
    if codes[0] > 0 and not f_on[0] > RANGE_HZ[1]:
        raise ValueError(f"the walk starts at band {codes[0]}, which reaches below 4.5 GHz")
    if codes[-1] < BANDS - 1 and not f_off[-1] < RANGE_HZ[0]:
        raise ValueError(f"the walk ends at band {codes[-1]}, which reaches above 3.0 GHz")
    print(f"# read bands {codes[0]} to {codes[-1]}, {f_off[0] / 1e9:.3f} to {f_on[-1] / 1e9:.3f} GHz", flush=True)
    share, upper, lower = overlap(f_off, f_on)
    reversed_bands = band_reversals(f_off, f_on)
    best = nearest(centres(f_off, f_on), TARGET_HZ)
    low = nearest(centres(f_off, f_on), RANGE_HZ[0])
    notes.append(f"# least overlap between bands {codes[upper]} and {codes[lower]}")

    # Fine staircase at the band nearest 4.5 GHz, after a long park
    fine = read_table(os.path.join(folder, "dco_fine.txt"), FINE_COLUMNS, FINES)
    if not np.array_equal(fine["fine"], np.arange(FINES)):
        raise ValueError(f"fine codes are not 0 to {FINES - 1} in order")
    if np.any(fine["band_code"] != codes[best]):
        raise ValueError(f"fine sweep ran at band {fine['band_code'][0]:g}, not at band {codes[best]} nearest 4.5 GHz")
    staircase = RUNS.index("staircase")
    if runs["band_code"][staircase] != codes[best]:
        raise ValueError("the staircase run is not at the band nearest 4.5 GHz")
    few = np.nonzero((fine["cycles_n"] < FINE_CYCLES) | (fine["f_hz"] <= 0))[0]
    if few.size:
        raise ValueError(f"fine sweep: code {few[0]} timed {fine['cycles_n'][few[0]]:g} periods, no clean frequency")
    if not np.array_equal(fine["part_n"], np.repeat(np.arange(PARTS), FINES // PARTS)):
        raise ValueError(f"the fine codes are not in {PARTS} runs in order")

    # The ring nodes are timed on cubic crossings, which take the step's interpolation error out of
    # the fine steps. The deck's own linear crossings must agree.
    f_fine = np.empty(FINES)
    for part in range(PARTS):
        codes_of_part = np.nonzero(fine["part_n"] == part)[0]
        stop = fine["stop_s"][codes_of_part[0]]
        if np.any(fine["end_s"][codes_of_part] < stop * (1 - 1e-9)):
            raise ValueError(f"fine sweep: run {part} stopped before its stop time")
        wave, level = read_wave(os.path.join(folder, f"dco_wave{part}.txt"), stop, STAIRCASE_NAMES)
        edges = ring_edges(wave["time"], [wave[name] for name in RINGS], level)
        for code in codes_of_part:
            try:
                f_fine[code], _ = pooled_frequency(edges, fine["from_s"][code], fine["to_s"][code], FINE_CYCLES)
            except ValueError as error:
                raise ValueError(f"fine code {code}: {error}") from error
            agree(f"fine code {code}", fine["f_hz"][code], f_fine[code])
        if part == 0:
            start = wave
    largest, span, steps = fine_steps(f_fine)
    reversed_steps = int(np.count_nonzero(steps <= 0))
    notes.append(f"# fine steps {steps.min() / 1e6:.3f} to {steps.max() / 1e6:.3f} MHz at band {codes[best]}")
    print(f"# read {FINES} fine codes at band {codes[best]}, each checked against the waveform", flush=True)

    # Start after the long park, and the drift from the first periods to the settled code 0
    level = float(np.median(start["supply"])) / 2
    delay = startup(start["time"], start["enable"], start["out"], level)
    enabled = waveform.crossings(start["time"], start["enable"], level)[0]
    early = window_frequency(start["time"], start["ring3"], level, enabled + 2 / f_fine[0], enabled + 6 / f_fine[0],
                             cubic=True)
    notes.append(f"# the first periods after the enable edge run {100 * (early / f_fine[0] - 1):+.3f} % "
                 f"from fine code 0 settled")
    shift = f_fine[0] / f_off[best] - 1
    notes.append(f"# fine code 0 after {runs['park_s'][staircase] * 1e9:.0f} ns parked runs {100 * shift:+.3f} % "
                 f"from the band walk after {runs['park_s'][RUNS.index('off')] * 1e12:.0f} ps")

    # Duty cycle and power into the cells
    duty18, power, f18 = duty_run(folder, "fcw18", runs, RUNS.index("fcw18"))
    duty12, _, f12 = duty_run(folder, "fcw12", runs, RUNS.index("fcw12"))
    index18, index12 = RUNS.index("fcw18"), RUNS.index("fcw12")
    if runs["band_code"][index18] != codes[best] or runs["band_code"][index12] != codes[low]:
        raise ValueError("a duty run is not at the band nearest its FCW")
    with_cells = f18 / f_fine[int(runs["fine_code"][index18])] - 1
    notes.append(f"# FCW 18 duty run at band {codes[best]} fine {runs['fine_code'][index18]:g}, {f18 / 1e9:.4f} GHz, "
                 f"{100 * with_cells:+.3f} % from the fine sweep with gate loads")
    notes.append(f"# FCW 12 duty run at band {codes[low]} fine {runs['fine_code'][index12]:g}, {f12 / 1e9:.4f} GHz")
    print("# read the duty runs", flush=True)

    values = [
        ("fmax_ghz", runs["f_hz"][RUNS.index("off")] / 1e9),
        ("fmin_ghz", runs["f_hz"][RUNS.index("on")] / 1e9),
        ("overlap_pct", share),
        ("band_reversals", reversed_bands),
        ("kband_mhz", band_step(f_off, f_on, best) / 1e6),
        ("fine_range_mhz", span / 1e6),
        ("fine_step_mhz", largest / 1e6),
        ("fine_reversals", reversed_steps),
        ("duty_fcw18_pct", 100 * duty18),
        ("duty_fcw12_pct", 100 * duty12),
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
