"""Retimer flip and TDC reading tests"""

import numpy as np
import pytest

import retimer_sweep
import skew_parts

TAP = 8e-12
PERIOD = 200e-12


def tdc_text(tails=48, ports="VDD VSS DCO_T FREF_T"):
    """A TDC subcircuit with a two-group clock tree and a tail and two precharge devices a comparator."""
    lines = [f".subckt tdc {ports}", "+ TDC_Q0 TDC_Q1 params: cwire=0.15f",
             "Nclk_p clkb FREF_T VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ root",
             "Nclk_n clkb FREF_T VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ root"]
    for group in range(2):
        lines += [f"Nclk{group}p clk{group} clkb VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0",
                  f"Nclk{group}n clk{group} clkb VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0"]
    for tap in range(tails):
        clock = f"clk{tap // 24}"
        lines += [f"Nsa{tap}t tail{tap} {clock} VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0",
                  f"Nsa{tap}rp setb{tap} {clock} VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0",
                  f"Nsa{tap}rn resetb{tap} {clock} VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0",
                  f"Nsa{tap}ip x{tap} tap{tap} tail{tap} VSS nmos_lvt l=20n nfin=2 delvtrand=0"]
    lines += ["Cw_clkb clkb VSS {cwire*cap_scale}", "Cw_clk0 clk0 VSS {cwire*cap_scale}",
              "Cw_tap0 tap0 VSS {cwire*cap_scale}", ".ends tdc"]
    return "\n".join(lines) + "\n"


# Netlist pieces

def test_subcircuit_joins_continuations_and_stops_ports_at_params():
    ports, body = skew_parts.subcircuit(tdc_text(), "tdc")
    assert ports == ["VDD", "VSS", "DCO_T", "FREF_T", "TDC_Q0", "TDC_Q1"]
    assert body[0].startswith("Nclk_p")


def test_subcircuit_missing_fails():
    with pytest.raises(ValueError):
        skew_parts.subcircuit(tdc_text(), "counter")


def test_transistor_lines_garbled_fail():
    with pytest.raises(ValueError):
        skew_parts.transistors(["Nm1 d g s"])
    with pytest.raises(ValueError):
        skew_parts.transistors(["Nm1 d g s b nmos_lvt l=20n delvtrand=0"])


def test_gate_loads_sum_fins_on_the_right_rail():
    devices = skew_parts.transistors([
        "Na x clk VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0",
        "Nb y clk VSS VSS nmos_lvt l=20n nfin=3 delvtrand=0",
        "Nc z clk VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0",
        "Nd w other VSS VSS nmos_lvt l=20n nfin=7 delvtrand=0"])
    lines = skew_parts.gate_loads(devices, {"clk"}, "load_", lambda net: f"copy_{net}")
    assert len(lines) == 2
    nmos = next(line for line in lines if "nmos_lvt" in line)
    pmos = next(line for line in lines if "pmos_lvt" in line)
    assert nmos.split()[1:5] == ["VSS", "copy_clk", "VSS", "VSS"] and "nfin=5" in nmos
    assert pmos.split()[1:5] == ["VDD", "copy_clk", "VDD", "VDD"] and "nfin=1" in pmos
    with pytest.raises(ValueError):
        skew_parts.gate_loads(devices, {"nothing"}, "load_")


def test_clock_tree_copies_drivers_and_loads_each_group():
    lines, groups = skew_parts.clock_tree(tdc_text())
    assert groups == ["clk0"] * 24 + ["clk1"] * 24
    drivers = [line for line in lines if "copy of the TDC" in line]
    assert len(drivers) == 6
    assert drivers[0].split()[1:3] == ["tdc_copy_clkb", "FREF_T"]
    loads = [line for line in lines if line.startswith("Nclock_load_")]
    # 24 tails of 2 fins and 48 precharge devices of 1 fin on each group
    assert sorted(line.split()[2] + " " + line.split()[7] for line in loads) == [
        "tdc_copy_clk0 nfin=48", "tdc_copy_clk0 nfin=48", "tdc_copy_clk1 nfin=48", "tdc_copy_clk1 nfin=48"]
    assert not any("tap" in line for line in lines)
    assert any(line.startswith("Cw_clk0_copy tdc_copy_clk0 VSS") for line in lines)


