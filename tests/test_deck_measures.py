"""Measurements of the refbuf, outbuf and retimer decks on known edges"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
DCO_PERIOD = 1 / 4.5e9
# Every source of these decks draws 0.7 V into 1 kOhm, so the power figure is 0.49 mW
SUPPLY = ["Vdut VDD 0 pwl(0 0 50p 0.7)", "Rdut VDD 0 1k"]


def control_block(bench):
    """The .control to .endc lines of a product deck, as signoff runs them."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    blocks = re.findall(r"(?ms)^\.control\s*$.*?^\.endc\s*$", text)
    assert len(blocks) == 1, f"{bench}.sp has {len(blocks)} control blocks"
    return blocks[0]


def ps(seconds):
    return f"{seconds * 1e12:.4f}p"


def source(name, node, changes, start=0):
    """A PWL source whose level changes at each (middle of ramp, ramp, new level), from 0 or 1."""
    points = [(0.0, start * VDD)]
    level = start
    for middle, ramp, new in sorted(changes):
        assert new != level, f"{name}: no change at {middle}"
        assert middle - ramp / 2 > points[-1][0], f"{name}: edges overlap at {middle}"
        points += [(middle - ramp / 2, level * VDD), (middle + ramp / 2, new * VDD)]
        level = new
    body = " ".join(f"{ps(time)} {value:g}" for time, value in points)
    words = body.split()
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[index:index + 12]))
    lines.append("+ )")
    return "\n".join(lines)


def clock(rises, high, rise_ramp, fall_ramp):
    """Changes of a clock from its rise times, high time and ramps, either a number or one a cycle."""
    changes = []
    for index, time in enumerate(rises):
        up = rise_ramp[index] if isinstance(rise_ramp, list) else rise_ramp
        down = fall_ramp[index] if isinstance(fall_ramp, list) else fall_ramp
        changes += [(time, up, 1), (time + high, down, 0)]
    return changes


def run_measure(folder, bench, sources, before=""):
    """Run the bench's own control code on the given sources, and return its printed figures."""
    deck = [f"{bench} measurement on known edges", *SUPPLY, *sources, ".options method=trap"]
    if before:
        deck += [".control", before, ".endc"]
    deck += [control_block(bench), ".end"]
    (folder / "measure.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text[-2000:]
    assert "run stopped" not in text, text[-2000:]
    figures = {}
    for name, value in re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", text, re.M):
        assert name not in figures, f"{bench} printed {name} twice"
        figures[name] = float(value)
    return figures, text


def failing(bench, figures):
    """The figures of the bench that miss their rows in pll.toml."""
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    missed = []
    for row in config["spec"]:
        name, _, figure = row["figure"].partition(".")
        if name != bench:
            continue
        value = figures[figure]
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            missed.append(figure)
    return missed


# Reference buffer: FREF_T rises at 0.2 and 4.2 ns and falls at 2.2 ns, FREF_R follows each by its skew
def refbuf_sources(skews, ramps=(5e-12, 5e-12), second_rise=True):
    starts = [0.2e-9, 4.2e-9]
    fref_t = [(starts[0], ramps[0], 1), (2.2e-9, 5e-12, 0), (starts[1], ramps[1], 1)]
    fref_r = [(starts[0] + skews[0], 5e-12, 1), (2.2e-9 + skews[0], 5e-12, 0)]
    if second_rise:
        fref_r.append((starts[1] + skews[1], 5e-12, 1))
    return [source("Vfref_t", "FREF_T", fref_t), source("Vfref_r", "FREF_R", fref_r)]


@pytest.mark.parametrize("first, second, expected", [(45, 58, 58), (58, 45, 58), (42, 57, 42), (57, 42, 42)])
def test_refbuf_skew_is_the_one_farther_from_50_ps(tmp_path, first, second, expected):
    print(f"refbuf: FREF_R {first} and {second} ps after FREF_T, two cycles timed")
    figures, _ = run_measure(tmp_path, "refbuf", refbuf_sources((first * 1e-12, second * 1e-12)),
                             "set timed_cycles = ( 1 2 )")
    assert figures["fref_r_delay_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["fref_t_edge_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.49, rel=1e-3)


@pytest.mark.parametrize("ramps", [(5e-12, 10e-12), (10e-12, 5e-12)])
def test_refbuf_edge_is_the_slower_of_two_cycles(tmp_path, ramps):
    print(f"refbuf: FREF_T ramps of {ramps[0] * 1e12:g} and {ramps[1] * 1e12:g} ps")
    figures, _ = run_measure(tmp_path, "refbuf", refbuf_sources((50e-12, 50e-12), ramps), "set timed_cycles = ( 1 2 )")
    assert figures["fref_t_edge_ps"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(45, 58), (58, 45)])
def test_refbuf_deck_times_the_second_cycle(tmp_path, first, second):
    print(f"refbuf: FREF_R {first} and {second} ps after FREF_T, as the deck times them")
    figures, _ = run_measure(tmp_path, "refbuf", refbuf_sources((first * 1e-12, second * 1e-12)))
    assert figures["fref_r_delay_ps"] == pytest.approx(second, abs=0.01)


def test_refbuf_missing_edge_fails(tmp_path):
    print("refbuf: no FREF_R rise in the second cycle")
    figures, text = run_measure(tmp_path, "refbuf", refbuf_sources((50e-12, 50e-12), second_rise=False),
                                "set timed_cycles = ( 1 2 )")
    assert "an edge is missing" in text
    assert figures["fref_r_delay_ps"] == 0 and figures["fref_t_edge_ps"] == pytest.approx(4000)
    assert sorted(failing("refbuf", figures)) == ["fref_r_delay_ps", "fref_t_edge_ps"]


