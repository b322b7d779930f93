"""Controller in the logic's fixed-point formats"""

from dataclasses import dataclass

import params as p


def wrap(value, bits):
    """Two's complement wrap to a signed word."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def saturate(value, low, high):
    return max(low, min(high, value))


def shift_round(value, bits):
    """Arithmetic shift right with the logic's half-LSB rounding."""
    return (value + (1 << (bits - 1))) >> bits


class PhaseDetector:
    """Reference accumulator, count unwrap, edge rule and prediction."""

    def __init__(self):
        self.r_r = 0
        self.r_v = 0
        self.count_last = 0
        self.off_last = 1
        self.phi_last = 0
        self.phi_before = 0

    def fraction_q18(self, dt_r, dt_f, rise_missing, fall_missing, alpha_n):
        """Time since the last rising edge in Q.18 UI, where alpha_N times taps in Q.3 is exact."""
        if not rise_missing:
            return alpha_n * (dt_r << 3)
        if not fall_missing:
            return alpha_n * (dt_f << 3) + (p.HALF_UI << 2)
        return 0

    def fraction(self, dt_r, dt_f, rise_missing, fall_missing, alpha_n):
        """Time since the last rising edge in Q.16 UI."""
        return self.fraction_q18(dt_r, dt_f, rise_missing, fall_missing, alpha_n) >> 2

    def edge_rule(self, rise_q18, alpha_n, skew, flip):
        """Edges to take off the count, and whether the sample lies in the flip window."""
        half = p.HALF_UI << 2
        retime = rise_q18 + alpha_n * (skew << 1)
        window = alpha_n * (8 + flip)
        edges_off = 2 if retime > half else 1
        return edges_off, abs(retime - half) <= window

    def step(self, sample, alpha_n, skew, flip, fcw, phase_offset, rezero, commit=True):
        """Phase error of one sample, and the state it leaves."""
        rise_q18 = self.fraction_q18(sample.dt_r, sample.dt_f, sample.rise_missing, sample.fall_missing, alpha_n)
        r = rise_q18 >> 2
        edges_off, untrusted = self.edge_rule(rise_q18, alpha_n, skew, flip)
        count_delta = (sample.count - self.count_last) % p.COUNTER_MODULUS
        if rezero:
            r_v = (sample.count - edges_off) & 0xFFFF
            r_r = wrap((r_v << 16) + p.REZERO_UI + wrap(phase_offset, 16), 32)
        else:
            r_v = (self.r_v + count_delta - edges_off + self.off_last) & 0xFFFF
            r_r = wrap(self.r_r + (fcw << 16), 32)
        measured = wrap(r_r - (r_v << 16) - r, 32)

        # Replace a sample in the flip window by the last error plus its last change
        replaced = untrusted and not rezero
        phi = wrap(2 * self.phi_last - self.phi_before, 32) if replaced else measured

        result = PhaseResult(phi, measured, r, edges_off, untrusted, replaced, r_v, r_r)
        if commit:
            self.r_r, self.r_v = r_r, r_v
            self.count_last, self.off_last = sample.count, edges_off
            self.phi_before = phi if rezero else self.phi_last
            self.phi_last = phi
        return result


@dataclass
class PhaseResult:
    phi: int
    measured: int
    fraction: int
    edges_off: int
    untrusted: bool
    replaced: bool
    r_v: int
    r_r: int

    @property
    def phase(self):
        """Phase the DCO has gained by its count and TDC (Q.16, wrapping)."""
        return wrap(self.r_r - self.measured, 32)