def test_clock_tree_without_every_tail_or_with_other_ports_fails():
    with pytest.raises(ValueError):
        skew_parts.clock_tree(tdc_text(tails=47))
    with pytest.raises(ValueError):
        skew_parts.clock_tree(tdc_text(ports="VDD VSS FREF_T DCO_T"))


def test_replace_line_needs_exactly_one_match():
    assert skew_parts.replace_line("a\nxtdc 1\nb\n", r"^xtdc .*$", ["c", "d"]) == "a\nc\nd\nb\n"
    with pytest.raises(ValueError):
        skew_parts.replace_line("a\nb\n", r"^xtdc .*$", ["c"])


# The TDC's reading

def uniform_model(delay):
    return {"period": PERIOD, "rise_delays": 5e-12 + TAP * np.arange(48), "fall_delays": 5e-12 + TAP * np.arange(48),
            "clock_s": np.full(48, 15e-12), "delay_s": delay, "dco_delay": 0.0, "dco_fall_delay": 0.0}


def test_last_edge_bits_known_answer():
    bits = skew_parts.last_edge_bits([5e-12, 15e-12, 25e-12, 35e-12, 45e-12], [10e-12, 30e-12], [20e-12, 40e-12])
    assert list(bits) == [-1, 1, 0, 1, 0]


def test_model_word_reads_the_rise_age_in_taps():
    model = uniform_model(10e-12)
    rises = 100e-12 + PERIOD * np.arange(-5, 5)
    falls = rises + PERIOD / 2
    # the rise 60 ps before FREF_T has run 60 + 25 - 5 ps into the line: taps 0 to 9 are high
    bits = skew_parts.model_word(160e-12, model, rises, falls)
    assert retimer_sweep.decode_word(bits)[0] == 10
    later = skew_parts.model_word(160e-12 + TAP, model, rises, falls)
    assert retimer_sweep.decode_word(later)[0] == 11


def vernier_samples(delay, count=8):
    model = uniform_model(delay)
    rises = 100e-12 + PERIOD * np.arange(40)
    falls = rises + PERIOD / 2
    samples = []
    for index in range(count):
        fref = rises[3 * index + 2] + 40e-12 + index * TAP / count
        clocks = fref + model["clock_s"]
        samples.append((clocks, retimer_sweep.decode_word(skew_parts.model_bits(clocks + delay, model, rises, falls))))
    return samples, skew_parts.arrivals(rises, model["rise_delays"]), skew_parts.arrivals(falls, model["fall_delays"])


def test_fit_delay_finds_the_comparator_delay_in_either_order():
    samples, rise_arrivals, fall_arrivals = vernier_samples(9.3e-12)
    grid = np.arange(-30e-12, 60e-12, 0.02e-12)
    delay, width, error = skew_parts.fit_delay(samples, rise_arrivals, fall_arrivals, grid, 0)
    assert error == 0
    assert width <= TAP / 8 + 0.05e-12
    assert abs(delay - 9.3e-12) <= width / 2 + 0.05e-12
    assert skew_parts.fit_delay(samples[::-1], rise_arrivals, fall_arrivals, grid, 0) == (delay, width, error)


def test_fit_delay_with_mismatched_inputs_fails():
    samples, rise_arrivals, fall_arrivals = vernier_samples(9.3e-12)
    grid = np.arange(-30e-12, 60e-12, 0.02e-12)
    with pytest.raises(ValueError):
        skew_parts.fit_delay(samples, rise_arrivals[:47], fall_arrivals, grid, 0)
    # a delay outside the searched range is not taken from its end
    with pytest.raises(ValueError):
        skew_parts.fit_delay(samples, rise_arrivals, fall_arrivals, np.arange(30e-12, 60e-12, 0.02e-12), 0)


