"""TDC mismatch bench tests"""

import re
from pathlib import Path

import numpy as np
import pytest

import tdc_mismatch
import waveform

ROOT = Path(__file__).resolve().parents[1]
TAPS = tdc_mismatch.TAPS
SUPPLY = 0.7
TAP = 8e-12
SLOPE = 175e-3 / 1e-12


def small_netlist(fins=(1, 4), count=400):
    lines = [".subckt tdc VDD VSS DCO_T FREF_T", "* Delay line"]
    for k in range(count):
        for fin in fins:
            lines.append(f"Nd{fin}x{k} out{k} in{k} VSS VSS nmos_lvt l=20n nfin={fin} delvtrand=0 $ nfin=9 delvtrand=0")
    lines += ["Cw_out0 out0 VSS {cwire*cap_scale}", ".ends tdc"]
    return "\n".join(lines) + "\n"


def offsets_by_fins(offsets):
    found = {}
    for name, value in offsets.items():
        fins = int(re.match(r"nd(\d+)x", name).group(1))
        found.setdefault(fins, []).append(value)
    return {fins: np.array(values) for fins, values in found.items()}


# Netlist rewrite

def test_offsets_scale_with_root_of_fins():
    text, offsets = tdc_mismatch.seeded_netlist(small_netlist(), 3)
    spread = offsets_by_fins(offsets)
    print(f"sigma {spread[1].std() * 1e3:.2f} mV at 1 fin, {spread[4].std() * 1e3:.2f} mV at 4 fins")
    assert spread[1].std() == pytest.approx(0.020, rel=0.12)
    assert spread[4].std() == pytest.approx(0.010, rel=0.12)
    assert abs(spread[1].mean()) < 0.004

    # One standard normal a device, in netlist order
    draws = np.random.default_rng(3).standard_normal(800)
    assert offsets["nd1x0"] == pytest.approx(0.020 * draws[0])
    assert offsets["nd4x0"] == pytest.approx(0.010 * draws[1])
    assert "delvtrand=0 " not in text.split("$")[0]


def test_rewrite_keeps_everything_else():
    original = small_netlist(count=3)
    text, offsets = tdc_mismatch.seeded_netlist(original, 5)
    for before, after in zip(original.splitlines(), text.splitlines()):
        if before.startswith("N"):
            name = before.split()[0].lower()
            assert after == before.replace("nfin=1 delvtrand=0 $", f"nfin=1 delvtrand={offsets[name]:.6e} $").replace(
                "nfin=4 delvtrand=0 $", f"nfin=4 delvtrand={offsets[name]:.6e} $")
            assert after.endswith("$ nfin=9 delvtrand=0")
        else:
            assert after == before


def test_same_seed_same_netlist():
    first, _ = tdc_mismatch.seeded_netlist(small_netlist(count=20), 7)
    again, _ = tdc_mismatch.seeded_netlist(small_netlist(count=20), 7)
    other, _ = tdc_mismatch.seeded_netlist(small_netlist(count=20), 8)
    assert first == again
    assert first != other


@pytest.mark.parametrize("change", [("delvtrand=0 $", "$"), ("delvtrand=0 $", "delvtrand=0.01 $"),
                                    ("nfin=4 ", ""), ("delvtrand=0 $", "delvtrand=0 delvtrand=0 $")])
def test_device_without_literal_zero_fails(change):
    text = small_netlist(count=2).replace(*change, 1)
    with pytest.raises(ValueError):
        tdc_mismatch.seeded_netlist(text, 1)


