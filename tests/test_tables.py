"""Device table tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tables"))
import sweep  # noqa: E402


def ramps(events, stop=600e-12, step=0.25e-12, edge=8e-12, vdd=0.7):
    """A piecewise-linear waveform whose 50 % crossings fall at the given (time, rising) events."""
    t = np.arange(0.0, stop, step)
    points_t, points_v = [0.0], [0.0 if events[0][1] else vdd]
    for time, rising in events:
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [0.0, vdd] if rising else [vdd, 0.0]
    return t, np.interp(t, points_t, points_v)


# gm/ID

def test_gm_over_id_exponential():
    print("gm/ID of an exponential with 40 mV slope")
    vgs = np.linspace(0.0, 0.3, 61)
    current = 1e-9 * np.exp(vgs / 0.04)
    gm, ratio = sweep.gm_over_id(vgs, current)
    assert ratio == pytest.approx(np.full(vgs.size, 25.0), rel=1e-2)
    assert ratio[1:-1] == pytest.approx(np.full(vgs.size - 2, 25.0), rel=3e-3)
    assert gm == pytest.approx(current / 0.04, rel=1e-2)


def test_gm_over_id_square_law():
    vgs = np.linspace(0.3, 0.7, 81)
    current = 1e-4 * (vgs - 0.2) ** 2
    _, ratio = sweep.gm_over_id(vgs, current)
    assert ratio == pytest.approx(2 / (vgs - 0.2), rel=1e-6)


def test_gm_over_id_bad_input():
    vgs = np.linspace(0.0, 0.3, 11)
    current = np.exp(vgs / 0.04)
    cases = [
        (vgs, current[:-1]),
        (vgs[:2], current[:2]),
        (vgs, np.where(vgs > 0.1, np.nan, current)),
        (vgs[::-1], current),
        (vgs, -current),
        ([], []),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            sweep.gm_over_id(*case)


# Inverter delay

def test_inverter_delays_known():
    print("ramps with 12 ps fall and 20 ps rise delays")
    t, v_in = ramps([(100e-12, True), (300e-12, False)])
    _, v_out = ramps([(112e-12, False), (320e-12, True)])
    tpd, rise, fall = sweep.inverter_delays(t, v_in, v_out, 0.7)
    assert rise == pytest.approx(20e-12, abs=0.01e-12)
    assert fall == pytest.approx(12e-12, abs=0.01e-12)
    assert tpd == pytest.approx(16e-12, abs=0.01e-12)


def test_inverter_delays_averages_edges():
    t, v_in = ramps([(100e-12, True), (250e-12, False), (400e-12, True)])
    _, v_out = ramps([(110e-12, False), (260e-12, True), (414e-12, False)])
    tpd, rise, fall = sweep.inverter_delays(t, v_in, v_out, 0.7)
    assert fall == pytest.approx(12e-12, abs=0.01e-12)
    assert rise == pytest.approx(10e-12, abs=0.01e-12)


def test_inverter_delays_bad_input():
    t, v_in = ramps([(100e-12, True), (300e-12, False)])
    _, follower = ramps([(112e-12, True), (320e-12, False)])
    _, late = ramps([(112e-12, False), (320e-12, True)], stop=600e-12)
    t_long, v_long = ramps([(100e-12, True), (300e-12, False), (500e-12, True), (700e-12, False)],
                           stop=1e-9)
    _, lagging = ramps([(350e-12, False), (550e-12, True), (750e-12, False), (950e-12, True)],
                       stop=1e-9)
    with pytest.raises(ValueError):
        sweep.inverter_delays(t_long, v_long, lagging, 0.7)
    cases = [
        (t, v_in, follower, 0.7),
        (t, v_in, np.full(t.size, 0.7), 0.7),
        (t, np.zeros(t.size), late, 0.7),
        (t, v_in[:-1], late, 0.7),
        (t, np.where(t > 200e-12, np.nan, v_in), late, 0.7),
        (t, v_in, late, 0.0),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            sweep.inverter_delays(*case)


# Ring stage delay

def test_ring_stage_delay_known():
    t = np.arange(0.0, 2e-9, 0.25e-12)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 20e9 * t)
    stage, frequency = sweep.ring_stage_delay(t, v, 0.7)
    assert frequency == pytest.approx(20e9, rel=1e-4)
    assert stage == pytest.approx(5e-12, rel=1e-4)


def test_ring_stage_delay_bad_input():
    t = np.arange(0.0, 2e-9, 0.25e-12)
    with pytest.raises(ValueError):
        sweep.ring_stage_delay(t, np.full(t.size, 0.35), 0.7)
    with pytest.raises(ValueError):
        sweep.ring_stage_delay(t[::-1], np.sin(t * 1e11), 0.7)


def test_run_that_stopped_early():
    with pytest.raises(RuntimeError):
        sweep.check_stop(np.array([0.0, 1e-9]), 1.4e-9, "run")
    with pytest.raises(RuntimeError):
        sweep.check_stop(np.array([]), 1.4e-9, "run")
    sweep.check_stop(np.array([0.0, 1.4e-9]), 1.4e-9, "run")


# Committed tables

def test_committed_tables_parse():
    paths = sorted((ROOT / "tables").glob("*.txt"))
    assert len(paths) == 18
    for path in paths:
        lines = path.read_text().splitlines()
        assert lines[0].startswith("# made by python3 tables/sweep.py"), path.name
        columns = lines[1].split()
        assert len(lines) > 3, path.name
        for line in lines[2:]:
            fields = line.split()
            assert len(fields) == len(columns), path.name
            numbers = [float(field) for field in fields if not field[0].isalpha()]
            assert all(np.isfinite(numbers)), path.name


# Kit path

def test_kit_comes_from_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/made/up/root")
    assert sweep.kit() == Path("/made/up/root/asap7")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        sweep.kit()
