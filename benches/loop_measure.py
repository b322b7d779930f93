"""Loop measurements"""

import math

import numpy as np

from waveform import crossings as edge_times


class CycleSlipError(ValueError):
    """Raised when the output does not give exactly FCW edges per reference cycle."""

    def __init__(self, message, counts):
        super().__init__(message)
        self.counts = counts


def _edges(name, edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if edges.size < least:
        raise ValueError(f"{name}: {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: edge times that are not numbers")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times do not increase")
    return edges


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number") from error
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _control_word(fcw):
    value = _positive("fcw", fcw)
    if value != round(value):
        raise ValueError(f"fcw must be an integer, got {fcw}")
    return int(round(value))


def _track(fref_edges, out_edges, fcw):
    """Raw phase of the last output edge before each reference edge, and its edge index."""
    fref = _edges("reference edges", fref_edges, 2)
    out = _edges("output edges", out_edges, 2)
    fcw = _control_word(fcw)

    before = np.searchsorted(out, fref, side="left") - 1
    if before[0] < 0:
        raise ValueError("no output edge before the first reference edge")

    # Demand an output edge after the last reference edge, so a stopped record is not read as a slip.
    if out[-1] <= fref[-1]:
        raise ValueError("output edges end before the last reference edge")

    period = np.mean(np.diff(fref)) / fcw
    raw = out[before] - fref
    return raw, before, period, fcw


def phase_error_ui(fref_edges, out_edges, fcw):
    """Phase of the output against each reference edge, in output UI.

    Each value is the last output edge before the reference edge, minus that edge, over
    the ideal period (negative when the output comes first), less the output edges
    counted beyond FCW a cycle since the first reference edge. A cycle slip therefore
    shows as a whole-UI step and a frequency error as a ramp. Edge times are in seconds.
    """
    raw, before, period, fcw = _track(fref_edges, out_edges, fcw)
    expected = before[0] + fcw * np.arange(raw.size)
    return raw / period - (before - expected)


def lock_error_steps(fref_edges, out_edges, fcw, tap_ps, cycles=8):
    """Largest phase deviation from its mean over the last cycles, in TDC steps.

    Edge times are in seconds and tap_ps in ps. CycleSlipError, a ValueError, is raised
    when any of those cycles holds other than exactly FCW output edges once the phase
    has been unwrapped.
    """
    tap = _positive("tap_ps", tap_ps) * 1e-12
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be an integer of at least 2, got {cycles}")
    fref = _edges("reference edges", fref_edges, cycles)
    raw, before, period, fcw = _track(fref[-cycles:], out_edges, fcw)

    # Unwrap by whole output periods, then count edges per cycle
    theta = np.unwrap(raw * 2 * np.pi / period) * period / (2 * np.pi)
    shift = np.round((theta - raw) / period).astype(int)
    counts = np.diff(before) + np.diff(shift)
    if np.any(counts != fcw):
        raise CycleSlipError(f"output edges per reference cycle {counts.tolist()}, expected {fcw}",
                             counts)

    return float(np.max(np.abs(theta - np.mean(theta))) / tap)


def ref_spur_dbc(out_edges, f_ref):
    """Sideband at f_ref offset, in dBc, from the output's edge times."""
    f_ref = _positive("f_ref", f_ref)
    out = _edges("output edges", out_edges, 4)
    if out[-1] - out[0] < 2 / f_ref:
        raise ValueError(f"output edges span {out[-1] - out[0]:.4g} s, under two reference periods")

    # Fit the ideal grid first, for the sinusoid's time base
    index = np.arange(out.size, dtype=float)
    slope, offset = np.polyfit(index, out, 1)
    if f_ref >= 0.5 / slope:
        raise ValueError("f_ref is above half the output frequency")
    grid = offset + slope * index

    # Fit grid and sinusoid together, which allows a record of any length
    angle = 2 * np.pi * f_ref * grid
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, out - grid, rcond=None)
    period = slope + solution[1]
    amplitude = 2 * np.pi * math.hypot(solution[2], solution[3]) / period
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / 2)