def test_design_netlist():
    text = tdc_mismatch.tdc_subcircuit((ROOT / "analog/tdc.sp").read_text())
    seeded, offsets = tdc_mismatch.seeded_netlist(text, 1)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    print(f"{len(devices)} devices in tdc")
    assert len(offsets) == len(devices) > 4 * TAPS
    assert "delvtrand=0 " not in seeded

    groups = tdc_mismatch.comparator_groups(seeded)
    assert groups == [i // 8 for i in range(TAPS)]

    comparators = tdc_mismatch.comparator_subcircuit(seeded, 0.35)
    assert not re.search(r"(?m)^Nbuf", comparators)
    assert len(re.findall(r"(?m)^B(tap|mid)\d+ ", comparators)) == 2 * TAPS
    assert "Btap5 tap5 VSS V=0.350000+0.5*v(RAMP)" in comparators
    assert "Bmid5 mid5 VSS V=0.350000-0.5*v(RAMP)" in comparators
    assert len(re.findall(r"(?m)^Nsa\d+ip ", comparators)) == TAPS


def test_netlist_checks_fail():
    text = (ROOT / "analog/tdc.sp").read_text()
    with pytest.raises(ValueError):
        tdc_mismatch.tdc_subcircuit(text.replace(".subckt tdc ", ".subckt other "))
    with pytest.raises(ValueError):
        tdc_mismatch.tdc_subcircuit(text.replace("* Wire loads", "Vbad clk0 VSS 0.7"))
    subcircuit = tdc_mismatch.tdc_subcircuit(text)
    with pytest.raises(ValueError):
        tdc_mismatch.comparator_subcircuit(re.sub(r"(?m)^Nbuf7bn .*\n", "", subcircuit), 0.35)
    with pytest.raises(ValueError):
        tdc_mismatch.comparator_groups(re.sub(r"(?m)^Nsa7t .*\n", "", subcircuit))


# Line run

def tap_times(step_at=None, step=14e-12):
    steps = np.full(TAPS - 1, TAP)
    if step_at is not None:
        steps[step_at] = step
    return np.concatenate([[0.0], np.cumsum(steps)])


def line_data(fall, rise, stop, slope=SLOPE, points=2e-12):
    """tap minus mid for each tap: a falling ramp through zero at fall[i], a rising one at rise[i]."""
    t = np.arange(0, stop + points / 2, points)
    diff, level = {"time": t}, {"time": t}
    for i in range(TAPS):
        down = np.clip(-slope * (t - fall[i]), -SUPPLY, SUPPLY)
        up = np.clip(slope * (t - rise[i]), -SUPPLY, SUPPLY)
        diff[f"line{i}"] = np.where(t < (fall[i] + rise[i]) / 2, down, up)
        level[f"tap{i}"] = np.full(t.shape, 0.3 + 0.001 * i)
    return diff, level


def test_line_edges_known_answer():
    fall = 100e-12 + 0.37e-12 + tap_times(20)
    rise = 211e-12 + 0.81e-12 + tap_times(30, 15e-12)
    diff, level = line_data(fall, rise, 800e-12)
    times, slopes, levels = tdc_mismatch.line_edges(diff, level, 800e-12)
    assert times[0] == pytest.approx(fall, abs=1e-15)
    assert times[1] == pytest.approx(rise, abs=1e-15)
    assert slopes[0] == pytest.approx(np.full(TAPS, -SLOPE))
    assert slopes[1] == pytest.approx(np.full(TAPS, SLOPE))
    assert levels[1, 5] == pytest.approx(0.305)


def test_line_edges_fail():
    fall = 100e-12 + tap_times()
    rise = 211e-12 + tap_times()
    diff, level = line_data(fall, rise, 800e-12)

    # Data that end early, an edge that never reaches the last tap, a tap that crosses twice
    with pytest.raises(ValueError, match="end"):
        tdc_mismatch.line_edges(diff, level, 900e-12)
    short, short_level = line_data(fall, rise, 560e-12)
    with pytest.raises(ValueError):
        tdc_mismatch.line_edges(short, short_level, 560e-12)
    twice = dict(diff)
    twice["line9"] = np.where((diff["time"] > 600e-12) & (diff["time"] < 620e-12), -0.1, diff["line9"])
    with pytest.raises(ValueError, match="tap 9"):
        tdc_mismatch.line_edges(twice, level, 800e-12)
    swapped = dict(diff)
    swapped["line4"], swapped["line5"] = diff["line5"], diff["line4"]
    with pytest.raises(ValueError):
        tdc_mismatch.line_edges(swapped, level, 800e-12)


def test_garbled_line_file_fails(tmp_path):
    path = tmp_path / "line_diff.txt"
    path.write_text("1e-12 0.1 1e-12\n2e-12 0.2 2e-12 0.3\n")
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, ["line0", "line1"])


