"""Closed loop and its rows"""

import math

import control
import numpy as np
from scipy.optimize import brentq, minimize_scalar

import params as p
from logic import Controller
from plant import Plant, Tdc

TEMP_RANGE_C = (0.0, 100.0)
DRIFT_C = 20.0
SEEDS = 8
NEVER_US = 99.0
NEVER_CYCLES = 99999
FAILED_DB = 99.0
HOLD_CYCLES = 48
COLD_CYCLES = 420
RELOCK_CYCLES = 140
PARK_CYCLES = 6

# Drift across the whole range while locked
DRIFT_WORDS = (12, 18)
# The whole range in 1 ms, faster than a die's bulk heats (its thermal time constants are
# milliseconds or longer). The ramp's phase error grows with the rate, but the end figures
# do not depend on it while G and alpha_N are held.
DRIFT_C_PER_US = 0.1
DRIFT_SEED = 0
DRIFT_SETTLE_CYCLES = 200
DRIFT_WINDOW_CYCLES = 64
FAILED_STEPS = 99.0


def corner_registers(corner):
    """Registers that the benches set for a corner."""
    return {"skew": int(round(corner.skew_taps * (1 << p.SKEW_FRAC))),
            "flip": int(round(corner.flip_taps * (1 << p.FLIP_FRAC)))}


class Loop:
    """Plant and controller stepped once a reference edge."""

    def __init__(self, corner, regs=None, phase_ui=0.0, temp_c=None, offset_hz=0.0):
        self.corner = corner
        self.period_s = 1.0 / corner.f_ref_hz
        self.plant = Plant(corner, temp_c, phase_ui, offset_hz)
        settings = corner_registers(corner)
        settings.update(regs or {})
        self.logic = Controller(corner.fine_units, settings)
        self.cycle = 0
        self.rows = []
        self.samples = []

    def codes(self):
        return self.logic.band, self.logic.fine, self.logic.dco_en

    def step(self, sleep=False, delay_s=0.0):
        band, fine, enabled = self.codes()
        sample = self.plant.edge(self.cycle * self.period_s + delay_s, band, fine, enabled)
        row = self.logic.edge(sample, sleep)
        self.rows.append(self.logic.trace_row(self.cycle, sample, row))
        self.samples.append(sample)
        self.cycle += 1
        return row

    def run(self, cycles, sleep=False):
        for _ in range(cycles):
            self.step(sleep)

    def run_until_locked(self, limit):
        for _ in range(limit):
            self.step()
            if self.logic.status.locked:
                return True
        return False

    def tdc_step_ui(self):
        """One mean TDC tap in UI at the running word."""
        return self.corner.tap_mean_s() * self.logic.fcw * self.corner.f_ref_hz


def settle_cycle(rows, start, limit_ui, hold=HOLD_CYCLES):
    """First sample from which phi_E stays within the limit in tracking to the end, held for a while.

    A trace line of cycle k + 1 carries the sample of reference edge k.
    """
    settled = None
    last = None
    for row in rows:
        sample = row[0] - 1
        if sample < start:
            continue
        last = sample
        inside = row[1] == p.TRACK and abs(row[3]) / p.UI <= limit_ui
        if inside and settled is None:
            settled = sample
        elif not inside:
            settled = None
    if settled is None or last - settled + 1 < hold:
        return None
    return settled


def settle_us(loop, start, corner):
    cycle = settle_cycle(loop.rows, start, 2 * loop.tdc_step_ui())
    if cycle is None:
        return NEVER_US
    return (cycle - start) / corner.f_ref_hz * 1e6


def far_temperature(corner):
    """Temperature 20 C from the corner's own, toward the far end of the range."""
    low, high = TEMP_RANGE_C
    toward = high if high - corner.temp_c >= corner.temp_c - low else low
    return corner.temp_c + math.copysign(DRIFT_C, toward - corner.temp_c)


def seeded_start(seed, fcw):
    """Start phase and preset codes of one cold start."""
    rng = np.random.default_rng(1000 * fcw + seed)
    phase = float(rng.uniform(0, 1))
    preset = {"band": int(rng.integers(0, p.BAND_MAX + 1)), "integral": int(rng.integers(0, 1 << 16))}
    return phase, preset


