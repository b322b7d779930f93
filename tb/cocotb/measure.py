"""Measurements of the logic bench"""

import math
import re
from dataclasses import dataclass

LOCK_STEPS = 2
Q16 = 1 << 16


@dataclass
class Edge:
    """One FREF_L rising edge: the trace line of the controller and what the plant did."""

    cycle: int
    state: int
    gear: int
    phi_e: int
    dt_r: int
    dt_f: int
    edges_off: int
    r_v: int
    fine: int
    band: int
    integral: int
    enable: int
    replaced: int
    locked: int
    phase_ui: float = 0.0
    pin_band: int = 0
    pin_fine: int = 0
    pin_enable: int = 0
    rdata: int = 0

    def trace_line(self):
        columns = (self.cycle, self.state, self.gear, self.phi_e, self.dt_r, self.dt_f, self.edges_off,
                   self.r_v, self.fine, self.band, self.integral, self.enable, self.replaced, self.locked)
        return " ".join(str(value) for value in columns)


def tdc_step_ui(tap_mean_s, fcw, f_ref_hz=250e6):
    """One mean TDC tap in UI of the DCO at the control word."""
    return tap_mean_s * fcw * f_ref_hz


def thermometer(pins, units):
    """Fine word of the thermometer pins (a high pin switches a unit in), or None if not a thermometer."""
    if pins < 0 or pins >> units:
        return None
    ones = bin(pins).count("1")
    if pins != (1 << ones) - 1:
        return None
    return units - ones


def band_word(pins, bits=7):
    return ~pins & ((1 << bits) - 1)


def phase_error_ui(phase_ui, lock_point_ui):
    """Lock point less the fraction of the DCO phase at the TDC's instant, wrapped to +-0.5 UI."""
    error = lock_point_ui - phase_ui
    return error - math.floor(error + 0.5)


def lock_point_ui(phase_offset_code):
    """Fraction of R_R after a re-zero: 0.6 UI plus the signed Q0.16 offset."""
    offset = phase_offset_code - Q16 if phase_offset_code >= Q16 // 2 else phase_offset_code
    return (39322 + offset) / Q16


def in_lock(edges, index, fcw, step_ui, lock_point):
    """LOCKED set, the true phase within the lock window, and a whole FCW of phase since the last edge."""
    edge = edges[index]
    if not edge.locked:
        return False
    if abs(phase_error_ui(edge.phase_ui, lock_point)) > LOCK_STEPS * step_ui:
        return False
    if index > 0:
        advance = edge.phase_ui - edges[index - 1].phase_ui - fcw
        if abs(advance) > 2 * LOCK_STEPS * step_ui:
            return False
    return True


def lock_cycles(edges, start, fcw, step_ui, lock_point, hold):
    """Edges from start to the first edge from which every edge to the end is in lock, held for hold edges.

    None when the run ends without such a stretch.
    """
    settled = None
    for index in range(start, len(edges)):
        if in_lock(edges, index, fcw, step_ui, lock_point):
            if settled is None:
                settled = index
        else:
            settled = None
    if settled is None or len(edges) - settled < hold:
        return None
    return settled - start


def gear_jumps(edges, alphas, rhos, track_state=7):
    """Tuning-word change that each gear shift alone makes, in Q16.16 UI per cycle.

    At a shift the integral must take (alpha_old - alpha_new) phi_E, so that the control
    alpha phi_E + I is what the old alpha would have given. Returns (cycle, jump, phi_e)
    for each filter step in tracking whose gear differs from the step before it.
    """
    jumps = []
    for before, edge in zip(edges, edges[1:]):
        if edge.state != track_state or before.state != track_state or edge.gear == before.gear:
            continue
        if edge.band != before.band:
            continue
        old, new = before.gear, edge.gear
        control_new = alphas[new] * edge.phi_e / 256 + edge.integral
        control_old = alphas[old] * edge.phi_e / 256 + before.integral + rhos[new] * edge.phi_e / 4096
        jumps.append((edge.cycle, control_new - control_old, edge.phi_e))
    return jumps