class LoopFilter:
    """PI filter with gears and the integral rescale at each shift."""

    def __init__(self, fine_max):
        self.fine_max = fine_max
        self.integral = p.RESET["integral"]
        self.gear = 0
        self.gear_cycle = 0

    def gear_at(self, cycle, regs):
        if cycle < regs["gear_acq"]:
            return 0
        if cycle < regs["gear_acq"] + regs["gear_mid"]:
            return 1
        return 2

    @staticmethod
    def coefficients(gear, regs):
        key = ("acq", "mid", "trk")[gear]
        return regs["alpha_" + key], regs["rho_" + key]

    def fine_of(self, control, g):
        """Fine word from a control in Q.16 UI per cycle."""
        control = saturate(control, -(1 << 24), (1 << 24) - 1)
        y = g * control
        return saturate(shift_round(y, p.Y_FRAC), 0, self.fine_max), y

    def step(self, phi, regs, g, rezero):
        cycle = 0 if rezero else self.gear_cycle
        gear = self.gear_at(cycle, regs)
        gear_old = gear if rezero else self.gear
        alpha, rho = self.coefficients(gear, regs)
        alpha_old, _ = self.coefficients(gear_old, regs)
        phi_in = saturate(phi, -(1 << 23), (1 << 23) - 1)

        # Integrate, and rescale at a gear shift so that the control holds
        integral_add = shift_round(rho * phi_in, p.RHO_FRAC)
        rescale_add = shift_round((alpha_old - alpha) * phi_in, p.ALPHA_FRAC)
        integral = saturate(self.integral + integral_add + rescale_add, -(1 << 31), (1 << 31) - 1)

        control = shift_round(alpha * phi_in + (integral << p.ALPHA_FRAC), p.ALPHA_FRAC)
        fine, y = self.fine_of(control, g)

        self.integral = integral
        self.gear = gear
        self.gear_cycle = min(cycle + 1, 511)
        return fine, y

    def fine_of_integral(self, g):
        return self.fine_of(self.integral, g)[0]

    def integral_saturates(self, g):
        """Whether the integral alone holds FINE at a limit."""
        y = shift_round(g * saturate(self.integral, -(1 << 24), (1 << 24) - 1), p.Y_FRAC)
        if y <= 0:
            return -1
        if y >= self.fine_max:
            return 1
        return 0


class Normaliser:
    """alpha_N by a successive-approximation search, then sign-LMS, on T_D over 8 cycles."""

    def __init__(self, alpha_n):
        self.alpha_n = alpha_n
        self.bit = None
        self.sum_td = 0
        self.valid = 0
        self.cycles = 0
        self.settled = True
        self.step_size = p.NORM_COARSE_STEP

    def start_search(self):
        self.bit = p.ALPHA_N_BITS - 1
        self.alpha_n = 1 << self.bit
        self.settled = False
        self.step_size = p.NORM_COARSE_STEP
        self.restart_window()

    def restart_window(self):
        self.sum_td = 0
        self.valid = 0
        self.cycles = 0

    def step(self, sample):
        if not (sample.rise_missing or sample.fall_missing):
            self.sum_td += 2 * abs(sample.dt_r - sample.dt_f)
            self.valid += 1
        self.cycles += 1
        if self.cycles < p.NORM_WINDOW:
            return

        # Compare alpha_N times T_D with one UI for every sample that had both edges
        too_big = self.alpha_n * self.sum_td > (self.valid << p.ALPHA_N_FRAC)
        lowest = p.ALPHA_N_BITS - p.NORM_SAR_BITS
        if self.bit is not None and self.valid:
            if too_big:
                self.alpha_n &= ~(1 << self.bit)
            if self.bit > lowest:
                self.bit -= 1
                self.alpha_n |= 1 << self.bit
            else:
                self.bit = None
                self.settled = True
        elif self.valid:
            change = -self.step_size if too_big else self.step_size
            self.alpha_n = saturate(self.alpha_n + change, 1, (1 << p.ALPHA_N_BITS) - 1)
        self.restart_window()


@dataclass
class CalEntry:
    band: int
    integral: int
    g: int
    alpha_n: int
    band_step: int


@dataclass
class Status:
    locked: bool = False
    cal_fail: bool = False
    fcw_refused: bool = False
    lost: bool = False
    replaced: int = 0


