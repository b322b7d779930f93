"""Corner parameters from the block runs"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner_runs  # noqa: E402
import waveform  # noqa: E402
from corner_runs import TAPS, cumulative_taps, dco_ports, line_times, tdc_line_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import corner as model_corner  # noqa: E402

F_REF = 250e6
BAND_BITS = model_corner.BAND_BITS
CHECK_LIMIT_PCT = 2.0
DRIFT_C = 20.0
TEMP_RANGE_C = (0.0, 100.0)
PARK_S = 20e-9
SETTLE_S = 0.25e-9
WAKE_LIMIT_PCT = 0.1
RAMP_BREAK = 8e-12
RUN_BREAK = 5e-12
SKIP_CYCLES = 0
TIMED_CYCLES = 3
FIRST_EDGE_PERIODS = 1.0


def log(text):
    print(f"# {text}", flush=True)


# Netlist and header

def header_at(text, temp_c):
    """The corner's header with its one .temp line set to another temperature."""
    lines = re.findall(r"^\.temp\s+\S+\s*$", text, re.M | re.I)
    if len(lines) != 1:
        raise ValueError(f"the header has {len(lines)} .temp lines, not one")
    return re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp_c:g}", text, flags=re.M | re.I)


def other_temperature(temp_c):
    """A temperature DRIFT_C away, toward the middle of 0 to 100 C."""
    return temp_c + DRIFT_C if temp_c < 50 else temp_c - DRIFT_C


def far_end(temp_c):
    """The end of 0 to 100 C farther from temp_c."""
    low, high = TEMP_RANGE_C
    return high if temp_c - low < high - temp_c else low


# Fits

def period_of(edges):
    """Least-squares period of evenly spaced edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{edges.size} edges, at least 3 needed")
    spacing = np.diff(edges)
    if np.any(spacing <= 0):
        raise ValueError("edge times do not increase")
    if spacing.max() > 1.02 * spacing.min():
        raise ValueError(f"periods spread from {spacing.min():.4g} to {spacing.max():.4g} s")
    index = np.arange(edges.size)
    return float(np.polyfit(index, edges, 1)[0])


def ring_period(t, v, level, t_start, skip=SKIP_CYCLES, least=TIMED_CYCLES):
    """Period of a running ring from its rising edges after t_start, start-up cycles skipped."""
    edges = waveform.crossings(t, v, level, rising=True)
    edges = edges[edges > t_start][skip:]
    if edges.size < least + 1:
        raise ValueError(f"only {edges.size} rising edges after start-up, {least + 1} needed")
    return period_of(edges)


def ring_period_file(path, level, t_start, stop):
    """ring_period of a wrdata file of one ring node, which must reach stop."""
    wave = waveform.read_wrdata(path, ["ring"])
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise ValueError(f"{path}: data end at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    return ring_period(wave["time"], wave["ring"], level, t_start)


def bit_weights(period_top, periods_alone):
    """Period added by each band bit, from runs with that bit alone switched in."""
    weights = [float(period - period_top) for period in periods_alone]
    if len(weights) != BAND_BITS:
        raise ValueError(f"{len(weights)} band runs, {BAND_BITS} expected")
    low = [k for k, weight in enumerate(weights) if weight <= 0]
    if low:
        raise ValueError(f"band bit {low[0]} does not slow the ring ({weights[low[0]]:.4g} s)")
    return weights


def binary_errors(weights, low=1.5, high=2.5):
    """Bits whose weight is not about twice the one below: (bit, ratio) pairs."""
    return [(k, weights[k] / weights[k - 1]) for k in range(1, len(weights))
            if not low <= weights[k] / weights[k - 1] <= high]


def fine_unit(period_out, period_in, units):
    """Period added by one fine unit, from runs with every unit out and every unit in."""
    if units < 1:
        raise ValueError("no fine units")
    unit = (period_in - period_out) / units
    if not unit > 0:
        raise ValueError(f"switching the fine units in does not slow the ring ({unit:.4g} s a unit)")
    return float(unit)


def temperature_coefficient(frequency, temp_c, frequency_other, temp_other):
    """Relative frequency change per degree."""
    if temp_other == temp_c:
        raise ValueError("the two runs are at the same temperature")
    if not (frequency > 0 and frequency_other > 0):
        raise ValueError("frequencies must be positive")
    return float((frequency_other / frequency - 1) / (temp_other - temp_c))


def tap_coefficient(tap_s, temp_c, tap_other_s, temp_other):
    """Relative change of the tap delays per degree, one least-squares scale over the whole line."""
    if temp_other == temp_c:
        raise ValueError("the two lines are at the same temperature")
    here = np.asarray(tap_s, dtype=float)
    there = np.asarray(tap_other_s, dtype=float)
    if here.shape != there.shape or here.ndim != 1 or here.size < 2:
        raise ValueError(f"tap tables of {here.size} and {there.size} taps do not pair")
    if not (np.all(np.isfinite(here)) and np.all(np.isfinite(there))):
        raise ValueError("a tap delay that is not a finite number")
    if np.any(np.diff(here) <= 0) or np.any(np.diff(there) <= 0):
        raise ValueError("tap delays do not increase")
    scale = float(np.dot(here, there) / np.dot(here, here))
    return (scale - 1) / (temp_other - temp_c)


def band_for(corner, target_hz):
    """Word of the slowest band whose every-fine-out frequency still reaches target_hz."""
    reaching = [band for band in range(2 ** BAND_BITS) if 1 / corner.band_period_s(band) >= target_hz]
    if not reaching:
        raise ValueError(f"no band reaches {target_hz / 1e9:.3f} GHz")
    return max(reaching, key=corner.band_period_s)


def wake_change_pct(frequency_short, frequency_parked, limit=WAKE_LIMIT_PCT):
    """Settled frequency after a standby park against a short park, in percent; raises beyond limit."""
    change = 100 * (frequency_parked / frequency_short - 1)
    if not abs(change) <= limit:
        raise ValueError(f"a {PARK_S * 1e9:g} ns park moves the settled frequency {change:+.3f} %, "
                         f"beyond {limit} %, so short parks do not stand for a wake")
    return change


def check_error_pct(corner, band, fine, measured_hz):
    return 100 * (corner.frequency_hz(band, fine) / measured_hz - 1)


def check_points(corner, limit=CHECK_LIMIT_PCT):
    """Errors of the fit at its check points; raises beyond limit percent."""
    if not corner.checks:
        raise ValueError("no check points")
    errors = []
    for band, fine, measured in corner.checks:
        error = check_error_pct(corner, int(band), int(fine), measured)
        errors.append((int(band), int(fine), measured, error))
    worst = max(errors, key=lambda item: abs(item[3]))
    if not abs(worst[3]) <= limit:
        raise ValueError(f"band {worst[0]} fine {worst[1]}: the fit is {worst[3]:+.2f} % off the "
                         f"measured {worst[2] / 1e9:.4f} GHz, beyond {limit} %")
    return errors


# Decks

def whole_ps(time):
    """A stop time in whole picoseconds, which ngspice's five-digit echo of the last time point keeps."""
    return round(np.ceil(time / 1e-12 - 1e-6)) * 1e-12