def cold_start(corner, fcw, seed, cycles=COLD_CYCLES, temp_c=None):
    phase, preset = seeded_start(seed, fcw)
    loop = Loop(corner, phase_ui=phase, temp_c=temp_c)
    loop.logic.preset("FCW", fcw)
    for name, value in preset.items():
        loop.logic.preset(name, value)
    loop.run(cycles)
    return loop


# Bandwidth with the calibrated gains
def loop_gain(corner, loop):
    """Loop gain against its nominal value: G, the fine gain, alpha_N and the local tap, at the plant's temperature."""
    logic = loop.logic
    band, fine = logic.band, logic.fine
    low, high = max(fine - 1, 0), min(fine + 1, corner.fine_units)
    temp = loop.plant.dco.temp_c
    slope_hz = (corner.frequency_hz(band, high, temp) - corner.frequency_hz(band, low, temp)) / (high - low)
    fine_gain = slope_hz / corner.f_ref_hz
    period = 1.0 / (logic.fcw * corner.f_ref_hz)
    taps = np.asarray(loop.plant.tdc.tap_s)
    index = int(np.clip(np.searchsorted(taps, 0.6 * period), 2, len(taps) - 3))
    tap = (taps[index + 2] - taps[index - 2]) / 4
    alpha_n = p.from_fixed(logic.alpha_n, p.ALPHA_N_FRAC)
    g = p.from_fixed(logic.g, p.G_FRAC)
    return g * fine_gain * alpha_n * period / tap


def open_loop(alpha, rho, gain, f_ref_hz, latency=1):
    """Loop gain from phase error to DCO phase, with one cycle of latency unless told."""
    z = control.tf([1, 0], [1], 1.0 / f_ref_hz)
    filter_ = alpha + rho * z / (z - 1)
    return gain * filter_ / (z ** latency * (z - 1))


def closed_loop(alpha, rho, gain, f_ref_hz, latency=1):
    """Reference-to-output phase transfer."""
    return control.feedback(open_loop(alpha, rho, gain, f_ref_hz, latency), 1)