def power_mw(t, i_supply, vdd, t_start, t_stop):
    """Mean power from a supply source over a window, in mW.

    i_supply is the source's current as ngspice reports it, positive from its plus node
    through the source, so a source that delivers reads negative and its power is
    returned positive. A source that absorbs gives a negative power.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_supply, dtype=float)
    if t.ndim != 1 or t.shape != current.shape:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise ValueError("samples that are not numbers")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    vdd = _positive("vdd", vdd)
    t_start, t_stop = float(t_start), float(t_stop)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the record")

    # Integrate the window, with its ends interpolated
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, current)], current[inside],
                             [np.interp(t_stop, t, current)]])
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return -vdd * charge / (t_stop - t_start) * 1e3


def lock_point_ui(fref_edges, dco_edges, offset_s):
    """Mean phase of the last rising DCO edge before each TDC sampling instant, in UI.

    fref_edges are the FREF_T rising edges of the locked cycles and dco_edges the rising
    DCO_T edges around them, in seconds. The TDC observes DCO_T offset_s after FREF_T, so
    each phase is that instant less the last DCO edge before it, over the mean DCO period.
    The mean is taken on the circle and returned in [0, 1).
    """
    fref = _edges("reference edges", fref_edges, 1)
    dco = _edges("DCO edges", dco_edges, 3)
    try:
        offset = float(offset_s)
    except (TypeError, ValueError) as error:
        raise ValueError("offset_s must be a number") from error
    if not math.isfinite(offset):
        raise ValueError("offset_s must be finite")

    instants = fref + offset
    before = np.searchsorted(dco, instants, side="left") - 1
    if before[0] < 1:
        raise ValueError("fewer than two DCO edges before the first sampling instant")
    if before[-1] >= dco.size - 1:
        raise ValueError("DCO edges end before the last sampling instant")

    # Period from the edges spanning the window
    first, last = before[0] - 1, before[-1] + 1
    period = (dco[last] - dco[first]) / (last - first)
    phases = (instants - dco[before]) / period
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases)))
    return float((angle / (2 * np.pi)) % 1.0)


def lock_point_error_steps(lock_point, target_ui, period_s, tap_s):
    """Distance of the lock point from its target, in TDC steps, across the wrap."""
    period = _positive("period_s", period_s)
    tap = _positive("tap_s", tap_s)
    distance = (float(lock_point) - float(target_ui) + 0.5) % 1.0 - 0.5
    return abs(distance) * period / tap


def tap_delay(time, first_tap, last_tap, level, taps):
    """Mean delay of one tap from one edge passing the first and the last tap.

    The rising and falling edges are averaged, so a line that is faster on one edge reads
    its mean. taps is the number of tap delays between the two probes.
    """
    if int(taps) != taps or taps < 1:
        raise ValueError(f"taps must be a positive integer, got {taps}")
    delays = []
    for rising in (True, False):
        start = edge_times(time, first_tap, level, rising)
        end = edge_times(time, last_tap, level, rising)
        if start.size != 1 or end.size != 1:
            raise ValueError("the edge did not pass the delay line exactly once")
        if end[0] <= start[0]:
            raise ValueError("the last tap switched before the first")
        delays.append((end[0] - start[0]) / taps)
    return float(np.mean(delays))


def phase_advance_ui(dco_edges, t_start, t_stop):
    """DCO periods elapsed from t_start to t_stop, interpolated linearly between rising edges."""
    dco = _edges("DCO edges", dco_edges, 2)
    t_start, t_stop = float(t_start), float(t_stop)
    if not t_stop > t_start:
        raise ValueError("t_stop must come after t_start")
    if t_start < dco[0] or t_stop >= dco[-1]:
        raise ValueError("the DCO edges do not bracket the interval")

    def phase(t):
        index = np.searchsorted(dco, t, side="right") - 1
        return index + (t - dco[index]) / (dco[index + 1] - dco[index])

    return float(phase(t_stop) - phase(t_start))


def tdc_offset(fref_edges, dco_edges, words, tap_s):
    """Time after FREF_T at which the TDC observes DCO_T, so that dT_R taps = FREF_T + offset - edge.

    words holds the sampled TDC_Q bits, one row of 48 for each FREF_T edge, with bit i high
    when tap i was high. Single-tap bubbles are suppressed as in the logic. The rising edge
    before each FREF_T edge must have passed tap 0 and no more than the line.
    """
    fref = _edges("reference edges", fref_edges, 1)
    dco = _edges("DCO edges", dco_edges, 1)
    tap = _positive("tap_s", tap_s)
    words = np.asarray(words, dtype=bool)
    if words.ndim != 2 or words.shape[0] != fref.size or words.shape[1] < 3:
        raise ValueError("one word of TDC bits is needed for each reference edge")

    offsets = []
    for instant, bits in zip(fref, words):
        level = bits.copy()
        level[1:-1] = (bits[:-2] & bits[1:-1]) | (bits[1:-1] & bits[2:]) | (bits[:-2] & bits[2:])
        if not level[0]:
            raise ValueError("tap 0 reads low just after a rising edge")
        low = np.flatnonzero(~level)
        if low.size == 0:
            raise ValueError("the rising edge is not inside the delay line")
        before = dco[dco < instant]
        if before.size == 0:
            raise ValueError("no rising DCO edge before a reference edge")
        offsets.append(low[0] * tap - (instant - before[-1]))
    return float(np.mean(offsets))


def counter_settle_s(time, dco_c, bits, level, t_start, t_stop):
    """Longest time from a DCO_C rise to the last ripple bit it moves, over the full carries in a window.

    bits are the ripple nodes from bit 0 to the last, sampled with time. A full carry is a DCO_C
    period in which the last bit moves, so the result is the counter's settle time through every
    stage. ValueError is raised when the window holds no full carry.
    """
    if len(bits) < 1:
        raise ValueError("no ripple bits given")
    rises = edge_times(time, dco_c, level, True)
    rises = rises[(rises >= t_start) & (rises < t_stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} DCO_C rises in the window, at least 2 needed")
    moves = [np.sort(np.concatenate([edge_times(time, bit, level, True), edge_times(time, bit, level, False)]))
             for bit in bits]
    settles = []
    for rise, following in zip(rises[:-1], rises[1:]):
        last = [values[(values > rise) & (values < following)] for values in moves]
        if last[-1].size == 0:
            continue
        if any(values.size == 0 for values in last):
            raise ValueError(f"the last bit moved after the DCO_C rise at {rise:.4g} s, but an earlier bit did not")
        settles.append(max(values[-1] for values in last) - rise)
    if not settles:
        raise ValueError("no full carry in the window")
    return float(max(settles))
