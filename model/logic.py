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

    def edge_rule(self, rise_q18, alpha_n, skew, flip):
        """Edges to take off the count, and whether the sample lies in the flip window."""
        half = p.HALF_UI << 2
        retime = rise_q18 + alpha_n * (skew << 1)
        window = alpha_n * (8 + flip)
        edges_off = 2 if retime > half else 1
        return edges_off, abs(retime - half) <= window

    def evaluate(self, sample, alpha_n, skew, flip, fcw, phase_offset, rezero):
        """Phase error of one sample, leaving the state as it is."""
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
        return PhaseResult(phi, measured, r, edges_off, untrusted, replaced, r_v, r_r)

    def commit(self, sample, result, rezero):
        self.r_r, self.r_v = result.r_r, result.r_v
        self.count_last, self.off_last = sample.count, result.edges_off
        self.phi_before = result.phi if rezero else self.phi_last
        self.phi_last = result.phi


class LoopFilter:
    """PI filter with gears, the integral rescale at each shift, loads and adjustments."""

    def __init__(self, fine_max):
        self.fine_max = fine_max
        self.integral = p.RESET["integral"]
        self.gear = 0
        self.gear_cycle = 0

    @staticmethod
    def gear_at(cycle, regs):
        if cycle < regs["gear_acq"]:
            return 0
        if cycle < regs["gear_acq"] + regs["gear_mid"]:
            return 1
        return 2

    @staticmethod
    def coefficients(gear, regs):
        key = ("acq", "mid", "trk")[gear]
        return regs["alpha_" + key], regs["rho_" + key]

    def rounded(self, control, g):
        """Fine word from a control in Q.16 UI per cycle, unlimited, and y in Q.22."""
        control = saturate(control, -(1 << 24), (1 << 24) - 1)
        y = g * control
        return shift_round(y, p.Y_FRAC), y

    def evaluate(self, phi, regs, g, step, start, adjust=0):
        """Integral, fine word and flags of this edge, before any load or register write."""
        cycle = 0 if start else self.gear_cycle
        gear = self.gear_at(cycle, regs)
        gear_old = gear if start else self.gear
        alpha, rho = self.coefficients(gear, regs)
        alpha_old, _ = self.coefficients(gear_old, regs)
        phi_in = saturate(phi, -(1 << 23), (1 << 23) - 1) if step else 0

        # Integrate, and rescale at a gear shift so that the control holds
        integral_add = shift_round(rho * phi_in, p.RHO_FRAC)
        rescale_add = shift_round((alpha_old - alpha) * phi_in, p.ALPHA_FRAC)
        integral = saturate(self.integral + integral_add + rescale_add + adjust, -(1 << 31), (1 << 31) - 1)

        control = shift_round(alpha * phi_in + (integral << p.ALPHA_FRAC), p.ALPHA_FRAC)
        level, y = self.rounded(control, g)
        alone, _ = self.rounded(self.integral, g)
        return dict(integral=integral, control=saturate(control, -(1 << 24), (1 << 24) - 1),
                    fine=saturate(level, 0, self.fine_max), y=y, gear=gear,
                    cycle=cycle, fine_low=level <= 0, fine_high=level >= self.fine_max,
                    integral_low=alone <= 0, integral_high=alone >= self.fine_max)

    def commit(self, out, step, integral):
        self.integral = integral
        if step:
            self.gear = out["gear"]
            self.gear_cycle = min(out["cycle"] + 1, 511)

    def fine_of_integral(self, g):
        return saturate(self.rounded(self.integral, g)[0], 0, self.fine_max)


class PhaseCount:
    """Phase gained over a count, from the first of four pairs of samples that lie outside the flip."""

    PAIRS = 4

    def __init__(self, cycles):
        self.cycles = cycles
        self.active = False
        self.cycle = 0
        self.starts = [(0, False)] * self.PAIRS

    def evaluate(self, step, phi, in_window):
        """Whether the count ends at this sample, and the phase change over it."""
        pair = self.cycle - (self.cycles + 1)
        start_phi, start_in_window = self.starts[pair % self.PAIRS]
        valid = self.cycles + 1 <= self.cycle <= self.cycles + self.PAIRS
        done = (self.active and step and valid
                and ((not in_window and not start_in_window) or pair == self.PAIRS - 1))
        return done, wrap(phi - start_phi, 32)

    def commit(self, start, step, phi, in_window, done):
        if start:
            self.active, self.cycle = True, 0
        elif self.active and step:
            if 1 <= self.cycle <= self.PAIRS:
                self.starts[self.cycle - 1] = (phi, in_window)
            self.cycle = (self.cycle + 1) % 64
            if done:
                self.active = False


