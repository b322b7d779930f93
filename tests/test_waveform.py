import numpy as np
import pytest

import waveform


def square(frequency, duty, stop, step=0.2e-12, rise=5e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    high = phase < duty
    v = np.where(high, 0.7, 0.0)
    kernel = np.ones(max(1, int(rise / step)))
    v = np.convolve(v, kernel / kernel.size, mode="same")
    return t, v


def test_frequency_known():
    t, v = square(4.5e9, 0.5, 5e-9)
    assert waveform.frequency(t, v, 0.35) == pytest.approx(4.5e9, rel=1e-3)


def test_duty_known_and_not_inverted():
    t, v = square(3.0e9, 0.40, 5e-9)
    assert waveform.duty(t, v, 0.35) == pytest.approx(0.40, abs=0.005)
    assert waveform.duty(t, 0.7 - v, 0.35) == pytest.approx(0.60, abs=0.005)


def test_crossing_direction_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert waveform.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


def test_bad_input_raises():
    with pytest.raises(ValueError):
        waveform.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        waveform.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        waveform.crossings([0.0, np.nan], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        waveform.frequency([0.0, 1.0], [0.0, 1.0], 0.5)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    data = waveform.read_wrdata(path, ["a", "b"])
    assert data["b"][1] == pytest.approx(0.4)
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, ["a"])
    (tmp_path / "bad.txt").write_text("0 0.1\nx y\n")
    with pytest.raises(ValueError):
        waveform.read_wrdata(tmp_path / "bad.txt", ["a"])
    with pytest.raises(ValueError):
        waveform.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_cubic_crossings_beat_linear_on_coarse_samples():
    print("a 4.5 GHz sine sampled every 4 ps, crossings every period from 0")
    t = np.arange(0.0, 1.9e-9, 4e-12)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 4.5e9 * t + 0.3)
    exact = (np.arange(1, 9) - 0.3 / (2 * np.pi)) / 4.5e9
    cubic = waveform.crossings_cubic(t, v, 0.45, rising=True)
    linear = waveform.crossings(t, v, 0.45, rising=True)
    shift = np.arcsin(0.1 / 0.35) / (2 * np.pi * 4.5e9)
    assert cubic == pytest.approx(exact + shift, abs=20e-15)
    assert np.max(np.abs(linear - exact - shift)) > 5 * np.max(np.abs(cubic - exact - shift))


def test_cubic_crossings_direction():
    t = np.linspace(0.0, 3.0, 31)
    v = np.where(t < 1.5, t, 3.0 - t)
    assert waveform.crossings_cubic(t, v, 0.55, rising=True) == pytest.approx([0.55])
    assert waveform.crossings_cubic(t, v, 0.55, rising=False) == pytest.approx([2.45])
