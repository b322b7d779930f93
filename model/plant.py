"""DCO, TDC, counter and retimer"""

import math
from dataclasses import dataclass

import numpy as np

from corner import BAND_BITS, COUNTER_BITS, TDC_TAPS


@dataclass
class Sample:
    """What the analog blocks hand the logic at one reference edge."""

    word: int
    count: int
    dt_r: int
    dt_f: int
    rise_missing: bool
    fall_missing: bool
    phase_ui: float


def tdc_word(levels):
    """Pack tap levels (tap 0 first) into the 48-bit TDC_Q word."""
    word = 0
    for index, level in enumerate(levels):
        word |= int(bool(level)) << index
    return word


def decode(word):
    """Edge decode of the TDC word: majority of three, then the first two transitions from tap 0."""
    q = [(word >> i) & 1 for i in range(TDC_TAPS)]
    level = list(q)
    for i in range(1, TDC_TAPS - 1):
        level[i] = (q[i - 1] & q[i]) | (q[i] & q[i + 1]) | (q[i - 1] & q[i + 1])

    edges = [i for i in range(1, TDC_TAPS) if level[i] != level[i - 1]][:2]
    first = edges[0] if edges else None
    second = edges[1] if len(edges) > 1 else None

    # Name the edges by the level at tap 0
    rise, fall = (first, second) if level[0] else (second, first)
    return (rise or 0, fall or 0, rise is None, fall is None)


def codes_from_pins(band_pins, fine_pins, fine_units):
    """BAND and FINE words from the controller's pins, where a high pin switches a capacitor in."""
    band = ~band_pins & ((1 << BAND_BITS) - 1)
    fine = fine_units - bin(fine_pins & ((1 << fine_units) - 1)).count("1")
    return band, fine


def quantise(elapsed_s, tap_s):
    """Tap index of an edge that passed DCO_T elapsed_s before the sampling instant, or None."""
    index = int(np.searchsorted(tap_s, elapsed_s, side="right"))
    return index if 0 < index < len(tap_s) else None


class Dco:
    """Ring phase in UI, accumulated one reference cycle at a time.

    Rising edges lie at whole UI and falling edges one duty cycle later. The
    frequency of a cycle is set at its reference edge and holds until the next one.
    """

    def __init__(self, corner, temp_c=None, phase_ui=0.0, offset_hz=0.0):
        self.corner = corner
        self.duty = corner.duty_cycle
        self.temp_c = corner.temp_c if temp_c is None else temp_c
        self.offset_hz = offset_hz
        self.time_s = 0.0
        self.phase_ui = phase_ui
        self.frequency_hz = 0.0
        self.previous = (0.0, phase_ui, 0.0)

    def frequency(self, band, fine, enabled=True):
        if not enabled:
            return 0.0
        return self.corner.frequency_hz(band, fine, self.temp_c) + self.offset_hz

    def advance(self, time_s, frequency_hz):
        """Run to a reference edge, then switch to the frequency of the next cycle."""
        self.phase_ui += self.frequency_hz * (time_s - self.time_s)
        self.previous = (self.time_s, self.phase_ui, self.frequency_hz)
        self.time_s = time_s
        self.frequency_hz = frequency_hz

    def phase_at(self, time_s):
        """Phase at a time near the last edge, before or after it."""
        if time_s >= self.time_s:
            return self.phase_ui + self.frequency_hz * (time_s - self.time_s)
        _, _, frequency = self.previous
        return self.phase_ui - frequency * (self.time_s - time_s)

    def last_edge_s(self, time_s, rising):
        """Time from the last rising (or falling) edge before time_s to time_s, None if parked."""
        phase = self.phase_at(time_s)
        edge = math.floor(phase) if rising else math.floor(phase - self.duty) + self.duty
        if time_s >= self.time_s and self.frequency_hz > 0 and edge >= self.phase_ui:
            return (phase - edge) / self.frequency_hz

        # Step back into the cycle before the last edge
        _, start_phase, frequency = self.previous
        if frequency <= 0 or edge < start_phase:
            return None
        return (self.phase_ui - edge) / frequency + (time_s - self.time_s)