def code_lines(band_word, fine_word, bands, fines):
    """Static code pins in the logic's sense, through a logic-like output impedance."""
    band_in = (2 ** bands - 1) - band_word
    fine_in = fines - fine_word
    lines = []
    for name, count, high in (("BAND", bands, lambda k: band_in >> k & 1), ("FINE", fines, lambda k: k < fine_in)):
        for k in range(count):
            level = "{vdd}" if high(k) else "0"
            lines += [f"V{name}{k} {name}{k}_source 0 pwl(0 0 50p {level})",
                      f"R{name}{k} {name}{k}_source {name}{k} 2k",
                      f"Cw_{name}{k} {name}{k} VSS {{0.15f*cap_scale}}"]
    return "\n".join(lines)


def breakpoints(name, start, stop, step):
    """A source whose corners hold the time step near `step` from start to stop."""
    times = np.arange(start, stop + step, step)
    pairs = [f"{time * 1e12:.3f}p 0" for time in times]
    rows = [" ".join(pairs[k:k + 12]) for k in range(0, len(pairs), 12)]
    return f"V{name} {name} 0 pwl(0 0 " + "\n+ ".join(rows) + f")\nR{name} {name} 0 1k"


def dco_pins(bands, fines):
    return " ".join(["VDD VSS DCO_EN"] + [f"BAND{k}" for k in range(bands)] + [f"FINE{k}" for k in range(fines)]
                    + ["DCO_O DCO_C DCO_T DCO_R"])