def bandwidth(alpha, rho, gain, f_ref_hz, latency=1):
    """Closed-loop -3 dB frequency and peaking in dB; an unstable loop peaks at FAILED_DB.

    The bandwidth is the -3 dB point of the closed-loop transfer from reference phase to output
    phase, with the loop's one cycle of latency, and not the open-loop crossover.
    """
    system = closed_loop(alpha, rho, gain, f_ref_hz, latency)
    if np.max(np.abs(system.poles())) >= 1.0:
        return 0.0, FAILED_DB

    def magnitude_db(f):
        return 20 * np.log10(abs(system(np.exp(2j * np.pi * f / f_ref_hz))))

    grid = np.linspace(1e3, f_ref_hz / 2, 4001)
    levels = np.array([magnitude_db(f) for f in grid])
    below = np.nonzero(levels < -10 * math.log10(2))[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below half the reference")
    k = below[0]
    f3 = brentq(lambda f: magnitude_db(f) + 10 * math.log10(2), grid[k - 1], grid[k], xtol=1.0)
    top = int(np.argmax(levels))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
    peak = -minimize_scalar(lambda f: -magnitude_db(f), bounds=(low, high), method="bounded").fun
    return f3, max(peak, levels.max(), 0.0)


def gear_row(gear, gain=1.0, f_ref_hz=250e6):
    return bandwidth(p.from_fixed(gear.alpha, p.ALPHA_FRAC), p.from_fixed(gear.rho, p.RHO_FRAC), gain, f_ref_hz)


# Rows
def cold_lock_row(corner, log=print):
    """Worst cold lock over every word and seed, and the loops of seed 0."""
    worst = 0.0
    first = {}
    for fcw in range(p.FCW_MIN, p.FCW_MAX + 1):
        times = []
        for seed in range(SEEDS):
            loop = cold_start(corner, fcw, seed)
            times.append(settle_us(loop, 0, corner))
            if seed == 0:
                first[fcw] = loop
        log(f"cold lock at FCW {fcw}: worst {max(times):.3f} us over {SEEDS} seeds")
        worst = max(worst, max(times))
    return worst, first


def bandwidth_rows(corner, loops, log=print):
    """Tracking bandwidth and peaking at every word, with the gains that calibration reached."""
    tracking = p.GEARS[2]
    figures = []
    for fcw, loop in sorted(loops.items()):
        if not loop.logic.status.locked:
            log(f"FCW {fcw}: no lock, so no calibrated gain")
            figures.append((0.0, FAILED_DB))
            continue
        gain = loop_gain(corner, loop)
        f3, peak = gear_row(tracking, gain, corner.f_ref_hz)
        log(f"FCW {fcw}: loop gain {gain:.3f} of nominal, {f3 / 1e6:.2f} MHz, {peak:.2f} dB")
        figures.append((f3 / 1e6, peak))
    bands = [f for f, _ in figures]
    return min(bands), max(bands), max(peak for _, peak in figures)


def relock_row(corner, loops, log=print):
    """Wake after a 20 C drift in standby, worst over every word."""
    drift_to = far_temperature(corner)
    worst = 0.0
    for fcw, loop in sorted(loops.items()):
        if not loop.logic.status.locked:
            worst = max(worst, NEVER_US)
            continue
        band = loop.logic.band
        loop.run(PARK_CYCLES, sleep=True)
        loop.plant.set_temperature(drift_to)
        start = loop.cycle
        loop.run(RELOCK_CYCLES)
        time = settle_us(loop, start, corner)
        hops = loop.logic.band - band
        log(f"relock at FCW {fcw}, {corner.temp_c:g} to {drift_to:g} C: {time:.3f} us, {hops:+d} bands")
        worst = max(worst, time)
        loop.plant.set_temperature(corner.temp_c)
    return worst


def retune_row(corner, log=print):
    """Change to a word locked before, worst over every word."""
    loop = Loop(corner, phase_ui=0.3)
    words = list(range(p.FCW_MIN, p.FCW_MAX + 1))
    for fcw in words:
        loop.logic.write("fcw", fcw)
        if not loop.run_until_locked(COLD_CYCLES):
            log(f"retune: FCW {fcw} never locked")
            return NEVER_US
    worst = 0.0
    for fcw in [words[0]] + words[:0:-1]:
        loop.logic.write("fcw", fcw)
        start = loop.cycle
        loop.run(RELOCK_CYCLES)
        time = settle_us(loop, start, corner)
        log(f"retune to FCW {fcw}: {time:.3f} us")
        worst = max(worst, time)
    return worst


def lock_error_steps(loop, cycles):
    """Largest phase error over the last cycles, in TDC steps at the plant's temperature.

    The larger of phi_E and the DCO phase's deviation from its own mean over the window,
    as the loop bench takes them. Also returns that mean's distance from the lock point.
    """
    step = loop.plant.tdc.tap_mean_s() * loop.logic.fcw * loop.corner.f_ref_hz
    phi = max(abs(row[3]) for row in loop.rows[-cycles:]) / p.UI
    point = p.REZERO_UI / p.UI
    errors = np.array([point - sample.phase_ui for sample in loop.samples[-cycles:]])
    errors -= np.floor(errors + 0.5)
    spread = float(np.max(np.abs(errors - errors.mean())))
    return max(phi, spread) / step, float(errors.mean()) / step


def drift_end(corner, loop, label, log):
    """Loop gain, bandwidth, peaking and lock error at one end, with G and alpha_N held since lock."""
    gain = loop_gain(corner, loop)
    f3, peak = gear_row(p.GEARS[2], gain, corner.f_ref_hz)
    error, offset = lock_error_steps(loop, DRIFT_WINDOW_CYCLES)
    log(f"{label}: loop gain {gain:.3f} of nominal, {f3 / 1e6:.2f} MHz, {peak:.2f} dB, lock error "
        f"{error:.2f} steps, mean phase {offset:+.2f} steps from the lock point, band {loop.logic.band}, "
        f"fine {loop.logic.fine}, alpha_N {loop.logic.alpha_n}")
    return {"gain": gain, "bw_mhz": f3 / 1e6, "peaking_db": peak, "lock_error_steps": error}


def drift_run(corner, fcw, start_c, end_c, rate=None, log=print):
    """Lock at one end of the range, then ramp the DCO and the taps to the other, one step an edge.

    Returns the figures at both ends and the edges on which LOCKED was clear from the
    start of the ramp to the end of its settling.
    """
    rate = DRIFT_C_PER_US if rate is None else rate
    label = f"drift at FCW {fcw}, {start_c:g} to {end_c:g} C"
    loop = cold_start(corner, fcw, DRIFT_SEED, cycles=0, temp_c=start_c)
    if not loop.run_until_locked(COLD_CYCLES):
        log(f"{label}: no lock at {start_c:g} C")
        failed = {"gain": 0.0, "bw_mhz": 0.0, "peaking_db": FAILED_DB, "lock_error_steps": FAILED_STEPS}
        return [failed, failed], NEVER_CYCLES
    loop.run(DRIFT_WINDOW_CYCLES)
    ends = [drift_end(corner, loop, f"{label}, at {start_c:g} C", log)]

    # Ramp, then let the last hop settle
    edges = max(1, round(abs(end_c - start_c) / rate * corner.f_ref_hz / 1e6))
    start = loop.cycle
    worst = 0
    for edge in range(1, edges + 1):
        loop.plant.set_temperature(start_c + (end_c - start_c) * edge / edges)
        loop.step()
        worst = max(worst, abs(loop.rows[-1][3]))
    band = loop.logic.band
    loop.run(DRIFT_SETTLE_CYCLES + DRIFT_WINDOW_CYCLES)
    unlocked = sum(1 for row in loop.rows[start:] if not row[13])
    step = loop.plant.tdc.tap_mean_s() * fcw * corner.f_ref_hz
    log(f"{label}: {edges} edges at {rate:g} C/us, LOCKED clear on {unlocked}, largest phi_E "
        f"{worst / p.UI / step:.2f} steps, band {band} at the end of the ramp")
    ends.append(drift_end(corner, loop, f"{label}, at {end_c:g} C", log))
    return ends, unlocked


def drift_rows(corner, log=print):
    """Figures at both ends of a drift over the whole range, both ways, at each drift word."""
    low, high = TEMP_RANGE_C
    ends, unlocked = [], 0
    for fcw in DRIFT_WORDS:
        for start_c, end_c in ((low, high), (high, low)):
            figures, clear = drift_run(corner, fcw, start_c, end_c, log=log)
            ends += figures
            unlocked += clear
    return {"drift_bw_min_mhz": min(end["bw_mhz"] for end in ends),
            "drift_bw_max_mhz": max(end["bw_mhz"] for end in ends),
            "drift_peaking_db": float(max(end["peaking_db"] for end in ends)),
            "drift_lock_error_steps": float(max(end["lock_error_steps"] for end in ends)),
            "drift_unlocked_cycles": unlocked}


def rows(corner, log=print):
    log(f"corner {corner.name} ({corner.kind}, {corner.run})")
    log(f"retimer instant {Tdc(corner).retimer_s * 1e12:.1f} ps after FREF_T from SKEW {corner.skew_taps:.2f} taps; "
        f"{corner.retimer_instant_s * 1e12:.1f} ps on DCO_R in the corner")
    cold, loops = cold_lock_row(corner, log)
    bw_min, bw_max, peaking = bandwidth_rows(corner, loops, log)
    relock = relock_row(corner, loops, log)
    retune = retune_row(corner, log)
    figures = {"bw_min_mhz": bw_min, "bw_max_mhz": bw_max, "peaking_db": float(peaking),
               "cold_lock_us": cold, "relock_us": relock, "retune_us": retune}
    figures.update(drift_rows(corner, log))
    return figures, loops