def ckr_time_ps(dco, retimer_s, now_ps):
    """CKR after a reference edge at now_ps: the second falling DCO edge after the retimer's instant.

    None while the DCO is parked.
    """
    if dco.frequency_hz <= 0:
        return None
    instant = now_ps * 1e-12 + retimer_s
    phase = dco.phase_at(instant) - dco.duty
    ckr = instant + (math.floor(phase) + 2 - phase) / dco.frequency_hz
    return math.ceil(ckr * 1e12 - 1e-6)


def steady_codes(edges):
    """Edges at which a code moved while the DCO was parked, as (cycle, what moved)."""
    moves = []
    for before, edge in zip(edges, edges[1:]):
        if before.pin_enable or edge.pin_enable:
            continue
        if (edge.pin_band, edge.pin_fine) != (before.pin_band, before.pin_fine):
            moves.append((edge.cycle, f"band {before.pin_band} to {edge.pin_band}, "
                                      f"fine {before.pin_fine} to {edge.pin_fine}"))
    return moves


def fine_needed(corner, band, fcw, temp_c):
    """Fine word, not rounded, that puts the corner's DCO on fcw at a band and temperature."""
    base = corner.band_period_s(band)
    drift = corner.temp_coeff_per_c * (temp_c - corner.temp_c)
    period = (1 + drift) / (fcw * corner.f_ref_hz)
    return corner.fine_units - (period - base) / corner.fine_unit_s(base)


def band_steps_needed(corner, band, fcw, temp_c, margin, bands=128):
    """Signed band steps from band that bring the fine word needed at temp_c within margin of its ends.

    The count stops at the first band that does, without turning back, as the wake hop does, and
    at the last band there is.
    """
    top = corner.fine_units - margin
    fine = fine_needed(corner, band, fcw, temp_c)
    direction = 1 if fine > top else -1 if fine < margin else 0
    steps = 0
    while direction and (fine > top if direction > 0 else fine < margin) and 0 <= band + steps + direction < bands:
        steps += direction
        fine = fine_needed(corner, band + steps, fcw, temp_c)
    return steps


def band_changes(edges, start):
    """Indices from start on at which the BAND register differs from the edge before."""
    return [index for index in range(max(start, 1), len(edges)) if edges[index].band != edges[index - 1].band]


def edge_after(time_ps, edge_times, count):
    """Index of the count-th FREF_L edge after time_ps, None if the run ends first."""
    later = [index for index, when in enumerate(edge_times) if when > time_ps]
    return later[count - 1] if len(later) >= count else None


def edges_after(time_ps, edge_times, enables, level):
    """Count of FREF_L edges after time_ps up to the first at which DCO_EN shows level, None if never."""
    count = 0
    for when, enable in zip(edge_times, enables):
        if when <= time_ps:
            continue
        count += 1
        if enable == level:
            return count
    return None


# Bench output
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?\d+)\s*$")


def read_unknown_outputs(text):
    """unknown_outputs from the reset test's log; None if it never printed the line."""
    found = None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == "unknown_outputs":
            found = int(match.group(2))
    return found


def summarise(expected, results, tests):
    """Failed checks and cases run, from the cases' own records and cocotb's verdicts.

    expected lists the case names; results maps a case to its record (checks and whether it
    reached its end); tests maps a case to cocotb's verdict (True for pass). A case that did
    not run or stopped early, or that cocotb failed without a failed check of its own, counts
    one failure more.
    Returns (lines, failures, cases).
    """
    lines = []
    failures = 0
    cases = 0
    for name in expected:
        record = results.get(name)
        verdict = tests.get(name)
        if record is None:
            lines.append(f"FAIL {name}: did not run")
            failures += 1
            continue
        failed = [check for check in record["checks"] if not check["ok"]]
        reasons = [f"{check['name']}: {check['detail']}" for check in failed]
        finished = record.get("finished", False)
        if finished:
            cases += 1
        else:
            reasons.append("the case stopped before its end")
        if finished and verdict is not True and not failed:
            reasons.append("cocotb failed the case")
        count = len(reasons)
        failures += count
        if count == 0:
            lines.append(f"PASS {name} ({len(record['checks'])} checks)")
        else:
            lines.append(f"FAIL {name}: " + "; ".join(reasons))
        lines.extend(f"    {note}" for note in record.get("notes", []))
    return lines, failures, cases
