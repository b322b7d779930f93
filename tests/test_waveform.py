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