# Span and step

def test_span_and_step_known_answer():
    effective = np.vstack([tap_times(20, 14e-12), tap_times(30, 11e-12) * 1.01])
    figures = tdc_mismatch.seed_figures(effective)
    assert figures["span_ps"] == pytest.approx(47 * 8 + 6)
    assert figures["step_ps"] == pytest.approx(14)
    assert figures["step_min_ps"] == pytest.approx(8)


def test_offset_widens_step_before_and_narrows_after():
    times = np.vstack([tap_times(), tap_times()])
    slopes = np.vstack([np.full(TAPS, -SLOPE), np.full(TAPS, SLOPE)])
    offsets = np.zeros(TAPS)
    lags = np.zeros(TAPS)

    # A positive offset delays a rising edge's read, and a negative one a falling edge's
    offsets[10] = 0.35
    late = tdc_mismatch.effective_times(times, slopes, offsets, lags)
    steps = np.diff(late, axis=1)
    assert steps[1, 9] == pytest.approx(TAP + 2e-12)
    assert steps[1, 10] == pytest.approx(TAP - 2e-12)
    assert steps[0, 9] == pytest.approx(TAP - 2e-12)
    assert steps[0, 10] == pytest.approx(TAP + 2e-12)
    assert tdc_mismatch.seed_figures(late)["step_ps"] == pytest.approx(10)

    # A late clock reads its tap early on both edges
    offsets[10] = 0.0
    lags[10] = 3e-12
    early = np.diff(tdc_mismatch.effective_times(times, slopes, offsets, lags), axis=1)
    assert early[:, 9] == pytest.approx([TAP - 3e-12] * 2)
    assert early[:, 10] == pytest.approx([TAP + 3e-12] * 2)


def test_worst_over_seeds_in_both_orders():
    first = {"span_ps": 370.0, "step_ps": 9.5}
    second = {"span_ps": 365.0, "step_ps": 8.9}
    third = {"span_ps": 372.0, "step_ps": 10.2}
    for order in ([(1, first), (2, second), (3, third)], [(3, third), (2, second), (1, first)]):
        (span, span_seed), (step, step_seed) = tdc_mismatch.worst(dict(order))
        assert (span, span_seed, step, step_seed) == (365.0, 2, 10.2, 3)


def test_worst_fails_without_figures():
    with pytest.raises(ValueError):
        tdc_mismatch.worst({})
    with pytest.raises(ValueError):
        tdc_mismatch.worst({1: {"span_ps": 370.0, "step_ps": 9.0}, 2: {"span_ps": np.nan, "step_ps": 9.0}})
    with pytest.raises(ValueError):
        tdc_mismatch.worst({1: {"span_ps": 370.0}})


# Comparator run

def comparator_data(offsets, lags, groups, period=tdc_mismatch.PERIOD_S, cycles=tdc_mismatch.CYCLES, points=1e-12):
    """Clock and latch outputs of ideal comparators that read high once the ramp passes their offset."""
    first = tdc_mismatch.CLOCK_FIRST_S
    stop = first + cycles * period
    t = np.arange(0, stop + points / 2, points)
    fref_rises = first + period * np.arange(cycles)
    edge = 4e-12

    def pulses(rises):
        wave = np.zeros(t.shape)
        for rise in rises:
            wave = np.maximum(wave, np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((rise + period / 2 - t) / edge + 0.5, 0, 1))
        return SUPPLY * wave

    ramp_start = first - period / 2
    ramp = np.interp(t, [0, ramp_start, stop], [-tdc_mismatch.RAMP_V, -tdc_mismatch.RAMP_V, tdc_mismatch.RAMP_V])
    clock = {"time": t, "fref": pulses(fref_rises), "ramp": ramp}
    group_lags = {}
    for i, g in enumerate(groups):
        group_lags[g] = lags[i]
    delay = 25e-12
    for g, lag in group_lags.items():
        clock[f"clk{g}"] = pulses(fref_rises + delay + lag)
    outputs = {"time": t}
    for i, g in enumerate(groups):
        samples = fref_rises + delay + group_lags[g]
        high = np.interp(samples, t, ramp) > offsets[i]
        level = np.zeros(t.shape)
        for sample, bit in zip(samples, high):
            level = np.where(t > sample + 30e-12, SUPPLY * bit, level)
        outputs[f"q{i}"] = level
    return clock, outputs