# Output buffer: CLK_OUT at 4.5 GHz from 150 ps, DCO_O at 50 % from 120 ps
def outbuf_sources(high, rise_ramp, fall_ramp, cycles=22):
    rises = [150e-12 + index * DCO_PERIOD for index in range(cycles)]
    inputs = [120e-12 + index * DCO_PERIOD for index in range(22)]
    return [source("Vclk_out", "CLK_OUT", clock(rises, high, rise_ramp, fall_ramp)),
            source("Vdco_o", "DCO_O", clock(inputs, DCO_PERIOD / 2, 20e-12, 20e-12))]


@pytest.mark.parametrize("rise_ramp, fall_ramp", [(20e-12, 30e-12), (30e-12, 20e-12)])
def test_outbuf_edge_is_the_slower_of_rise_and_fall(tmp_path, rise_ramp, fall_ramp):
    print(f"outbuf: rise over {rise_ramp * 1e12:g} ps, fall over {fall_ramp * 1e12:g} ps, 40 % high")
    figures, _ = run_measure(tmp_path, "outbuf", outbuf_sources(0.4 * DCO_PERIOD, rise_ramp, fall_ramp))
    assert figures["edge_ps"] == pytest.approx(18.0, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.49, rel=1e-3)


@pytest.mark.parametrize("slow", [13, 19])
def test_outbuf_edge_is_the_worst_cycle(tmp_path, slow):
    print(f"outbuf: one rise over 35 ps, in cycle {slow} of the clock")
    ramps = [20e-12] * 22
    ramps[slow] = 35e-12
    figures, _ = run_measure(tmp_path, "outbuf", outbuf_sources(0.6 * DCO_PERIOD, ramps, 20e-12))
    assert figures["edge_ps"] == pytest.approx(21.0, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.01)


def test_outbuf_missing_edge_fails(tmp_path):
    print("outbuf: CLK_OUT stops after its 17th cycle")
    figures, text = run_measure(tmp_path, "outbuf", outbuf_sources(0.5 * DCO_PERIOD, 20e-12, 20e-12, cycles=17))
    assert "an edge is missing" in text
    assert figures["edge_ps"] == pytest.approx(DCO_PERIOD * 1e12, abs=0.01) and figures["duty_pct"] == 0
    assert sorted(failing("outbuf", figures)) == ["duty_pct", "edge_ps"]


# Retimer: 24 FREF_R periods of 4 ns and a 24th of the DCO period; after each FREF_R edge DCO_R
# rises at 50 ps and falls at 150 ps, and CKR and the first flop follow that fall by their own delays
def retimer_sources(ckr_after, first_after, last_edge=48):
    period = 4e-9 + DCO_PERIOD / 24
    edges = []
    for index in range(24):
        edges += [1e-9 + index * period, 3e-9 + index * period]
    fref_r, dco_r, ckr, first = [], [], [], []
    for index, time in enumerate(edges):
        level = 1 - index % 2
        fref_r.append((time, 16e-12, level))
        dco_r += [(time + 50e-12, 10e-12, 1), (time + 150e-12, 10e-12, 0)]
        if index < last_edge:
            ckr.append((time + 150e-12 + ckr_after[index], 10e-12, level))
            first.append((time + 150e-12 + first_after[index], 10e-12, level))
    return [source("Vfref_r", "FREF_R", fref_r), source("Vdco_r", "DCO_R", dco_r),
            source("Vckr", "CKR", ckr),
            ".subckt first_flop VSS", source("Vfirst", "first_out", first).replace(" 0 pwl(", " VSS pwl(", 1),
            ".ends", "Xdut 0 first_flop"]


def delays(base, changes):
    """48 delays in seconds, one an edge (rises even, falls odd), base ps but for {edge: ps}."""
    return [changes.get(index, base) * 1e-12 for index in range(48)]


@pytest.mark.parametrize("worst, second", [(4, 40), (40, 4)])
def test_retimer_delay_is_the_worst_rise_in_either_order(tmp_path, worst, second):
    print(f"retimer: CKR 180 ps after the DCO_R fall at rise {worst // 2 + 1}, 170 ps at rise {second // 2 + 1}")
    ckr = delays(100, {worst: 180, second: 170, 7: 200})
    figures, _ = run_measure(tmp_path, "retimer", retimer_sources(ckr, delays(40, {})))
    # The 200 ps after a fall counts to the resolve figure and not to the delay
    assert figures["ckr_delay_ps"] == pytest.approx(330.0, abs=0.01)
    assert figures["resolve_ps"] == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("late", [2, 45])
def test_retimer_resolve_takes_the_first_flop(tmp_path, late):
    print(f"retimer: first flop 260 ps after the DCO_R fall at edge {late + 1}")
    figures, _ = run_measure(tmp_path, "retimer", retimer_sources(delays(100, {}), delays(40, {late: 260})))
    assert figures["ckr_delay_ps"] == pytest.approx(250.0, abs=0.01)
    assert figures["resolve_ps"] == pytest.approx(260.0, abs=0.01)


def test_retimer_missing_edge_fails(tmp_path):
    print("retimer: CKR and the first flop stop after the 10th FREF_R edge")
    figures, text = run_measure(tmp_path, "retimer", retimer_sources(delays(100, {}), delays(40, {}), last_edge=10))
    assert "not one" in text
    assert figures["ckr_delay_ps"] == pytest.approx(4000) and figures["resolve_ps"] == pytest.approx(4000)
    assert sorted(failing("retimer", figures)) == ["ckr_delay_ps", "resolve_ps"]