class BandSearch:
    """Binary search of BAND from bit 6 down, then the coverage count at both fine limits."""

    MID, LOW, HIGH = range(3)

    def __init__(self):
        self.active = False
        self.covering = False
        self.bit = 0
        self.band = 64
        self.fine = self.MID
        self.low_ok = False
        self.neighbour = False
        self.count = PhaseCount(p.SEARCH_COUNT)

    def evaluate(self, step, phi, in_window):
        """Codes and outcome of this edge, the state they leave, and whether a new count starts."""
        state = {key: value for key, value in vars(self).items() if key != "count"}
        done = fail = False
        count_done, delta = self.count.evaluate(step, phi, in_window)
        if not (self.active and count_done):
            return state, done, fail, count_done, False

        # Compare the phase gained with 8 FCW, which is a fall of phi_E for a fast DCO
        too_fast, too_slow = delta < 0, delta > 0
        kept = self.band & ~(1 << self.bit) if too_fast else self.band
        if not self.covering:
            if self.bit == 0:
                state.update(covering=True, neighbour=False, band=kept, fine=self.LOW)
            else:
                state.update(bit=self.bit - 1, band=kept | 1 << (self.bit - 1))
        elif self.fine == self.LOW:
            state.update(low_ok=not too_fast, fine=self.HIGH)
        elif self.low_ok and not too_slow:
            state["active"] = False
            done = True
        elif (self.neighbour or (not self.low_ok and too_slow) or (not self.low_ok and self.band == 0)
              or (self.low_ok and self.band == p.BAND_MAX)):
            state["active"] = False
            done = fail = True
        else:
            state.update(neighbour=True, band=self.band + 1 if self.low_ok else self.band - 1, fine=self.LOW)
        return state, done, fail, count_done, state["active"]

    @staticmethod
    def started():
        return dict(active=True, covering=False, bit=6, band=64, fine=BandSearch.MID)


class DcoGain:
    """Fine gain at two fine codes, the band step, G by successive approximation, and I."""

    WAIT, COUNT_A, COUNT_B, COUNT_C = range(4)
    OWN = ("fine_a", "fine_b", "g_target", "count")

    def __init__(self, fine_bits):
        self.fine_a = 1 << (fine_bits - 2)
        self.fine_b = 3 << (fine_bits - 2)
        self.g_target = 1 << (fine_bits + 25)
        self.count = PhaseCount(p.GAIN_COUNT)
        self.active = False
        self.chosen = 64
        self.stage = self.WAIT
        self.cycle = 0
        self.band = 64
        self.fine = self.fine_a
        self.delta_a = 0
        self.g = p.reset_g(fine_bits)
        self.integral = 0
        self.sar_busy = False
        self.sar_bit = 0
        self.sar_product = 0
        self.sar_span = 0

    def evaluate(self, step, phi, in_window, alpha_settled):
        state = {key: value for key, value in vars(self).items() if key not in self.OWN}
        done = fail = False
        band_step = 0
        count_end, delta = self.count.evaluate(step, phi, in_window)
        count_start = False
        if self.active and step and self.stage == self.WAIT:
            # Wait for alpha_N, which sets the fraction of every phase below
            state["cycle"] = self.cycle + 1
            if alpha_settled or self.cycle == p.GAIN_WAIT_LIMIT:
                state["stage"] = self.COUNT_A
                count_start = True
        elif self.active and count_end:
            gain_span = wrap(self.delta_a - delta, 32)
            step_span = delta - self.delta_a if self.chosen == p.BAND_MAX else self.delta_a - delta
            if self.stage == self.COUNT_A:
                state.update(stage=self.COUNT_B, fine=self.fine_b, delta_a=delta)
            elif self.stage == self.COUNT_B:
                if gain_span <= 0:
                    state["active"] = False
                    done = fail = True
                else:
                    neighbour = self.chosen - 1 if self.chosen == p.BAND_MAX else self.chosen + 1
                    state.update(stage=self.COUNT_C, fine=self.fine_a, band=neighbour, sar_busy=True,
                                 sar_bit=15, sar_product=0, sar_span=gain_span, g=0,
                                 integral=wrap((3 * self.delta_a - delta + 16) >> 5, 32))
            else:
                state.update(active=False, band=self.chosen)
                done = True
                fail = step_span <= 0
                band_step = saturate((step_span + 8) >> 4, 0, 0xFFFF)
            count_start = state["active"]

        # Search G one bit an edge while the third count runs
        if self.sar_busy:
            trial = self.sar_product + (self.sar_span << self.sar_bit)
            if trial <= self.g_target:
                state["sar_product"] = trial
                state["g"] = state["g"] | 1 << self.sar_bit
            if self.sar_bit == 0:
                state["sar_busy"] = False
            else:
                state["sar_bit"] = self.sar_bit - 1
        return state, done, fail, band_step, count_end, count_start

    def started(self, band):
        return dict(active=True, stage=self.WAIT, cycle=0, band=band, chosen=band, fine=self.fine_a)


