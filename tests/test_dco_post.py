"""DCO post script tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import dco_post  # noqa: E402


def spans(centre, width):
    centre = np.asarray(centre, dtype=float)
    width = np.broadcast_to(np.asarray(width, dtype=float), centre.shape)
    return centre + width / 2, centre - width / 2


def test_overlap_known_answer():
    # 100 MHz spacing and 140 MHz bands overlap by 40 MHz
    f_off, f_on = spans([4.6e9, 4.5e9, 4.4e9, 4.3e9], 140e6)
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert share == pytest.approx(40.0, abs=1e-6)


def test_overlap_picks_least_pair_in_both_orders():
    centre = np.array([4.6e9, 4.5e9, 4.4e9, 4.3e9])
    width = np.array([140e6, 140e6, 140e6, 110e6])
    f_off, f_on = spans(centre, width)
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert share == pytest.approx(25.0, abs=1e-6)
    assert (upper, lower) == (2, 3)

    # Same bands with the code order reversed
    share, upper, lower = dco_post.overlap(f_off[::-1], f_on[::-1])
    assert share == pytest.approx(25.0, abs=1e-6)
    assert (upper, lower) == (1, 0)


def test_overlap_gap_shows_negative():
    f_off, f_on = spans([4.0e9, 3.8e9], 150e6)
    share, _, _ = dco_post.overlap(f_off, f_on)
    assert share == pytest.approx(-25.0, abs=1e-6)


def test_overlap_ignores_pairs_outside_range():
    # The gaps above 4.52 GHz lie outside 3.0 to 4.5 GHz and must not count
    f_off, f_on = spans([5.6e9, 5.4e9, 4.45e9, 4.35e9], [100e6, 100e6, 140e6, 140e6])
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert (upper, lower) == (2, 3)
    assert share == pytest.approx(40.0, abs=1e-6)


def test_overlap_counts_pair_straddling_range_edge():
    # Band 0 lies wholly above 4.5 GHz, but its gap to band 1 contains 4.5 GHz
    f_off, f_on = spans([4.6e9, 4.45e9], [60e6, 60e6])
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert (upper, lower) == (0, 1)
    assert share < 0


def test_overlap_orders_bands_by_frequency():
    # Codes 1 and 2 are swapped in frequency
    f_off, f_on = spans([4.6e9, 4.4e9, 4.5e9, 4.3e9], 140e6)
    share, upper, lower = dco_post.overlap(f_off, f_on)
    assert share == pytest.approx(40.0, abs=1e-6)


def test_overlap_rejects_swapped_fine_limits():
    f_off, f_on = spans([4.6e9, 4.5e9], 140e6)
    with pytest.raises(ValueError):
        dco_post.overlap(f_on, f_off)


def test_nearest_in_both_orders():
    values = np.array([4.9e9, 4.6e9, 4.45e9, 4.2e9])
    assert dco_post.nearest(values, 4.5e9) == 2
    assert dco_post.nearest(values[::-1], 4.5e9) == 1
    with pytest.raises(ValueError):
        dco_post.nearest([], 4.5e9)


def test_band_step_known_answer():
    centre = 5e9 - 80e6 * np.arange(10)
    f_off, f_on = spans(centre, 140e6)
    assert dco_post.band_step(f_off, f_on, 4) == pytest.approx(80e6)
    assert dco_post.band_step(f_off, f_on, 0) == pytest.approx(80e6)
    assert dco_post.band_step(f_off, f_on, 9) == pytest.approx(80e6)


def test_fine_steps_in_both_orders():
    frequency = 4.5e9 - 2e6 * np.arange(64)
    frequency[40:] -= 0.7e6
    largest, span, steps = dco_post.fine_steps(frequency)
    assert largest == pytest.approx(2.7e6)
    assert span == pytest.approx(126.7e6)
    largest, span, _ = dco_post.fine_steps(frequency[::-1])
    assert largest == pytest.approx(2.7e6)
    assert span == pytest.approx(-126.7e6)


def square(t, period, high, delay=0.0, edge=5e-12, vdd=0.7):
    """A trapezoid clock that rises at delay + k period and stays high for high * period."""
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high * period) / edge, 0, 1)
    return vdd * (rising - falling) * (t >= delay)


def test_cycle_duty_known_answer():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = square(t, 222e-12, 0.40, delay=20e-12)
    shares = dco_post.cycle_duty(t, v, 0.35, 0.0)
    assert np.allclose(shares, 0.40, atol=1e-3)


def test_supply_power_sign_and_size():
    t = np.linspace(0, 1e-9, 101)
    current = np.full_like(t, -1e-3)
    supply = np.full_like(t, 0.7)
    assert dco_post.supply_power(t, current, supply, 0.2e-9, 0.8e-9) == pytest.approx(0.7e-3)


def test_startup_known_delay():
    t = np.arange(0, 1e-9, 0.5e-12)
    enable = 0.7 * np.clip((t - 90e-12) / 20e-12, 0, 1)
    out = 0.7 - 0.7 * np.clip((t - 125e-12) / 10e-12, 0, 1)
    assert dco_post.startup(t, enable, out, 0.35) == pytest.approx(30e-12, abs=0.1e-12)


def write_table(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def make_run(folder, stop_early=False):
    """A run folder with the four files the deck writes, for a DCO with known figures."""
    codes = np.arange(dco_post.BANDS)
    centre = 6.0e9 - 25e6 * codes
    f_off, f_on = spans(centre, 140e6)
    end = np.full(codes.shape, 1e-9)
    stop = end.copy()
    if stop_early:
        end[5] = 0.5e-9
    cycles = np.full(codes.shape, 2.0)
    write_table(os.path.join(folder, "dco_bands.txt"), dco_post.BAND_COLUMNS,
                np.column_stack([codes, f_off, f_on, stop, end, cycles, stop, end, cycles]))

    best = int(np.argmin(np.abs(centre - 4.5e9)))
    fines = np.arange(dco_post.FINES)
    frequency = f_off[best] - 140e6 / 63 * fines
    write_table(os.path.join(folder, "dco_fine.txt"), dco_post.FINE_COLUMNS,
                np.column_stack([fines, np.full(fines.shape, best), frequency,
                                 np.full(fines.shape, 1e-9), np.full(fines.shape, 1e-9), np.full(fines.shape, 4.0)]))

    write_table(os.path.join(folder, "dco_final.txt"), dco_post.FINAL_COLUMNS, [[0, best, 30, 4e-9, 4e-9]])
    t = np.arange(0, 4e-9 + 0.25e-12, 0.5e-12)
    enable = 0.7 * np.clip((t - 20e-12) / 10e-12, 0, 1)
    out = square(t, 1 / 4.5e9, 0.49, delay=60e-12)
    current = np.full_like(t, -0.5e-3)
    supply = np.full_like(t, 0.7)
    columns = [t, enable, t, out, t, current, t, supply]
    np.savetxt(os.path.join(folder, "dco_wave.txt"), np.column_stack(columns))
    return best


def test_figures_end_to_end(tmp_path):
    best = make_run(tmp_path)
    values, notes = dco_post.figures(str(tmp_path))
    found = dict(values)
    assert found["fmax_ghz"] == pytest.approx(6.07)
    assert found["fmin_ghz"] == pytest.approx(6.0 - 0.025 * 127 - 0.07)
    assert found["overlap_pct"] == pytest.approx(460.0)
    assert found["kband_mhz"] == pytest.approx(25.0)
    assert found["fine_range_mhz"] == pytest.approx(140.0)
    assert found["fine_step_mhz"] == pytest.approx(140 / 63)
    assert found["duty_pct"] == pytest.approx(49.0, abs=0.1)
    assert found["duty_error_pct"] == pytest.approx(1.0, abs=0.1)
    assert found["power_mw"] == pytest.approx(0.35)
    assert found["startup_ps"] == pytest.approx(60 - 25 + 2.5, abs=0.2)
    assert any(f"band {best}" in note for note in notes)


def test_missing_table_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    os.remove(tmp_path / "dco_fine.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        dco_post.main()
    assert stop.value.code != 0


def test_short_table_fails(tmp_path):
    make_run(tmp_path)
    lines = open(tmp_path / "dco_bands.txt").read().splitlines()
    open(tmp_path / "dco_bands.txt", "w").write("\n".join(lines[:-3]) + "\n")
    with pytest.raises(ValueError, match="rows"):
        dco_post.figures(str(tmp_path))


def test_garbled_line_fails(tmp_path):
    make_run(tmp_path)
    lines = open(tmp_path / "dco_bands.txt").read().splitlines()
    lines[7] = lines[7].replace("e+09", "e+0x", 1)
    open(tmp_path / "dco_bands.txt", "w").write("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="parse"):
        dco_post.figures(str(tmp_path))


def test_wrong_header_fails(tmp_path):
    make_run(tmp_path)
    text = open(tmp_path / "dco_bands.txt").read().replace("f_off_hz f_on_hz", "f_on_hz f_off_hz", 1)
    open(tmp_path / "dco_bands.txt", "w").write(text)
    with pytest.raises(ValueError, match="header"):
        dco_post.figures(str(tmp_path))


def test_run_stopped_early_fails(tmp_path):
    make_run(tmp_path, stop_early=True)
    with pytest.raises(ValueError, match="stopped"):
        dco_post.figures(str(tmp_path))


def test_fine_run_with_few_periods_fails(tmp_path):
    make_run(tmp_path)
    lines = open(tmp_path / "dco_fine.txt").read().splitlines()
    words = lines[20].split()
    words[5] = "3"
    lines[20] = " ".join(words)
    open(tmp_path / "dco_fine.txt", "w").write("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="fine sweep"):
        dco_post.figures(str(tmp_path))


def test_band_without_frequency_fails(tmp_path):
    make_run(tmp_path)
    lines = open(tmp_path / "dco_bands.txt").read().splitlines()
    words = lines[10].split()
    words[5] = "1"
    lines[10] = " ".join(words)
    open(tmp_path / "dco_bands.txt", "w").write("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="periods"):
        dco_post.figures(str(tmp_path))