def dco_loads():
    """The DCO's real loads: output buffer and spine, retimer and counter, the TDC's first buffer."""
    counts = " ".join(f"CNT_Q{k}" for k in range(5))
    return f"""* Output buffer into the clock spine
xoutbuf VDD VSS DCO_O CLK_OUT outbuf
Cspine CLK_OUT VSS {{60f*cap_scale}}

* Retimer and counter, reference held low
Rfref FREF_R VSS 2k
xretimer VDD VSS FREF_R DCO_R CKR retimer
xcounter VDD VSS DCO_C CKR {counts} counter
{chr(10).join(f"Cw_count{k} CNT_Q{k} VSS {{0.15f*cap_scale}}" for k in range(5))}

* TDC input, its first buffer
Ntdc_p1 tdc_mid DCO_T VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ as the delay line's first stage
Ntdc_n1 tdc_mid DCO_T VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ as the delay line's first stage
Ntdc_p2 tdc_tap tdc_mid VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ as the delay line's first stage
Ntdc_n2 tdc_tap tdc_mid VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ as the delay line's first stage
Cw_tdc_mid tdc_mid VSS {{0.15f*cap_scale}}
Cw_tdc_tap tdc_tap VSS {{0.15f*cap_scale}}

* Joining wires
Cw_dco_o DCO_O VSS {{0.15f*cap_scale}}
Cw_dco_c DCO_C VSS {{0.15f*cap_scale}}
Cw_dco_t DCO_T VSS {{0.15f*cap_scale}}
Cw_dco_r DCO_R VSS {{0.15f*cap_scale}}
Cw_fref_r FREF_R VSS {{0.15f*cap_scale}}
Cw_ckr CKR VSS {{0.15f*cap_scale}}"""


def dco_deck(header, cells, bands, fines, band_word, fine_word, period_estimate, data, park=SETTLE_S):
    """DCO at one code with its real loads, parked for `park` before its enable edge."""
    t_on = park + 50e-12
    # The first rising ring edge comes 0.8 to 0.96 periods after the enable edge, and its cycle
    # is already as long as the later ones within the step's jitter, so none is skipped
    stop = whole_ps(t_on + (FIRST_EDGE_PERIODS + SKIP_CYCLES + TIMED_CYCLES) * period_estimate * 1.05)
    pins = dco_pins(bands, fines)
    text = f"""DCO at band {band_word} fine {fine_word}
.include {header}
.include {cells}

* Supply from zero, then parked
Vdd VDD 0 pwl(0 0 50p {{vdd}})
Vss VSS 0 0
Venable enable_source 0 pwl(0 {{vdd}} 50p {{vdd}} {t_on * 1e12:.1f}p {{vdd}} {t_on * 1e12 + 15:.1f}p 0)
Nenable_p DCO_EN enable_source VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ logic-sized driver
Nenable_n DCO_EN enable_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ logic-sized driver
Cw_enable DCO_EN VSS {{0.15f*cap_scale}}
{code_lines(band_word, fine_word, bands, fines)}

* Block under test
xdco {pins} dco

{dco_loads()}

* Steps held short while the supply ramps and once the ring runs
* With no such limit ngspice stopped with a time step too small within 10 ps of the enable edge
* or of the first ring edges. While parked the step may grow to 10 ps. At ss a step of 20 ps or
* more stopped the run about 4 ns in, when the counter's dynamic nodes drifted and switched.
* On the ramp, breakpoints 16 ps apart stopped runs 39 ps in on DCO_EN, while 12 ps held at every
* code of tt, ss and ff.
{breakpoints("ramp", RAMP_BREAK, 120e-12, RAMP_BREAK)}
{breakpoints("run", t_on - 10e-12, stop, RUN_BREAK)}

.tran 1p {stop:.4e} 0 10p uic
.options method=trap rshunt=1e9
.control
run
let last_time = time[length(time) - 1]
echo "# stop_time $&last_time"
wrdata {data} v(xdco.ring3)
.endc
.end
"""
    return text, stop, t_on


# Runs