class Tdc:
    """Taps, counter and retimer at one corner.

    tap_s holds each tap's delay after tap 0, and a DCO_T edge tdc_offset_s after the
    reference edge (FREF_T) reads halfway between taps 0 and 1 (the TDC bench's offset).
    The count flips where the corner's SKEW puts it in the TDC's own frame. The corner's
    retimer_instant_s is timed on DCO_R, whose edges lie apart from DCO_T's by the ring's
    node delays, so it serves as a check only. Away from the corner's temperature every one
    of these times moves with the taps, so SKEW holds in taps.
    """

    def __init__(self, corner, seed=0, temp_c=None):
        self.random = np.random.default_rng(seed)
        self.corner = corner
        self.flip_taps = corner.flip_taps
        self.count = 0
        self.set_temperature(temp_c)

    def set_temperature(self, temp_c):
        """Scale the taps, the sampling offset and the retimer instant alike to a temperature."""
        self.scale = self.corner.tap_scale(temp_c)
        taps = np.asarray(self.corner.tap_s, dtype=float)
        self.tap_s = taps * self.scale
        self.offset_s = (self.corner.tdc_offset_s + (taps[0] + taps[1]) / 2) * self.scale
        self.retimer_s = self.instant_from_skew(self.corner)

    def instant_from_skew(self, corner):
        """Retimer instant at which the rule's flip, dT_R + SKEW = N/2, lies."""
        return self.offset_s - self.tap_s[0] + (corner.skew_taps + 0.5) * corner.tap_mean_s() * self.scale

    def levels(self, dco, reference_s):
        """DCO_T level seen by each tap at the sampling instant."""
        instant = reference_s + self.offset_s
        phases = np.array([dco.phase_at(instant - delay) for delay in self.tap_s])
        return (phases - np.floor(phases)) < dco.duty

    def counter(self, dco, reference_s):
        """Count at CKR, the second falling edge after the retimer's instant, or the held count."""
        if dco.frequency_hz <= 0:
            return self.count
        phase = dco.phase_at(reference_s + self.retimer_s) - dco.duty

        # Resolve a falling edge inside the flip either way, at random
        nearest = round(phase)
        if abs(phase - nearest) / self.tap_mean_ui(dco) < self.flip_taps / 2:
            phase = nearest + (0.25 if self.random.random() < 0.5 else -0.25)
        self.count = (math.floor(phase) + 2) % (1 << COUNTER_BITS)
        return self.count

    def tap_mean_s(self):
        return (self.tap_s[-1] - self.tap_s[0]) / (len(self.tap_s) - 1)

    def tap_mean_ui(self, dco):
        return (self.tap_s[-1] - self.tap_s[0]) / (len(self.tap_s) - 1) * dco.frequency_hz

    def sample(self, dco, reference_s):
        word = tdc_word(self.levels(dco, reference_s))
        dt_r, dt_f, rise_missing, fall_missing = decode(word)
        return Sample(word, self.counter(dco, reference_s), dt_r, dt_f, rise_missing, fall_missing,
                      dco.phase_at(reference_s + self.offset_s))

    def edges(self, dco, reference_s):
        """dT_R and dT_F straight from the edge times, None where outside the taps."""
        instant = reference_s + self.offset_s
        result = []
        for rising in (True, False):
            elapsed = dco.last_edge_s(instant, rising)
            result.append(None if elapsed is None else quantise(elapsed, self.tap_s))
        return tuple(result)


class Plant:
    """The analog side of the loop: DCO, taps, counter and retimer."""

    def __init__(self, corner, temp_c=None, phase_ui=0.0, offset_hz=0.0, seed=0):
        self.corner = corner
        self.dco = Dco(corner, temp_c, phase_ui, offset_hz)
        self.tdc = Tdc(corner, seed, temp_c)

    def edge(self, reference_s, band, fine, enabled):
        """Switch to new codes at a reference edge and sample the DCO there."""
        self.dco.advance(reference_s, self.dco.frequency(band, fine, enabled))
        return self.tdc.sample(self.dco, reference_s)

    def outputs(self, reference_s, band, fine, enabled):
        """TDC_Q and CNT_Q for the edge, as a logic testbench drives them."""
        sample = self.edge(reference_s, band, fine, enabled)
        return sample.word, sample.count

    def set_temperature(self, temp_c):
        self.dco.temp_c = temp_c
        self.tdc.set_temperature(temp_c)