def test_comparator_offsets_known_answer():
    groups = [i // 8 for i in range(TAPS)]
    offsets = np.linspace(-0.06, 0.08, TAPS)
    group_lag = np.array([0.3, -0.2, 0.1, 0.0, -0.5, 0.3]) * 1e-12
    lags = group_lag[groups]
    clock, outputs = comparator_data(offsets, lags, groups)
    found, found_lags = tdc_mismatch.comparator_offsets(clock, outputs, SUPPLY, tdc_mismatch.PERIOD_S, groups)
    step = 2 * tdc_mismatch.RAMP_V / tdc_mismatch.CYCLES
    print(f"largest offset error {np.abs(found - offsets).max() * 1e3:.2f} mV for a {step * 1e3:.1f} mV ramp step")
    assert np.all(np.abs(found - offsets) <= step * 0.55)
    assert found_lags == pytest.approx(lags - group_lag.mean(), abs=0.02e-12)


def test_comparator_offsets_fail():
    groups = [i // 8 for i in range(TAPS)]
    offsets = np.zeros(TAPS)
    lags = np.zeros(TAPS)
    clock, outputs = comparator_data(offsets, lags, groups)

    # An offset beyond the ramp, a latch that flips back, a missing clock cycle
    beyond = offsets.copy()
    beyond[3] = 0.2
    _, stuck = comparator_data(beyond, lags, groups)
    with pytest.raises(ValueError, match="comparator 3"):
        tdc_mismatch.comparator_offsets(clock, stuck, SUPPLY, tdc_mismatch.PERIOD_S, groups)
    back = dict(outputs)
    back["q7"] = np.where(outputs["time"] > outputs["time"][-1] - 0.5 * tdc_mismatch.PERIOD_S - 200e-12, 0.0, outputs["q7"])
    with pytest.raises(ValueError, match="comparator 7"):
        tdc_mismatch.comparator_offsets(clock, back, SUPPLY, tdc_mismatch.PERIOD_S, groups)
    slow = dict(outputs)
    slow["q12"] = np.where(np.abs(outputs["time"] - 1.0e-9) < 50e-12, 0.5 * SUPPLY, outputs["q12"])
    with pytest.raises(ValueError, match="comparator 12 has not settled"):
        tdc_mismatch.comparator_offsets(clock, slow, SUPPLY, tdc_mismatch.PERIOD_S, groups)
    short_clock, short_outputs = comparator_data(offsets, lags, groups, cycles=tdc_mismatch.CYCLES - 1)
    with pytest.raises(ValueError, match="FREF_T"):
        tdc_mismatch.comparator_offsets(short_clock, short_outputs, SUPPLY, tdc_mismatch.PERIOD_S, groups)


# Run output

def test_stop_time_check():
    assert tdc_mismatch.check_stop("...\n# stop_time 7.5E-10\n", 7.5e-10, "line") == pytest.approx(7.5e-10)
    for text in ("No. of Data Rows : 394\n", "# stop_time 7.2E-10\n", "# stop_time nan-ish\n"):
        with pytest.raises(RuntimeError):
            tdc_mismatch.check_stop(text, 7.5e-10, "line")


def test_early_stop_fails(tmp_path, monkeypatch):
    deck = tmp_path / "line.sp"
    deck.write_text("* deck\n")

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("No. of Data Rows : 300\n# stop_time 5.0E-10\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(tdc_mismatch.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="stopped"):
        tdc_mismatch.ngspice(deck, 7.5e-10)


def test_line_stop_after():
    assert tdc_mismatch.line_stop_after(550.2e-12, 171e-12) == pytest.approx(591e-12)
    assert tdc_mismatch.line_stop_after(900e-12, 171e-12) == pytest.approx(973e-12)
