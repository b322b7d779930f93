"""TDC post script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc_post  # noqa: E402

SUPPLY = 0.7
PERIOD = 800e-12
LEAD = 300e-12
SAMPLES = 10
TAP = 8e-12
FIRST_TAP = 6e-12
SAMPLE_AT = 25e-12
CURRENT = 0.2e-3
POWER_EDGES = (1.3e-9, 1.8e-9)
POWER_SPIKES = ((1e-3, 50e-12), (0.5e-3, 40e-12))
POWER_MW = (CURRENT + 250e6 * sum(extra * width for extra, width in POWER_SPIKES)) * SUPPLY * 1e3


def tap_delays(coarse_at=20, coarse=14e-12, shorter=None):
    """Crossing time of each tap after the DCO_T edge, for every sample."""
    steps = np.full(tdc_post.TAPS - 1, TAP)
    steps[coarse_at] = coarse
    delays = np.tile(FIRST_TAP + np.concatenate([[0.0], np.cumsum(steps)]), (SAMPLES, 1))
    if shorter is not None:
        delays[shorter] = FIRST_TAP + (delays[shorter] - FIRST_TAP) * 0.9
    return delays


def ramps(time, centres, rising, start_high, width=4e-12):
    """A rail-to-rail wave that changes level at each centre with a linear ramp."""
    wave = np.full(time.shape, SUPPLY if start_high else 0.0)
    for centre, up in zip(centres, rising):
        fraction = np.clip((time - centre) / width + 0.5, 0, 1)
        wave = np.where(time > centre - width / 2, SUPPLY * fraction if up else SUPPLY * (1 - fraction), wave)
    return wave


def write_columns(path, time, columns):
    data = np.empty((time.size, 2 * len(columns)))
    for index, column in enumerate(columns):
        data[:, 2 * index] = time
        data[:, 2 * index + 1] = column
    np.savetxt(path, data, fmt="%.10e")


def make_run(folder, delays=None, sampler_delay=SAMPLE_AT, lags=(0, 0, 0, 0, 0, 0), stop_short=False,
             clock_widths=(4e-12,) * 6):
    """Bench output files for an ideal TDC whose comparators fire sampler_delay after FREF_T."""
    delays = tap_delays() if delays is None else delays
    span = delays[:, -1].max() - delays[:, 0].min()
    margin = span / 8
    slide = (span + 2 * margin) / (SAMPLES - 1)
    fref = LEAD + PERIOD * np.arange(SAMPLES)
    lead = -margin + slide * np.arange(SAMPLES)
    edges = np.append(fref - lead, fref[-1] + PERIOD - (lead[-1] + slide))
    rising = np.arange(edges.size) % 2 == 1
    finish = LEAD + (SAMPLES - 0.1) * PERIOD

    time = np.arange(0, finish + 0.5e-12, 1e-12)
    clock = [ramps(time, edges, rising, True)]
    fref_centres = np.sort(np.concatenate([fref, fref + PERIOD / 2]))
    fref_rising = np.arange(fref_centres.size) % 2 == 0
    clock.append(ramps(time, fref_centres, fref_rising, False))
    clock += [ramps(time, fref_centres + 15e-12 + lag, fref_rising, False, width=width)
              for lag, width in zip(lags, clock_widths)]
    write_columns(folder / "tdc_clock.txt", time, clock)

    lines = []
    for tap in range(tdc_post.TAPS):
        crossings = edges[:SAMPLES] + delays[:, tap]
        level = ramps(time, crossings, rising[:SAMPLES], True, width=3e-12)
        lines.append(2 * level - SUPPLY)
    write_columns(folder / "tdc_taps.txt", time, lines)

    instants = fref + sampler_delay
    reached = edges[:SAMPLES, None] + delays < instants[:, None]
    bits = np.where(reached == rising[:SAMPLES, None], 1, 0)
    grid = np.arange(0, finish + 2.5e-12, 5e-12)
    codes = []
    for tap in range(tdc_post.TAPS):
        held = np.zeros(grid.size)
        for k in range(SAMPLES):
            held[grid > instants[k] + 10e-12] = bits[k, tap] * SUPPLY
        codes.append(held)
    write_columns(folder / "tdc_codes.txt", grid, codes)

    power_time = np.arange(0, 2.05e-9 + 0.25e-12, 0.5e-12)
    supply = np.where(power_time < 400e-12, 5 * CURRENT, CURRENT)
    for start, (extra, width) in zip(POWER_EDGES, POWER_SPIKES):
        supply = supply + np.where((power_time > start + 10e-12) & (power_time < start + 10e-12 + width), extra, 0.0)
    power_fref = ramps(power_time, POWER_EDGES, [True, False], False)
    dco_edges = 200e-12 + np.arange(17) * 111.111e-12
    power_dco = ramps(power_time, dco_edges, np.arange(17) % 2 == 0, False)
    write_columns(folder / "tdc_power.txt", power_time, [supply, power_fref, power_dco])

    end = finish * (0.9 if stop_short else 1)
    (folder / "tdc_plan.txt").write_text(
        f"sweep samples {SAMPLES} stop {finish:.6e} end {end:.6e} supply {SUPPLY}\npower stop 2.05e-9 end 2.05E-09\n")
    return folder


def test_ideal_tdc_figures(tmp_path):
    print("ideal TDC with one 14 ps step")
    figures = tdc_post.measure(make_run(tmp_path))
    assert figures["span_ps"] == pytest.approx(46 * 8 + 14, abs=0.05)
    assert figures["step_ps"] == pytest.approx(14, abs=0.05)
    assert figures["tap_min_ps"] == pytest.approx(8, abs=0.05)
    assert figures["tap_ps"] == pytest.approx((46 * 8 + 14) / 47, abs=0.05)
    assert figures["code_error_taps"] == 0
    assert figures["skew_ps"] == pytest.approx(0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(POWER_MW, rel=2e-3)


def test_offset_sign_and_size(tmp_path):
    print("edge reading between taps 0 and 1 lags FREF_T by about 15 ps")
    figures = tdc_post.measure(make_run(tmp_path))
    expected = (SAMPLE_AT - FIRST_TAP - TAP / 2) * 1e12
    assert figures["offset_ps"] == pytest.approx(expected, abs=3)


def test_falling_edge_sampler_fails_step(tmp_path):
    print("comparators firing half a period late")
    figures = tdc_post.measure(make_run(tmp_path, sampler_delay=PERIOD / 2 + SAMPLE_AT))
    assert figures["step_ps"] > 100
    assert figures["code_error_taps"] > 10


def test_sample_read_late_shows_in_step(tmp_path):
    print("one sample taken 40 ps late")
    late = np.full(SAMPLES, SAMPLE_AT)
    late[5] += 40e-12
    figures = tdc_post.measure(make_run(tmp_path, sampler_delay=late))
    assert figures["code_error_taps"] >= 4
    assert figures["step_ps"] > 30


@pytest.mark.parametrize("coarse_at", [3, 40])
def test_coarsest_step_found_anywhere(tmp_path, coarse_at):
    print(f"coarse step at tap {coarse_at}")
    figures = tdc_post.measure(make_run(tmp_path, delays=tap_delays(coarse_at=coarse_at, coarse=17e-12)))
    assert figures["step_ps"] == pytest.approx(17, abs=0.05)
    assert figures["tap_min_ps"] == pytest.approx(8, abs=0.05)


@pytest.mark.parametrize("shorter", [1, 8])
def test_shortest_span_taken(tmp_path, shorter):
    print(f"sample {shorter} has a line 10 % shorter")
    figures = tdc_post.measure(make_run(tmp_path, delays=tap_delays(shorter=shorter)))
    assert figures["span_ps"] == pytest.approx((46 * 8 + 14) * 0.9, abs=0.05)


@pytest.mark.parametrize("lags", [(0, 0.8e-12, 0, 0, 0, 0), (0, 0, 0, 0, -0.8e-12, 0)])
def test_largest_clock_skew_taken(tmp_path, lags):
    print(f"group clock lags {lags}")
    figures = tdc_post.measure(make_run(tmp_path, lags=lags))
    assert figures["skew_ps"] == pytest.approx(0.8, abs=0.05)


def test_unresolved_output_is_an_error(tmp_path):
    print("one output left at half supply")
    folder = make_run(tmp_path)
    codes = np.loadtxt(folder / "tdc_codes.txt")
    codes[:, 2 * 30 + 1] = SUPPLY / 2
    np.savetxt(folder / "tdc_codes.txt", codes, fmt="%.10e")
    assert tdc_post.measure(folder)["code_error_taps"] > 0


def test_run_stopped_early_raises(tmp_path):
    print("plan says the sweep ended early")
    with pytest.raises(ValueError, match="stopped"):
        tdc_post.measure(make_run(tmp_path, stop_short=True))


def test_truncated_data_raises(tmp_path):
    print("tap data cut short")
    folder = make_run(tmp_path)
    taps = np.loadtxt(folder / "tdc_taps.txt")
    np.savetxt(folder / "tdc_taps.txt", taps[: taps.shape[0] // 2], fmt="%.10e")
    with pytest.raises(ValueError):
        tdc_post.measure(folder)


@pytest.mark.parametrize("name", ["tdc_plan.txt", "tdc_taps.txt", "tdc_codes.txt", "tdc_clock.txt", "tdc_power.txt"])
def test_missing_file_raises(tmp_path, name):
    print(f"without {name}")
    folder = make_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ValueError):
        tdc_post.measure(folder)


@pytest.mark.parametrize("name", ["tdc_plan.txt", "tdc_codes.txt"])
def test_garbled_file_raises(tmp_path, name):
    print(f"garbled {name}")
    folder = make_run(tmp_path)
    text = (folder / name).read_text().split("\n")
    text[1] = text[1].replace("e", "x", 3)
    (folder / name).write_text("\n".join(text))
    with pytest.raises(ValueError):
        tdc_post.measure(folder)


def test_main_exits_non_zero_without_data(tmp_path, monkeypatch):
    print("post script on an empty folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        tdc_post.main()
    assert stopped.value.code not in (0, None)


@pytest.mark.parametrize("slow", [0, 5])
def test_slowest_clock_edge_taken(tmp_path, slow):
    print(f"group clock {slow} rises over 10 ps, the others over 4 ps")
    widths = [4e-12] * 6
    widths[slow] = 10e-12
    figures = tdc_post.measure(make_run(tmp_path, clock_widths=widths))
    assert figures["clock_edge_ps"] == pytest.approx(6.0, abs=0.05)


def test_power_without_a_whole_pulse_raises(tmp_path):
    print("power run with the FREF_T fall cut off")
    folder = make_run(tmp_path)
    data = np.loadtxt(folder / "tdc_power.txt")
    data[data[:, 0] > 1.7e-9, 3] = SUPPLY
    np.savetxt(folder / "tdc_power.txt", data, fmt="%.10e")
    with pytest.raises(ValueError, match="pulse"):
        tdc_post.measure(folder)