def test_reading_error_counts_taps_and_missing_edges():
    model = uniform_model(10e-12)
    rises = 100e-12 + PERIOD * np.arange(-5, 5)
    bits = skew_parts.model_word(160e-12, model, rises, rises + PERIOD / 2)
    dt_r, dt_f = retimer_sweep.decode_word(bits)
    assert dt_r == 10 and dt_f is not None
    assert skew_parts.reading_error(bits, (10, dt_f), 0) == 0
    assert skew_parts.reading_error(bits, (12, dt_f), 0) == 2
    assert skew_parts.reading_error(bits, (8, dt_f), 0) == 2
    assert skew_parts.reading_error(bits, (10, dt_f + 1), 1) == 1
    assert skew_parts.reading_error(np.ones(48, dtype=int), (10, dt_f), 0) == 48


def test_follow_edges_stops_where_the_edge_is_lost():
    crossings = [np.array([10e-12, 210e-12]), np.array([18e-12, 218e-12]), np.array([400e-12])]
    delays = skew_parts.follow_edges([5e-12, 205e-12], crossings, PERIOD / 2)
    assert np.allclose(delays[:, :2], [[5e-12, 13e-12], [5e-12, 13e-12]])
    assert np.isnan(delays[0, 2]) and np.isnan(delays[1, 2])


def test_quiet_delays_prefer_windows_after_a_pulse():
    starts = [0.0, 1e-9]
    delays = np.array([[10e-12, 20e-12], [12e-12, np.nan]])
    windows = [(0.0, 0.5e-9, 1), (0.9e-9, 1.5e-9, 0)]
    chosen, ranks = skew_parts.quiet_delays(starts, delays, windows)
    assert np.allclose(chosen, [12e-12, 20e-12])
    assert list(ranks) == [0, 1]
    with pytest.raises(ValueError):
        skew_parts.quiet_delays(starts, delays, [(0.9e-9, 1.5e-9, 0)])


# Plans and the flip

def test_tdc_plan_keeps_phases_and_the_search_gap():
    period = 1 / (18 * retimer_sweep.F_REF)
    phases = [10e-12, 12e-12, 200e-12]
    edges, stop = skew_parts.tdc_plan(18, phases)
    assert edges[0] >= skew_parts.TDC_FIRST_S
    assert np.all(np.diff(edges) >= (retimer_sweep.HIGH_PERIODS + retimer_sweep.LOW_PERIODS) * period - 1e-15)
    assert np.allclose(np.mod(edges - retimer_sweep.DCO_START_S, period), phases, atol=1e-15)
    assert stop == pytest.approx(edges[-1] + skew_parts.TDC_TAIL_S)


def test_provisional_bracket_in_either_order():
    rises = 100e-12 + PERIOD * np.arange(20)
    points = []
    for index, age in enumerate([10e-12, 30e-12, 50e-12, 70e-12, 90e-12]):
        fref = rises[2 * index + 1] + age
        named = np.count_nonzero(rises < fref)
        points.append({"fref_t": fref, "counter_rises": named + (1 if age < 60e-12 else 2)})
    run = {"own_rises": rises}
    assert skew_parts.provisional_bracket(points, run) == pytest.approx((50e-12, 70e-12))
    assert skew_parts.provisional_bracket(points[::-1], run) == pytest.approx((50e-12, 70e-12))
    with pytest.raises(ValueError):
        skew_parts.provisional_bracket(points[:2], run)