class Bench:
    """Block runs at one corner, through the corner's header and netlist."""

    def __init__(self):
        self.runner = corner_runs
        self.corner = corner_runs.Corner()
        missing = [name for name in ("SIGNOFF_TEMP", "SIGNOFF_PROCESS") if not os.environ.get(name)]
        if missing:
            raise RuntimeError(f"{', '.join(missing)} not set; run it through signoff")
        self.temp_c = float(os.environ["SIGNOFF_TEMP"])
        self.process = os.environ["SIGNOFF_PROCESS"]
        self.folder = self.corner.folder
        self.cells = corner_runs.cells_file(self.corner)
        self.bands, self.fines = dco_ports(self.cells.read_text())
        self.header_text = self.corner.header.read_text()
        self.runs = 0

    def spice(self, name, text, stop):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        self.runner.ngspice(path, self.folder, stop)
        self.runs += 1

    def header(self, temp_c):
        if temp_c == self.temp_c:
            return self.corner.header
        path = self.folder / f"header_{temp_c:g}c.spice"
        path.write_text(header_at(self.header_text, temp_c))
        return path

    def dco_period(self, band_word, fine_word, period_estimate, temp_c=None, park=SETTLE_S):
        """Settled period at one code; one longer retry when the window held too few edges."""
        temp_c = self.temp_c if temp_c is None else temp_c
        name = f"dco_b{band_word}_f{fine_word}_t{temp_c:g}" + ("_parked" if park != SETTLE_S else "")
        for attempt in range(2):
            text, stop, t_on = dco_deck(self.header(temp_c), self.cells, self.bands, self.fines,
                                        band_word, fine_word, period_estimate, f"{name}.txt", park)
            self.spice(name, text, stop)
            try:
                return ring_period_file(self.folder / f"{name}.txt", self.corner.vdd / 2, t_on, stop)
            except ValueError as error:
                if attempt:
                    raise RuntimeError(f"{name}: {error}") from None
                log(f"{name}: {error}; again with twice the window")
                period_estimate *= 2

    def dco(self):
        """Top period, band bits, fine units, temperature coefficient and check points."""
        fines = self.fines
        top = self.dco_period(2 ** BAND_BITS - 1, fines, 200e-12)
        log(f"every capacitor out: {1 / top / 1e9:.4f} GHz")

        alone = []
        estimate = top
        for k in range(BAND_BITS):
            word = (2 ** BAND_BITS - 1) ^ (1 << k)
            period = self.dco_period(word, fines, estimate)
            alone.append(period)
            log(f"band bit {k} alone: {1 / period / 1e9:.4f} GHz, {(period - top) * 1e12:.3f} ps")
            estimate = top + 2.2 * (period - top)
        weights = bit_weights(top, alone)
        for k, ratio in binary_errors(weights):
            log(f"band bit {k} weighs {ratio:.2f} times bit {k - 1}: the bank is not binary")

        corner = model_corner.Corner(
            name=self.corner.name, process=self.process, vdd=self.corner.vdd, temp_c=self.temp_c,
            run="", kind="schematic", period_top_s=top, band_bit_s=weights, fine_units=fines,
            fine_unit_points=[], temp_coeff_per_c=0.0)

        # Fine bank at the FCW 12 and FCW 18 bands
        points, checks, frequencies = [], [], {}
        for fcw in (18, 12):
            band = band_for(corner, fcw * F_REF)
            period_out = self.dco_period(band, fines, corner.band_period_s(band))
            period_in = self.dco_period(band, 0, period_out * 1.06)
            unit = fine_unit(period_out, period_in, fines)
            points.append([period_out, unit])
            checks += [[band, fines, 1 / period_out], [band, 0, 1 / period_in]]
            frequencies[fcw] = (band, 1 / period_out)
            log(f"FCW {fcw}: band {band}, {1 / period_out / 1e9:.4f} to {1 / period_in / 1e9:.4f} GHz, "
                f"fine unit {unit * 1e15:.2f} fs")
        corner.fine_unit_points = points

        # Middle word, between the two measured fine units
        band = band_for(corner, 15 * F_REF)
        fine = fines // 2
        period = self.dco_period(band, fine, 1 / corner.frequency_hz(band, fine))
        checks.append([band, fine, 1 / period])

        # Wake after a standby, against the same code started 0.25 ns after power-up
        # Every other run starts from a short park, because a 20 ns park at a 10 ps step costs
        # 2,000 points. This run shows that the settled period does not depend on the park.
        band, frequency = frequencies[18]
        period = self.dco_period(band, fines, 1 / frequency, park=PARK_S)
        change = wake_change_pct(frequency, 1 / period)
        log(f"band {band} after a {PARK_S * 1e9:g} ns park: {1 / period / 1e9:.4f} GHz, {change:+.3f} % "
            f"from the run after {SETTLE_S * 1e9:g} ns")

        # Drift toward the middle of the temperature range
        other = other_temperature(self.temp_c)
        period = self.dco_period(band, fines, 1 / frequency, temp_c=other)
        corner.temp_coeff_per_c = temperature_coefficient(frequency, self.temp_c, 1 / period, other)
        log(f"band {band} at {other:g} C: {1 / period / 1e9:.4f} GHz, "
            f"{(1 / period - frequency) / 1e6:+.1f} MHz for {other - self.temp_c:+g} C")

        corner.checks = checks
        return corner

    def tdc_taps(self, temp_c=None):
        """Cumulative tap delays, rise and fall averaged, from one run of the idle line."""
        temp_c = self.temp_c if temp_c is None else temp_c
        name = "tdc_line" if temp_c == self.temp_c else f"tdc_line_t{temp_c:g}"
        text, stop, edges = tdc_line_deck(self.header(temp_c), self.cells, f"{name}.txt")
        self.spice(name, text, stop)
        taps = waveform.read_wrdata(self.folder / f"{name}.txt", [f"line{k}" for k in range(TAPS)])
        tap_s = cumulative_taps(line_times(taps, edges, stop))
        log(f"TDC taps at {temp_c:g} C {tap_s[-1] / (TAPS - 1) * 1e12:.2f} ps mean, span {tap_s[-1] * 1e12:.1f} ps")
        return tap_s

    def tap_drift(self, tap_s):
        """Tap coefficient from a second line run at the far end of the temperature range."""
        other = far_end(self.temp_c)
        coefficient = tap_coefficient(tap_s, self.temp_c, self.tdc_taps(other), other)
        log(f"taps move {coefficient * 1e2 * (other - self.temp_c):+.2f} % from {self.temp_c:g} to {other:g} C")
        return coefficient