class Normaliser:
    """alpha_N: a successive approximation, two bits an edge, on each band-search window, then sign-LMS."""

    def __init__(self, alpha_n):
        self.alpha_n = alpha_n
        self.settled = False
        self.sum = 0
        self.count = 0
        self.sar_armed = False
        self.sar_busy = False
        self.sar_bit = 0
        self.sar_value = 0
        self.sar_product = 0
        self.sar_sum = 0
        self.fine_steps = False
        self.lms_on = False
        self.last_high = False
        self.have_sign = False

    def edge(self, sample, step, restart, search, cold_start, write=None, load=None):
        """Sum T_D over eight samples with both edges, and move alpha_N."""
        period = 2 * abs(sample.dt_r - sample.dt_f)
        valid = step and not restart and not (sample.rise_missing or sample.fall_missing)
        window_done = valid and self.count == p.NORM_WINDOW - 1
        window_sum = self.sum + period
        if restart or window_done:
            next_sum, next_count = 0, 0
        elif valid:
            next_sum, next_count = window_sum, self.count + 1
        else:
            next_sum, next_count = self.sum, self.count

        sar_start = window_done and window_sum != 0 and (search or (self.sar_armed and not self.sar_busy))
        lms_window = window_done and self.lms_on and not self.sar_armed and not self.sar_busy
        step_size = p.NORM_FINE_STEP if self.fine_steps else p.NORM_COARSE_STEP
        product = self.alpha_n * window_sum

        if write is not None or load is not None:
            self.alpha_n = write if write is not None else load
            self.settled = load is not None or self.settled
            self.sar_armed = self.sar_busy = self.have_sign = False
            self.fine_steps = True
            self.lms_on = load is not None
        elif cold_start:
            self.settled = False
            self.sar_armed = True
            self.sar_busy = self.fine_steps = self.lms_on = self.have_sign = False
        elif sar_start:
            self.sar_busy = True
            self.sar_bit = p.ALPHA_N_BITS - 1
            self.sar_value = self.sar_product = 0
            self.sar_sum = window_sum
        elif self.sar_busy:
            # Decide two bits an edge, the lower on the product that the upper left
            value, product = self.sar_value, self.sar_product
            for bit in (self.sar_bit, self.sar_bit - 1):
                trial = product + (self.sar_sum << bit)
                if trial <= p.NORM_TARGET:
                    product, value = trial, value | 1 << bit
            self.sar_product, self.sar_value = product, value
            if self.sar_bit == 1:
                self.sar_busy = self.sar_armed = False
                self.lms_on = True
                self.alpha_n = value
            else:
                self.sar_bit -= 2
        elif lms_window and product != p.NORM_TARGET:
            high = product > p.NORM_TARGET
            if high and self.alpha_n > step_size:
                self.alpha_n -= step_size
            elif not high and self.alpha_n <= (1 << p.ALPHA_N_BITS) - 1 - step_size:
                self.alpha_n += step_size
            if self.have_sign and self.last_high != high:
                self.fine_steps = True
                self.settled = True
            self.have_sign = True
            self.last_high = high
        self.sum, self.count = next_sum, next_count


