"""Corner parameters of the loop model"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

BAND_BITS = 7
TDC_TAPS = 48
COUNTER_BITS = 5
KINDS = ("schematic", "stand-in")
TEMP_SPAN_C = 100.0

# A corner file must carry these, although a corner built in Python at one temperature may leave them at 0
FILE_FIELDS = ("tap_temp_coeff_per_c",)


@dataclass
class Corner:
    """What the block benches measured at one corner, in SI units.

    Codes are the logic's words: a higher BAND or FINE word switches fewer
    capacitors in and runs faster.
    """

    name: str
    process: str
    vdd: float
    temp_c: float
    run: str
    kind: str

    # DCO: period linear in the capacitors switched in
    period_top_s: float
    band_bit_s: list
    fine_units: int
    fine_unit_points: list
    temp_coeff_per_c: float
    checks: list = field(default_factory=list)

    # TDC, retimer and counter
    tap_s: list = field(default_factory=list)
    # Relative change of every tap delay per degree, from the line at both temperatures
    tap_temp_coeff_per_c: float = 0.0
    tdc_offset_s: float = 0.0
    retimer_instant_s: float = 0.0
    skew_taps: float = 0.0
    flip_taps: float = 0.0

    f_ref_hz: float = 250e6

    # Share of the DCO period that DCO_T spends high
    duty_cycle: float = 0.5

    def fine_unit_s(self, period_s):
        """Period added by one fine unit, interpolated in the period of the band."""
        points = sorted(self.fine_unit_points)
        if period_s <= points[0][0]:
            return points[0][1]
        for (p0, u0), (p1, u1) in zip(points, points[1:]):
            if period_s <= p1:
                return u0 + (u1 - u0) * (period_s - p0) / (p1 - p0)
        return points[-1][1]

    def band_period_s(self, band):
        """Period at a band word with every fine unit out."""
        band_in = (~band) & (2 ** BAND_BITS - 1)
        return self.period_top_s + sum(self.band_bit_s[k] for k in range(BAND_BITS) if band_in >> k & 1)

    def frequency_hz(self, band, fine, temp_c=None):
        """DCO frequency at a band and fine word, and a temperature if given."""
        base = self.band_period_s(band)
        period = base + (self.fine_units - fine) * self.fine_unit_s(base)
        drift = 0.0 if temp_c is None else self.temp_coeff_per_c * (temp_c - self.temp_c)
        return (1.0 + drift) / period

    def tap_mean_s(self):
        return (self.tap_s[-1] - self.tap_s[0]) / (len(self.tap_s) - 1)

    def tap_scale(self, temp_c=None):
        """Tap delays at a temperature against those at the corner's own."""
        if temp_c is None:
            return 1.0
        return 1.0 + self.tap_temp_coeff_per_c * (temp_c - self.temp_c)

    def check(self):
        """Refuse a parameter set that no bench could have measured."""
        problems = []
        if self.kind not in KINDS:
            problems.append(f"kind '{self.kind}' is not one of {KINDS}")
        if not self.run:
            problems.append("no run named")
        if len(self.band_bit_s) != BAND_BITS:
            problems.append(f"{len(self.band_bit_s)} band bits, {BAND_BITS} expected")
        if len(self.tap_s) != TDC_TAPS:
            problems.append(f"{len(self.tap_s)} tap delays, {TDC_TAPS} expected")
        elif any(b <= a for a, b in zip(self.tap_s, self.tap_s[1:])):
            problems.append("tap delays do not increase")
        if not self.fine_unit_points:
            problems.append("no fine unit measured")
        numbers = [self.vdd, self.period_top_s, self.temp_coeff_per_c, self.tap_temp_coeff_per_c, self.tdc_offset_s,
                   self.retimer_instant_s, self.skew_taps, self.flip_taps, self.f_ref_hz]
        numbers += list(self.band_bit_s) + list(self.tap_s)
        numbers += [value for point in self.fine_unit_points for value in point]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            problems.append("a figure that is not a finite number")
        elif self.period_top_s <= 0 or min(self.band_bit_s, default=0) <= 0:
            problems.append("periods must be positive")
        elif abs(self.tap_temp_coeff_per_c) * TEMP_SPAN_C >= 0.5:
            problems.append(f"taps that move {self.tap_temp_coeff_per_c * TEMP_SPAN_C:+.0%} over {TEMP_SPAN_C:g} C")
        if self.fine_units < 1:
            problems.append("no fine units")
        if not (isinstance(self.duty_cycle, (int, float)) and 0.3 < self.duty_cycle < 0.7):
            problems.append(f"duty cycle {self.duty_cycle} outside 0.3 to 0.7")
        if problems:
            raise ValueError("corner parameters: " + "; ".join(problems))
        return self


def write(corner, path):
    corner.check()
    Path(path).write_text(json.dumps(asdict(corner), indent=1) + "\n")


def read(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"corner parameters {path}: {error}") from error
    missing = [name for name in FILE_FIELDS if not isinstance(data, dict) or name not in data]
    if missing:
        raise ValueError(f"corner parameters {path}: no {', '.join(missing)}")
    try:
        corner = Corner(**data)
    except TypeError as error:
        raise ValueError(f"corner parameters {path}: {error}") from error
    return corner.check()