def cpu_seconds():
    """CPU time of every simulator run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


SKEW_FIGURES = ("skew_taps", "flip_taps", "retimer_instant_s", "tdc_offset_s")


def find_skew_function():
    """measure() of skew_parts, the split retimer search; raises when it can't be imported."""
    try:
        import skew_parts
    except ImportError as error:
        raise RuntimeError(f"the split retimer search can't be imported ({error}), so SKEW, the flip, the "
                           "retimer instant and the TDC offset can't be measured") from None
    search = getattr(skew_parts, "measure", None)
    if not callable(search):
        raise RuntimeError("skew_parts has no measure(), so SKEW, the flip, the retimer instant and the TDC "
                           "offset can't be measured")
    return search


def skew_figures(found):
    """The retimer sweep's figures that the corner file takes, each checked for a number."""
    values = {}
    for name in SKEW_FIGURES:
        value = found.get(name) if isinstance(found, dict) else None
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"the retimer sweep gave no number for {name}")
        values[name] = float(value)
    return values


def measure():
    """Measure the corner, check the fit, and write corner.json; returns (corner, path)."""
    # Find the retimer search before any run, so a missing one stops the bench at once
    find_skew = find_skew_function()

    bench = Bench()
    log(f"corner {bench.corner.name}: {bench.process}, {bench.corner.vdd} V, {bench.temp_c:g} C, "
        f"{bench.fines} fine units")
    corner = bench.dco()
    corner.tap_s = bench.tdc_taps()
    corner.tap_temp_coeff_per_c = bench.tap_drift(corner.tap_s)
    log(f"{bench.runs} DCO and TDC runs, {cpu_seconds():.0f} CPU-s")

    # Take SKEW, the flip, the retimer instant and the TDC offset from the split retimer search
    values = skew_figures(find_skew(bench.corner, bench.cells, bench.folder))
    log(f"split retimer search: skew {values['skew_taps']:.2f} taps, flip {values['flip_taps']:.2f} taps, "
        f"TDC offset {values['tdc_offset_s'] * 1e12:+.1f} ps")
    for name, value in values.items():
        setattr(corner, name, value)
    sources = ("taps from one rise and one fall down the TDC line, and their temperature coefficient from a "
               f"second line run at {far_end(bench.temp_c):g} C; SKEW, flip, retimer instant and TDC "
               "offset from the split retimer search at FCW 18 (the count's flip without the TDC, and the "
               "TDC's reading from four edges near it)")

    errors = check_points(corner)
    for band, fine, measured, error in errors:
        log(f"check band {band} fine {fine}: {measured / 1e9:.4f} GHz measured, {error:+.3f} % by the fit")
    corner.run = (f"corner_params at {bench.corner.name} ({bench.process}, {bench.corner.vdd:g} V, {bench.temp_c:g} C), "
                  f"schematic blocks in ngspice; {sources}")
    path = bench.folder / "corner.json"
    model_corner.write(corner, path)
    log(f"block runs {cpu_seconds():.0f} CPU-s in all")
    log(f"wrote {path}")
    return corner, path


def main():
    try:
        measure()
    except (RuntimeError, ValueError) as error:
        print(f"corner_params: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