class LockDetect:
    """Lock after 32 samples in the window whose count gained 32 FCW, and loss of lock."""

    def __init__(self):
        self.run = 0
        self.r_v_mark = 0
        self.beyond = 0
        self.saturated = 0
        self.locked = False
        self.lost = False

    @staticmethod
    def limits(regs, alpha_n):
        return (regs["lock_win"] * alpha_n) << 1, (regs["loss_win"] * alpha_n) << 1

    def lose(self, step, phi, regs, alpha_n, fine_saturated, hop_made, no_band_left):
        """Loss of lock: 4 samples beyond the loss window, or 16 of saturated FINE that a hop did not cure."""
        _, loss_limit = self.limits(regs, alpha_n)
        return self.locked and step and (
            (abs(phi) > loss_limit and self.beyond == p.LOSS_CYCLES - 1)
            or (fine_saturated and self.saturated == p.SATURATED_CYCLES - 1 and (hop_made or no_band_left)))

    def edge(self, step, result, r_v, fcw, regs, alpha_n, fine_saturated, hop_now, hop_made, no_band_left,
             lose, clear):
        """LOCKED after this edge, with the run and loss counts stepped."""
        lock_limit, loss_limit = self.limits(regs, alpha_n)
        size = abs(result.phi)
        inside = size <= lock_limit
        gained = (result.r_v - (r_v if self.run == 0 else self.r_v_mark)) & 0xFFFF
        run_full = step and inside and self.run == p.LOCK_CYCLES - 1
        locked_next = self.locked
        if clear or lose:
            locked_next = False
        elif run_full and gained == (p.LOCK_CYCLES * fcw) & 0xFFFF:
            locked_next = True

        # Step the counts
        if clear:
            self.run = self.beyond = self.saturated = 0
        elif step:
            if inside and self.run == 0:
                self.r_v_mark = r_v
            self.run = 0 if (not inside or run_full) else self.run + 1
            self.beyond = self.beyond + 1 if (size > loss_limit and self.locked) else 0
            if not fine_saturated or not self.locked or hop_now:
                self.saturated = 0
            elif self.saturated != p.SATURATED_CYCLES - 1:
                self.saturated += 1
            elif hop_made or no_band_left:
                self.saturated = 0
        if lose:
            self.lost = True
        elif locked_next and not self.locked:
            self.lost = False
        self.locked = locked_next
        return locked_next


@dataclass
class CalEntry:
    band: int
    integral: int
    g: int
    alpha_n: int
    band_step: int


class Standby:
    """Wake count at the frozen codes, the band hop it asks for, and the second count after a long hop."""

    def __init__(self, fine_max):
        self.fine_max = fine_max
        self.margin = p.hop_margin((fine_max + 1).bit_length() - 1)
        self.counting = False
        self.hopping = False
        self.first_hop = False
        self.second_count = False
        self.moved_up = False
        self.moved_down = False
        self.error_rest = 0
        self.count = PhaseCount(p.WAKE_COUNT)

    def evaluate(self, step, phi, in_window, band, band_step, filter_, g):
        count_done, delta = self.count.evaluate(step, phi, in_window)
        counted = self.counting and count_done

        # Hop while the rest would leave FINE within the margin of an end, and never turn back. The level
        # one band further is the rest's level moved by the step's, as the logic forms it.
        level, _ = filter_.rounded(filter_.integral - self.error_rest, g)
        step_level = shift_round(g * band_step, p.Y_FRAC)
        low = self.error_rest > 0 and level < self.margin
        high = self.error_rest < 0 and level > self.fine_max - self.margin
        low_after = self.error_rest - band_step > 0 and level + step_level < self.margin
        high_after = self.error_rest + band_step < 0 and level - step_level > self.fine_max - self.margin
        moved = self.moved_up or self.moved_down

        # After the first count, take only the steps that leave a further step to go, then count
        # again, so that a band step unlike the calibrated one never hops past the band needed
        last_step_allowed = not self.first_hop or not moved
        hop_down = (self.hopping and band_step != 0 and band != 0 and not self.moved_up
                    and low and (low_after or last_step_allowed))
        hop_up = (self.hopping and band_step != 0 and band != p.BAND_MAX and not self.moved_down
                  and high and (high_after or last_step_allowed))
        hop_again = self.hopping and self.first_hop and moved and not hop_down and not hop_up
        hop_done = self.hopping and not hop_down and not hop_up and not hop_again
        step_follows = (hop_down and low_after) or (hop_up and high_after)
        return dict(counted=counted, hop_down=hop_down, hop_up=hop_up, hop_again=hop_again, hop_done=hop_done,
                    step_follows=step_follows, error=(4 - delta) >> 3, count_done=count_done)

    def commit(self, asleep, count_start, recount, step, phi, in_window, out, band_step):
        self.count.commit(count_start, step, phi, in_window, out["count_done"])
        if asleep:
            self.counting = self.hopping = False
        elif count_start:
            self.counting, self.hopping = True, False
            self.second_count = recount
        elif out["counted"]:
            self.counting, self.hopping = False, True
            self.first_hop = not self.second_count
            if not self.second_count:
                self.moved_up = self.moved_down = False
            self.error_rest = wrap(out["error"], 32)
        elif out["hop_down"]:
            self.error_rest -= band_step
            self.moved_down = True
            self.first_hop = self.first_hop and out["step_follows"]
        elif out["hop_up"]:
            self.error_rest += band_step
            self.moved_up = True
            self.first_hop = self.first_hop and out["step_follows"]
        elif out["hop_done"]:
            self.hopping = False