class Controller:
    """The sequencer and every algorithm behind it, one reference edge at a time."""

    def __init__(self, fine_units, regs=None):
        self.fine_max = fine_units
        self.regs = dict(p.RESET)
        self.regs["fine_set"] = (fine_units + 1) // 2
        if regs:
            self.regs.update(regs)
        self.phase = PhaseDetector()
        self.filter = LoopFilter(self.fine_max)
        self.filter.integral = self.regs["integral"]
        self.norm = Normaliser(self.regs["alpha_n"])
        self.status = Status()
        self.table = {}
        self.state = p.PARKED
        self.sleep_sync = [1, 1]
        self.band = self.regs["band"]
        self.fine = self.regs["fine_set"]
        self.g = self.regs["g"]
        self.band_step = self.regs["band_step"]
        self.dco_en = False
        self.fcw = self.regs["fcw"]
        self.pending_fcw = None
        self.rezero_wanted = False
        self.rezero_waits = 0
        self.next_state = None
        self.window = {}
        self.lock_run = 0
        self.lock_start = 0
        self.loss_run = 0
        self.saturated_run = 0
        self.hop_run = 0

    # Register port
    def write(self, name, value):
        if name == "fcw":
            if p.FCW_MIN <= value <= p.FCW_MAX:
                self.status.fcw_refused = False
                if self.state == p.PARKED:
                    self.fcw = value
                elif value != self.fcw:
                    self.pending_fcw = value
            else:
                self.status.fcw_refused = True
            return
        if name == "cal_clear":
            self.table.clear()
            return
        self.regs[name] = value
        if name == "band":
            self.band = value
        elif name == "integral":
            self.filter.integral = wrap(value, 32)
            self.fine = self.filter.fine_of_integral(self.g)
        elif name == "g":
            self.g = value
            self.fine = self.filter.fine_of_integral(self.g)
        elif name == "alpha_n":
            self.norm.alpha_n = value
        elif name == "band_step":
            self.band_step = value

    def write_register(self, name, value):
        """A write through the register port, by the name in the register map."""
        name = name.upper()
        if name == "CTRL":
            for bit, field in enumerate(("loop_en", "fine_ovr", "cal_bypass")):
                self.regs[field] = value >> bit & 1
            if value >> 3 & 1:
                self.write("cal_clear", 1)
        elif name in ("I_LO", "I_HI"):
            shift = 0 if name == "I_LO" else 16
            integral = (self.filter.integral & ~(0xFFFF << shift)) | (value & 0xFFFF) << shift
            self.write("integral", integral)
        elif name == "ALPHA_AM":
            self.regs["alpha_acq"], self.regs["alpha_mid"] = value & 0xFF, value >> 8 & 0xFF
        elif name == "LOCK_WIN":
            self.regs["lock_win"], self.regs["loss_win"] = value & 0xFF, value >> 8 & 0xFF
        elif name in p.REGISTERS:
            self.write(p.REGISTERS[name], value)
        else:
            raise ValueError(f"no register {name}")

    @property
    def alpha_n(self):
        return self.norm.alpha_n

    def sample_phase(self, sample, rezero, commit=True):
        regs = self.regs
        return self.phase.step(sample, self.alpha_n, regs["skew"], regs["flip"], self.fcw,
                               regs["phase_offset"], rezero, commit)

    def edge(self, sample, sleep=False):
        """Process the sample of one reference edge and return the codes for the next cycle."""
        synced = self.sleep_sync[1]
        self.sleep_sync = [int(sleep), self.sleep_sync[0]]

        # Show what the detector makes of a sample that it does not process
        idle = self.sample_phase(sample, False, commit=False)
        row = dict(state=self.state, gear=self.filter.gear, phi=idle.phi, edges_off=idle.edges_off, replaced=0)

        if synced:
            self.park()
        elif self.state == p.PARKED:
            self.dco_en = True
            self.state = p.START
        elif self.state == p.START:
            self.status.replaced = 0
            self.state = p.REZERO
            self.rezero_wanted = True
            self.next_state = None
        else:
            self.running(sample, row)

        row.update(enable=int(not synced), locked=int(self.status.locked),
                   fine=self.fine, band=self.band, integral=self.filter.integral, r_v=self.phase.r_v)
        return row

    def park(self):
        self.state = p.PARKED
        self.dco_en = False
        self.status.locked = False
        self.lock_run = 0

    def running(self, sample, row):
        """Every state in which the DCO runs and the phase detector steps."""
        if self.pending_fcw is not None:
            # Let the new codes run one cycle before the re-zero, as after a wake
            self.retune()
            return

        rezero = self.rezero_wanted
        result = self.sample_phase(sample, rezero, commit=False)
        if rezero and result.untrusted and self.rezero_waits < p.REZERO_WAITS:
            # Wait for the next sample, because a re-zero on a wrong count would keep it. The
            # wait is bounded: a DCO already at its frequency stays in the window.
            self.rezero_waits += 1
            return
        result = self.sample_phase(sample, rezero)
        self.rezero_wanted = False
        self.rezero_waits = 0
        if result.replaced:
            self.status.replaced = min(self.status.replaced + 1, 0xFFFF)
        row.update(phi=result.phi, edges_off=result.edges_off, replaced=int(result.replaced))
        self.norm.step(sample)

        if self.state == p.REZERO and self.regs["loop_en"]:
            self.after_rezero(result, row)
        elif self.state == p.SEARCH:
            self.search(result)
        elif self.state == p.COVER:
            self.cover(result)
        elif self.state == p.GAIN:
            self.gain(result)
        elif self.state == p.COUNT:
            self.count(result)
        elif self.state == p.TRACK:
            self.track(result, row, rezero)
        row["gear"] = self.filter.gear

        # Hold the codes and re-zero on every sample until the loop is enabled
        if not self.regs["loop_en"]:
            self.rezero_into(None)

    # Wake and re-zero
    def after_rezero(self, result, row):
        target = self.next_state
        if target is None:
            if self.regs["cal_bypass"]:
                target = p.TRACK
            elif self.fcw in self.table:
                target = p.COUNT
            else:
                target = p.SEARCH
        self.next_state = None
        if target == p.TRACK:
            self.state = p.TRACK
            self.track(result, row, True)
        elif target == p.COUNT:
            self.state = p.COUNT
            self.open_window(result, p.WAKE_WINDOW, settle=0)
        else:
            self.start_search(result)

    def rezero_into(self, state):
        self.state = p.REZERO
        self.rezero_wanted = True
        self.next_state = state

    def load(self, entry):
        self.band = entry.band
        self.filter.integral = entry.integral
        self.g = entry.g
        self.norm.alpha_n = entry.alpha_n
        self.band_step = entry.band_step
        self.fine = self.filter.fine_of_integral(self.g)

    def retune(self):
        """A new FCW: its table entry relocks like a wake, a new word calibrates."""
        self.fcw = self.pending_fcw
        self.pending_fcw = None
        self.status.locked = False
        self.lock_run = 0
        self.state = p.START
        if self.fcw in self.table:
            self.load(self.table[self.fcw])

    # Measurement windows
    def open_window(self, result, cycles, settle=p.SETTLE_CYCLES):
        self.window = dict(cycles=-settle, length=cycles, points=[])
        if settle == 0:
            self.window["points"].append((result.phase, result.untrusted))

    def window_gain(self, result):
        """Phase gained over a finished window, or None while it runs.

        A window whose first or last sample lies in the flip window moves one sample on,
        because the count may be off by one there. It moves once at most.
        """
        window = self.window
        window["cycles"] += 1
        if window["cycles"] < 0:
            return None
        window["points"].append((result.phase, result.untrusted))
        points, length = window["points"], window["length"]
        if len(points) <= length:
            return None
        start, end = points[-1 - length], points[-1]
        if (start[1] or end[1]) and len(points) == length + 1:
            return None
        return wrap(end[0] - start[0], 32)

    # Band search
    def start_search(self, result):
        self.state = p.SEARCH
        self.status.cal_fail = False
        self.norm.start_search()
        self.search_bit = p.BAND_MAX.bit_length() - 1
        self.band = 1 << self.search_bit
        self.fine = (self.fine_max + 1) // 2
        self.open_window(result, p.SEARCH_WINDOW)

    def search(self, result):
        gained = self.window_gain(result)
        if gained is None:
            return
        if gained > p.SEARCH_WINDOW * (self.fcw << 16):
            self.band &= ~(1 << self.search_bit)
        if self.search_bit > 0:
            self.search_bit -= 1
            self.band |= 1 << self.search_bit
            self.open_window(result, p.SEARCH_WINDOW)
        else:
            self.start_cover(result)

    # Coverage of the chosen band and its neighbour at both fine limits
    def start_cover(self, result):
        self.state = p.COVER
        self.chosen = self.band
        self.cover_points = [(self.chosen, 0), (self.chosen, self.fine_max)]
        self.cover_gains = []
        self.fine = 0
        self.open_window(result, p.COVER_WINDOW)

    def cover(self, result):
        gained = self.window_gain(result)
        if gained is None:
            return
        self.cover_gains.append(gained)
        target = p.COVER_WINDOW * (self.fcw << 16)
        if len(self.cover_gains) == 2:
            faster = target > (self.cover_gains[0] + self.cover_gains[1]) // 2
            neighbour = self.chosen + 1 if faster else self.chosen - 1
            neighbour = saturate(neighbour, 0, p.BAND_MAX)
            if neighbour == self.chosen:
                neighbour = self.chosen - 1 if faster else self.chosen + 1
            self.cover_points += [(neighbour, 0), (neighbour, self.fine_max)]
        if len(self.cover_gains) < 4:
            self.band, self.fine = self.cover_points[len(self.cover_gains)]
            self.open_window(result, p.COVER_WINDOW)
            return

        # Pick the band that holds the target, or fail
        chosen_low, chosen_high, other_low, other_high = self.cover_gains
        neighbour = self.cover_points[2][0]
        self.band_step = abs(other_low - chosen_low) // p.COVER_WINDOW
        if chosen_low <= target <= chosen_high:
            self.band = self.chosen
        elif other_low <= target <= other_high:
            self.band = neighbour
        else:
            self.fail()
            return
        self.start_gain(result)

    def fail(self):
        self.state = p.FAIL
        self.status.cal_fail = True

    # Fine gain, G and the starting integral
    def start_gain(self, result):
        self.state = p.GAIN
        self.gain_codes = (round(self.fine_max * p.GAIN_LOW_SHARE), round(self.fine_max * p.GAIN_HIGH_SHARE))
        self.gain_gains = []
        self.fine = self.gain_codes[0]
        self.open_window(result, p.GAIN_WINDOW)
        self.sar = None

    def gain(self, result):
        if self.sar is not None:
            self.sar_step()
            return
        if not self.norm.settled:
            self.open_window(result, p.GAIN_WINDOW, settle=0)
            return
        gained = self.window_gain(result)
        if gained is None:
            return
        self.gain_gains.append(gained)
        if len(self.gain_gains) == 1:
            self.fine = self.gain_codes[1]
            self.open_window(result, p.GAIN_WINDOW)
            return
        low, high = self.gain_gains
        if high <= low:
            self.fail()
            return
        self.sar = dict(name="g", bit=p.G_BITS - 1, value=0, rise=high - low,
                        codes=(self.gain_codes[1] - self.gain_codes[0]) * p.GAIN_WINDOW, high=high)
        self.sar_step()

    def sar_step(self):
        """One bit a cycle: G so that G times the gain matches the fine codes, then I for the target."""
        sar = self.sar
        trial = sar["value"] | (1 << sar["bit"])
        if sar["name"] == "g":
            keep = trial * sar["rise"] <= sar["codes"] << (p.G_FRAC + p.PHASE_FRAC)
        else:
            keep = self.g * trial <= sar["target"]
        if keep:
            sar["value"] = trial
        if sar["bit"] > 0:
            sar["bit"] -= 1
            return
        if sar["name"] == "g":
            self.g = sar["value"]
            # Fail on a gain that G cannot normalise
            if self.g in (0, (1 << p.G_BITS) - 1):
                self.sar = None
                self.fail()
                return
            rate = sar["high"] // p.GAIN_WINDOW
            fine = (self.gain_codes[1] << p.Y_FRAC) + self.g * ((self.fcw << 16) - rate)
            target = saturate(fine, 0, self.fine_max << p.Y_FRAC)
            self.sar = dict(name="integral", bit=p.PHASE_FRAC, value=0, target=target)
            return
        self.filter.integral = sar["value"]
        self.fine = self.filter.fine_of_integral(self.g)
        self.sar = None
        self.rezero_into(p.TRACK)

    # Wake count and band hop
    def count(self, result):
        gained = self.window_gain(result)
        if gained is None:
            return
        error = (p.WAKE_WINDOW * (self.fcw << 16) - gained) // p.WAKE_WINDOW
        hops = 0
        if self.band_step > 0:
            hops = (2 * error + self.band_step) // (2 * self.band_step)
        band = saturate(self.band + hops, 0, p.BAND_MAX)
        hops = band - self.band
        self.band = band
        self.filter.integral += error - hops * self.band_step
        self.fine = self.filter.fine_of_integral(self.g)
        self.rezero_into(p.TRACK)

    # Tracking: filter, lock detection and band hop
    def track(self, result, row, rezero):
        regs = self.regs
        if rezero:
            self.lock_run = 0
            self.loss_run = 0
            self.saturated_run = 0
            self.hop_run = 0
        if regs["loop_en"] and not regs.get("fine_ovr", 0):
            self.fine, _ = self.filter.step(result.phi, regs, self.g, rezero)
        elif regs.get("fine_ovr", 0):
            self.fine = regs["fine_set"]
        self.lock_detect(result)
        self.band_hop()

    def lock_detect(self, result):
        step = self.alpha_n << 1
        size = abs(result.phi)
        if size <= self.regs["lock_win"] * step:
            if self.lock_run == 0:
                self.lock_start = result.r_v
            self.lock_run += 1
            if self.lock_run > p.LOCK_CYCLES:
                gained = (result.r_v - self.lock_start) & 0xFFFF
                if gained == (p.LOCK_CYCLES * self.fcw) & 0xFFFF and not self.status.locked:
                    self.status.locked = True
                    self.status.lost = False
                    self.norm.step_size = p.NORM_FINE_STEP
                    self.table[self.fcw] = CalEntry(self.band, self.filter.integral, self.g,
                                                    self.alpha_n, self.band_step)
                self.lock_start = result.r_v
                self.lock_run = 1
        else:
            self.lock_run = 0
        self.loss_run = self.loss_run + 1 if size > self.regs["loss_win"] * step else 0
        saturated = self.fine in (0, self.fine_max)
        self.saturated_run = self.saturated_run + 1 if saturated else 0
        if self.status.locked and (self.loss_run >= p.LOSS_CYCLES or self.saturated_run >= p.SATURATED_CYCLES):
            self.status.locked = False
            self.status.lost = True

    def band_hop(self):
        side = self.filter.integral_saturates(self.g)
        self.hop_run = self.hop_run + 1 if side else 0
        if self.hop_run < p.HOP_CYCLES:
            return
        band = saturate(self.band + side, 0, p.BAND_MAX)
        if band != self.band:
            self.filter.integral -= (band - self.band) * self.band_step
            self.band = band
        self.hop_run = 0

    def trace_row(self, cycle, sample, row):
        """One line of the 14-column trace.

        The logic processes the sample of reference edge k at FREF_L edge k + 1, where
        its codes leave, so the line carries cycle k + 1.
        """
        return [cycle + 1, row["state"], row["gear"], row["phi"],
                -1 if sample.rise_missing else sample.dt_r, -1 if sample.fall_missing else sample.dt_f,
                row.get("edges_off", 1), row["r_v"], row["fine"], row["band"], row["integral"],
                row["enable"], row["replaced"], row["locked"]]