def test_periodic_edges_follow_the_ring_source():
    model = uniform_model(10e-12) | {"dco_delay": 50e-12, "dco_fall_delay": 45e-12}
    rises, falls = skew_parts.periodic_edges(model, 1e-9)
    assert rises[0] == pytest.approx(retimer_sweep.DCO_START_S + PERIOD / 2 + 50e-12)
    assert np.allclose(np.diff(rises), PERIOD) and falls[0] == pytest.approx(retimer_sweep.DCO_START_S + 45e-12)
    assert rises[-1] < 1e-9


def test_read_flip_garbled_file_fails(tmp_path):
    path = tmp_path / "flip.txt"
    path.write_text("time v(fref_t)\n0 0.1\nnot numbers\n")
    with pytest.raises(ValueError):
        skew_parts.read_flip(path, 0.7, 18, [1e-9], 2e-9)
    with pytest.raises(ValueError):
        skew_parts.read_flip(tmp_path / "missing.txt", 0.7, 18, [1e-9], 2e-9)


def test_longest_run_picks_the_longest_and_the_earliest_of_equals():
    assert skew_parts.longest_run([0, 1, 0, 1, 1, 1, 0, 1, 1]) == (3, 5)
    assert skew_parts.longest_run([1, 1, 1, 0, 0, 1, 0, 1]) == (0, 2)
    assert skew_parts.longest_run([1, 1, 0, 1, 1]) == (0, 1)
    with pytest.raises(ValueError):
        skew_parts.longest_run([0, 0, 0])


def test_stopped_at_reads_the_last_stop_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("# stop_time 1.0E-10\nnoise\n# stop_time 2.5E-10\n")
    assert skew_parts.stopped_at(log) == pytest.approx(2.5e-10)
    log.write_text("no time here\n")
    assert skew_parts.stopped_at(log) == 0.0
    assert skew_parts.stopped_at(tmp_path / "missing.log") == 0.0


# Line taps with FREF_T low and high

def test_high_fraction_known_answer():
    intervals = skew_parts.high_intervals(np.array([100e-12, 400e-12]), np.array([50e-12, 250e-12]), 600e-12)
    assert intervals == [(100e-12, 250e-12), (400e-12, 600e-12)]
    assert skew_parts.high_fraction(0.0, 500e-12, intervals) == pytest.approx(250 / 500)
    assert skew_parts.high_fraction(250e-12, 400e-12, intervals) == 0.0
    with pytest.raises(ValueError):
        skew_parts.high_fraction(300e-12, 300e-12, intervals)


def test_fit_line_parts_the_two_taps():
    fractions = np.array([0.1, 0.3, 0.5, 0.7])
    taps = 8.3e-12 + 0.6e-12 * fractions
    assert skew_parts.fit_line(taps, fractions) == pytest.approx((8.3e-12, 8.9e-12))
    assert skew_parts.fit_line(taps[::-1], fractions[::-1]) == pytest.approx((8.3e-12, 8.9e-12))
    with pytest.raises(ValueError):
        skew_parts.fit_line(taps[:2], fractions[:2])
    with pytest.raises(ValueError):
        skew_parts.fit_line(taps, np.full(4, 0.5))


def test_run_tap_weights_each_rise_by_its_time_with_fref_high():
    model = {"rise_delays": np.full(48, 5e-12), "tap": 8e-12, "tap_low": 8e-12, "tap_high": 9e-12}
    span = 47 * 8e-12
    rises = np.array([200e-12, 1000e-12])
    # the first rise runs wholly with FREF_T high, the second wholly low
    intervals = [(0.0, 200e-12 + 5e-12 + span + 1e-12)]
    assert skew_parts.run_tap(rises, intervals, model, 2e-9) == pytest.approx(8.5e-12)
    # a rise that has not reached tap 47 by the stop is left out
    assert skew_parts.run_tap(rises, intervals, model, 1.2e-9) == pytest.approx(9e-12)
    with pytest.raises(ValueError):
        skew_parts.run_tap(rises, intervals, model, 0.3e-9)