@dataclass
class Status:
    locked: bool = False
    cal_fail: bool = False
    fcw_refused: bool = False
    lost: bool = False
    replaced: int = 0


# Register names of the map with more than one field or a side effect
PORT_ONLY = ("CTRL", "I_LO", "I_HI", "ALPHA_AM", "LOCK_WIN", "CAL_INDEX")


class Controller:
    """The sequencer and every algorithm behind it, one FREF_L edge at a time.

    Each call of edge() processes the sample of one reference edge and sets the codes
    that leave at the next one, as the logic does at its next FREF_L edge.
    """

    def __init__(self, fine_units, regs=None):
        self.fine_max = fine_units
        self.fine_bits = (fine_units + 1).bit_length() - 1
        self.regs = dict(p.RESET, g=p.reset_g(self.fine_bits), fine_set=(fine_units + 1) // 2, fine_ovr=0)
        self.regs.update(regs or {})
        self.phase = PhaseDetector()
        self.filter = LoopFilter(self.fine_max)
        self.filter.integral = self.regs["integral"]
        self.search = BandSearch()
        self.gain = DcoGain(self.fine_bits)
        self.norm = Normaliser(self.regs["alpha_n"])
        self.lock = LockDetect()
        self.standby = Standby(self.fine_max)
        self.status = Status()
        self.table = {}
        self.writes = []
        self.state = p.PARKED
        self.sleep_meta = 1
        self.asleep = 1
        self.goal_track = False
        self.rezero_wait = 0
        self.band = self.regs["band"]
        self.fine = self.regs["fine_set"]
        self.g = self.regs["g"]
        self.band_step = self.regs["band_step"]
        self.fcw = self.regs["fcw"]
        self.dco_en = False
        self.preset_pending = False
        self.norm_restart = False
        self.hop_count = 0
        self.hop_made = False
        self.hop_age = 0
        self.trim_now = False
        self.trim_phase = 0
        self.trim_control = 0
        self.trim_usable = False
        self.cal_clear = False

    @property
    def alpha_n(self):
        return self.norm.alpha_n

    # Register port
    def write(self, name, value):
        """A register access, captured at the next edge; several queue one an edge."""
        self.writes.append((name.upper(), value))

    def set_register(self, name, value):
        """Load a register, by the name in the register map or INTEGRAL for I as a whole."""
        name = name.upper()
        if name == "CTRL":
            for bit, field in enumerate(("loop_en", "fine_ovr", "cal_bypass")):
                self.regs[field] = value >> bit & 1
        elif name in ("I_LO", "I_HI"):
            shift = 0 if name == "I_LO" else 16
            self.filter.integral = wrap((self.filter.integral & ~(0xFFFF << shift)) | (value & 0xFFFF) << shift, 32)
        elif name == "INTEGRAL":
            self.filter.integral = wrap(value, 32)
        elif name == "ALPHA_AM":
            self.regs["alpha_acq"], self.regs["alpha_mid"] = value & 0xFF, value >> 8 & 0xFF
        elif name == "LOCK_WIN":
            self.regs["lock_win"], self.regs["loss_win"] = value & 0xFF, value >> 8 & 0xFF
        elif name == "CAL_INDEX":
            return
        elif name in p.REGISTERS:
            field = p.REGISTERS[name]
            self.regs[field] = value
            if field == "band":
                self.band = value
            elif field == "g":
                self.g = value
            elif field == "alpha_n":
                self.norm.alpha_n = value
            elif field == "band_step":
                self.band_step = value
            elif field == "fcw":
                self.fcw = value
        else:
            raise ValueError(f"no register {name}")

    def preset(self, name, value):
        """Set a register as a write while parked leaves it by the time of wake."""
        self.set_register(name, value)
        self.fine = self.regs["fine_set"] if self.regs["fine_ovr"] else self.filter.fine_of_integral(self.g)

    def capture(self):
        """Strobes of the write captured at this edge; other registers load at its end."""
        strobes = dict(fcw_changed=False, fcw_write=None, band=None, i_lo=None, i_hi=None, g=None,
                       alpha_n=None, band_step=None, cal_clear=False, load=None)
        if not self.writes:
            return strobes
        name, value = self.writes.pop(0)
        if name not in p.REGISTERS and name not in PORT_ONLY:
            raise ValueError(f"no register {name}")
        if name == "FCW":
            in_range = p.FCW_MIN <= value <= p.FCW_MAX
            self.status.fcw_refused = not in_range
            strobes["fcw_write"] = value
            strobes["fcw_changed"] = in_range and value != self.fcw
        elif name in ("BAND", "I_LO", "I_HI", "G", "ALPHA_N", "BAND_STEP"):
            strobes[name.lower()] = value
        else:
            strobes["cal_clear"] = name == "CTRL" and bool(value >> 3 & 1)
            strobes["load"] = (name, value)
        return strobes

    def edge(self, sample, sleep=False):
        """Process one sample; return the trace columns 1 to 13 of this edge."""
        regs = self.regs
        asleep = bool(self.asleep)
        ports = self.capture()
        state = self.state
        running = state not in (p.PARKED, p.START)

        # Phase detector and the re-zero rule
        rise = self.phase.fraction_q18(sample.dt_r, sample.dt_f, sample.rise_missing, sample.fall_missing,
                                       self.alpha_n)
        _, untrusted = self.phase.edge_rule(rise, self.alpha_n, regs["skew"], regs["flip"])
        rezero_now = state == p.REZERO and (not untrusted or self.rezero_wait == p.REZERO_WAITS)
        result = self.phase.evaluate(sample, self.alpha_n, regs["skew"], regs["flip"], self.fcw,
                                     regs["phase_offset"], rezero_now)
        pd_step = not asleep and (rezero_now or (running and state != p.REZERO))
        phi = result.phi

        # Calibration blocks, which count on the measured phase and avoid the flip window
        measured = result.measured
        search_step, gain_step, count_step = (pd_step and state == p.SEARCH, pd_step and state == p.GAIN,
                                              pd_step and state == p.COUNT)
        search_state, search_done, search_fail, search_counted, search_again = self.search.evaluate(
            search_step, measured, untrusted)
        gain_state, gain_done, gain_fail, gain_band_step, gain_counted, gain_again = self.gain.evaluate(
            gain_step, measured, untrusted, self.norm.settled)
        wake = self.standby.evaluate(count_step, measured, untrusted, self.band, self.band_step, self.filter, self.g)
        counted, hop_down, hop_up, hop_done = wake["counted"], wake["hop_down"], wake["hop_up"], wake["hop_done"]
        load_fcw = ports["fcw_write"] if ports["fcw_changed"] else self.fcw
        entry = self.table.get(load_fcw)
        table_load = ports["fcw_changed"] and entry is not None and not regs["cal_bypass"]

        # Hop in tracking, decided on the integral before this step
        preview = self.filter.evaluate(phi, regs, self.g, False, False)
        track_now = not regs["fine_ovr"] and pd_step and state == p.TRACK
        hop_now = (track_now and self.hop_count == p.HOP_CYCLES - 1 and self.band_step != 0
                   and ((preview["integral_high"] and self.band != p.BAND_MAX)
                        or (preview["integral_low"] and self.band != 0)))

        # Step the sequencer
        state_next, goal_next = state, self.goal_track
        search_start = gain_start = gain_apply = count_start = filter_start = recount = False
        if asleep:
            state_next = p.PARKED
        elif ports["fcw_changed"] and running:
            state_next, goal_next = p.REZERO, False
        elif not regs["loop_en"] and running and state != p.FAIL:
            state_next, goal_next = p.REZERO, False
        elif state == p.PARKED:
            state_next = p.START
        elif state == p.START:
            state_next, goal_next = p.REZERO, False
        elif state == p.REZERO:
            if rezero_now:
                if self.goal_track or regs["cal_bypass"]:
                    state_next, filter_start = p.TRACK, True
                elif entry is not None:
                    state_next, count_start = p.COUNT, True
                else:
                    state_next, search_start = p.SEARCH, True
        elif state == p.SEARCH:
            if search_done:
                state_next = p.FAIL if search_fail else p.GAIN
                gain_start = not search_fail
        elif state == p.GAIN:
            if gain_done:
                state_next = p.FAIL if gain_fail else p.REZERO
                goal_next = True
                gain_apply = not gain_fail
        elif state == p.COUNT:
            if counted:
                state_next = p.HOP
        elif state == p.HOP:
            if hop_done:
                state_next, goal_next = p.REZERO, True
            elif wake["hop_again"]:
                state_next, count_start, recount = p.COUNT, True, True

        filter_step = not regs["fine_ovr"] and (filter_start or (pd_step and state == p.TRACK))
        track_step = filter_step and state == p.TRACK

        # Trim the integral after a tracking hop from the phase change at the new band. That
        # change is the frequency error left by the control of the hop edge, so the integral
        # that holds the frequency is that control plus the change. The change is taken from
        # the measured phases and wrapped to half a UI, because a sample in the flip window
        # may be one edge off, while the error of a hop stays well under half a UI a cycle.
        trim_now = track_step and self.hop_age == p.TRIM_EDGE and self.trim_usable
        trim_value = wrap(self.trim_control + wrap(result.measured - self.trim_phase, 16), 32)

        # Loop filter, with loads, adjustments and register writes
        adjust = 0
        if state == p.HOP and hop_done:
            adjust = -self.standby.error_rest
        elif hop_now:
            adjust = -self.band_step if preview["integral_high"] else self.band_step
        elif trim_now:
            adjust = wrap(trim_value - self.filter.integral, 32)
        out = self.filter.evaluate(phi, regs, self.g, filter_step, filter_start, adjust)

        # Detect a loss of lock, which counts again from the running word's table entry, so
        # that the wake count starts from codes that agree with the integral
        fine_saturated = out["fine_low"] or out["fine_high"]
        no_band_left = (out["fine_high"] and self.band == p.BAND_MAX) or (out["fine_low"] and self.band == 0)
        lock_step = pd_step and state == p.TRACK
        lose = self.lock.lose(lock_step, phi, regs, self.alpha_n, fine_saturated, self.hop_made, no_band_left)
        if lose and state_next == p.TRACK:
            state_next, count_start = p.COUNT, True
            table_load = table_load or (entry is not None and not regs["cal_bypass"])

        integral_next = out["integral"]
        integral_load = table_load or gain_apply
        if integral_load:
            integral_next = entry.integral if table_load else self.gain.integral
        if ports["i_lo"] is not None:
            integral_next = wrap((integral_next & ~0xFFFF) | (ports["i_lo"] & 0xFFFF), 32)
        if ports["i_hi"] is not None:
            integral_next = wrap((integral_next & 0xFFFF) | (ports["i_hi"] & 0xFFFF) << 16, 32)

        # Detect lock
        locked_before = self.lock.locked
        locked_next = self.lock.edge(lock_step, result, self.phase.r_v, self.fcw, regs, self.alpha_n,
                                     fine_saturated, hop_now, self.hop_made, no_band_left, lose,
                                     clear=state_next != p.TRACK)

        # Codes
        search_codes = search_start or (state == p.SEARCH and not gain_start)
        gain_codes = gain_start or state == p.GAIN
        if search_start:
            search_state.update(BandSearch.started())
        if gain_start:
            gain_state.update(self.gain.started(self.band))
        if ports["band"] is not None:
            band_next = ports["band"] & p.BAND_MAX
        elif table_load:
            band_next = entry.band
        elif gain_codes:
            band_next = gain_state["band"]
        elif search_codes:
            band_next = search_state["band"]
        elif state == p.HOP and hop_down:
            band_next = self.band - 1
        elif state == p.HOP and hop_up:
            band_next = self.band + 1
        elif hop_now:
            band_next = self.band + 1 if preview["integral_high"] else self.band - 1
        else:
            band_next = self.band

        if regs["fine_ovr"]:
            fine_next = regs["fine_set"]
        elif filter_step:
            fine_next = out["fine"]
        elif gain_codes:
            fine_next = gain_state["fine"]
        elif search_codes:
            fine_next = (self.fine_max + 1) // 2 if search_state["fine"] == BandSearch.MID else \
                (0 if search_state["fine"] == BandSearch.LOW else self.fine_max)
        elif self.preset_pending:
            fine_next = out["fine"]
        else:
            fine_next = self.fine

        # Table write at lock, with the codes and integral that leave at this edge
        if locked_next and not locked_before:
            self.table[self.fcw] = CalEntry(band_next, integral_next, self.g, self.alpha_n, self.band_step)

        # Normalisation, held in TRACK where the phase rests and T_D repeats one quantised value
        self.norm.edge(sample, pd_step and state != p.TRACK, self.norm_restart or state == p.TRACK,
                       state == p.SEARCH and not self.search.covering, search_start, write=ports["alpha_n"],
                       load=entry.alpha_n if table_load else None)

        # Settings that calibration owns
        if ports["g"] is not None:
            g_next = ports["g"]
        elif table_load:
            g_next = entry.g
        elif gain_apply:
            g_next = self.gain.g
        else:
            g_next = self.g
        if ports["band_step"] is not None:
            band_step_next = ports["band_step"]
        elif table_load:
            band_step_next = entry.band_step
        elif gain_apply:
            band_step_next = gain_band_step
        else:
            band_step_next = self.band_step
        if search_start or ports["fcw_changed"]:
            self.status.cal_fail = False
        elif (state == p.SEARCH and search_done and search_fail) or (state == p.GAIN and gain_done and gain_fail):
            self.status.cal_fail = True
        if state == p.START:
            self.status.replaced = 0
        elif pd_step and result.replaced:
            self.status.replaced = min(self.status.replaced + 1, 0xFFFF)

        # Hop counter of tracking, and the trim after a hop
        self.trim_now = trim_now
        if state != p.TRACK:
            self.hop_age = 0
        elif track_step:
            if hop_now:
                self.hop_age = 1
                self.trim_control = out["control"]
                self.trim_usable = not (out["fine_low"] or out["fine_high"])
            elif self.hop_age == 1:
                self.hop_age = 2
                self.trim_phase = result.measured
            else:
                self.hop_age = 0
        if state != p.TRACK:
            self.hop_count, self.hop_made = 0, False
        elif track_step:
            if hop_now or not (preview["integral_high"] or preview["integral_low"]):
                self.hop_count = 0
            elif self.hop_count != p.HOP_CYCLES - 1:
                self.hop_count += 1
            if hop_now:
                self.hop_made = True
            elif not out["fine_low"] and not out["fine_high"]:
                self.hop_made = False

        # Commit every register of this edge
        row = dict(state=p.COVER if state == p.SEARCH and self.search.covering else state,
                   gear=out["gear"] if filter_step else self.filter.gear, phi=phi,
                   edges_off=result.edges_off, r_v=result.r_v if pd_step else self.phase.r_v,
                   fine=fine_next, band=band_next, integral=integral_next, enable=int(not asleep),
                   replaced=int(pd_step and result.replaced), locked=int(locked_next))
        if pd_step:
            self.phase.commit(sample, result, rezero_now)
        self.filter.commit(out, filter_step, integral_next)
        for key, value in search_state.items():
            setattr(self.search, key, value)
        self.search.count.commit(search_start or search_again, search_step, measured, untrusted, search_counted)
        for key, value in gain_state.items():
            setattr(self.gain, key, value)
        self.gain.count.commit(gain_again, gain_step, measured, untrusted, gain_counted)
        self.standby.commit(asleep, count_start, recount, count_step, measured, untrusted, wake, self.band_step)
        # Clear the table one edge after the write, as the CAL_CLEAR flop does
        if self.cal_clear:
            self.table.clear()
        self.cal_clear = ports["cal_clear"]
        if ports["load"] is not None:
            self.set_register(*ports["load"])
        self.status.locked, self.status.lost = locked_next, self.lock.lost
        self.rezero_wait = self.rezero_wait + 1 if (state == p.REZERO and not rezero_now and not asleep) else 0
        self.preset_pending = bool(ports["i_lo"] is not None or ports["i_hi"] is not None or ports["g"] is not None
                                   or integral_load or (state == p.HOP and hop_done))
        # Restart the T_D window after a band move of more than four LSB only, because at the
        # slow end a window gathers its samples over several counts
        self.norm_restart = abs(band_next - self.band) > 4
        if ports["fcw_write"] is not None and p.FCW_MIN <= ports["fcw_write"] <= p.FCW_MAX:
            self.fcw = self.regs["fcw"] = ports["fcw_write"]
        self.state, self.goal_track = state_next, goal_next
        self.band, self.fine = band_next, fine_next
        self.g, self.band_step = g_next, band_step_next
        self.dco_en = not asleep
        self.asleep, self.sleep_meta = self.sleep_meta, int(sleep)
        return row

    def trace_row(self, cycle, sample, row):
        """One line of the 14-column trace.

        The logic processes the sample of reference edge k at FREF_L edge k + 1, where
        its codes leave, so the line carries cycle k + 1.
        """
        return [cycle + 1, row["state"], row["gear"], row["phi"],
                -1 if sample.rise_missing else sample.dt_r, -1 if sample.fall_missing else sample.dt_f,
                row["edges_off"], row["r_v"], row["fine"], row["band"], row["integral"],
                row["enable"], row["replaced"], row["locked"]]
