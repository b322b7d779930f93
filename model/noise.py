#!/usr/bin/env python3
"""Random jitter estimate of the locked loop"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corner_file  # noqa: E402
import loop  # noqa: E402
import params as p  # noqa: E402

BAND_HZ = (1e4, 1e8)
POINTS = 4001
FCW = 18
REQUIRED = ("run", "f_out_hz", "f_ref_hz", "dco_white", "dco_flicker", "reference_jitter_s", "line_jitter_s",
            "tdc_step_s", "fine_step_hz")
LABELS = {
    "tdc_quantisation": "TDC quantisation",
    "fine_quantisation": "fine-step quantisation",
    "dco": "DCO thermal and flicker",
    "reference_path": "reference buffer and TDC clock",
    "delay_line": "TDC delay line",
}


def log(text):
    print(f"# {text}", flush=True)


def read_sources(path):
    """Noise sources of one corner; every field must be there and a positive finite number."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"noise sources {path}: {error}") from error
    if not isinstance(data, dict):
        raise ValueError(f"noise sources {path}: not a table")
    missing = [name for name in REQUIRED if name not in data]
    if missing:
        raise ValueError(f"noise sources {path}: no {', '.join(missing)}")
    if not isinstance(data["run"], str) or not data["run"]:
        raise ValueError(f"noise sources {path}: no run named")
    for name in REQUIRED[1:]:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"noise sources {path}: {name} = {value!r} is not a number of zero or more")
    for name in ("f_out_hz", "f_ref_hz", "tdc_step_s"):
        if data[name] <= 0:
            raise ValueError(f"noise sources {path}: {name} must be positive")
    return data


def transfers(alpha, rho, gain, f_ref_hz, frequency, latency=1):
    """Low-pass reference-to-output and high-pass DCO-to-output phase transfers."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref_hz)
    open_loop = gain * (alpha + rho * z / (z - 1)) / (z ** latency * (z - 1))
    return open_loop / (1 + open_loop), 1 / (1 + open_loop)


def frequency_grid(band=BAND_HZ, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def rms(frequency, density):
    """Root of the integral of a single-sided density over the grid, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency grid and density do not pair")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a density that is negative or not a number")
    integrand = density * frequency
    return float(np.sqrt(np.sum(np.diff(np.log(frequency)) * (integrand[1:] + integrand[:-1]) / 2)))


def phase_noise_dbc(f_out_hz, time_density):
    """L(f) in dBc/Hz from a single-sided density of excess time (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * f_out_hz) ** 2 * np.asarray(time_density) / 2)


def time_density_from_dbc(f_out_hz, level_dbc):
    """Single-sided density of excess time (s^2/Hz) from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10) / (2 * np.pi * f_out_hz) ** 2


def open_densities(sources, frequency):
    """Each source's excess-time density at the output before the loop acts (s^2/Hz, single-sided).

    Sample-rate sources (quantisation and edge jitter) are white at the reference rate; the DCO's
    white and flicker terms integrate into time; the fine-step error is a held frequency error."""
    f = np.asarray(frequency, dtype=float)
    f_ref = sources["f_ref_hz"]
    f_out = sources["f_out_hz"]
    omega = 2 * np.pi * f
    per_sample = 2.0 / f_ref
    hold = np.sinc(f / f_ref) ** 2
    return {
        "tdc_quantisation": np.full_like(f, sources["tdc_step_s"] ** 2 / 12 * per_sample),
        "reference_path": np.full_like(f, sources["reference_jitter_s"] ** 2 * per_sample),
        "delay_line": np.full_like(f, sources["line_jitter_s"] ** 2 * per_sample),
        "dco": (sources["dco_white"] + sources["dco_flicker"] / f) / omega ** 2,
        "fine_quantisation": sources["fine_step_hz"] ** 2 / 12 * per_sample / f_out ** 2 / omega ** 2 * hold,
    }


REFERENCE_SIDE = ("tdc_quantisation", "reference_path", "delay_line")


def shaped_densities(sources, frequency, alpha, rho, gain):
    low, high = transfers(alpha, rho, gain, sources["f_ref_hz"], frequency)
    shaped = {}
    for name, density in open_densities(sources, frequency).items():
        shaping = low if name in REFERENCE_SIDE else high
        shaped[name] = density * np.abs(shaping) ** 2
    return shaped


def jitter(sources, alpha, rho, gain, band=BAND_HZ):
    """Rms jitter over the band (s) and each source's own rms, with the loop closed."""
    frequency = frequency_grid(band)
    shaped = shaped_densities(sources, frequency, alpha, rho, gain)
    parts = {name: rms(frequency, density) for name, density in shaped.items()}
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts, frequency, shaped


def tracking_gain(corner, log=log):
    """Loop gain against nominal that calibration reaches at FCW 18 in the model."""
    run = loop.cold_start(corner, FCW, 0)
    if not run.logic.status.locked:
        raise RuntimeError(f"the model does not lock at FCW {FCW}, so the loop has no calibrated gain")
    gain = loop.loop_gain(corner, run)
    log(f"FCW {FCW}: calibrated loop gain {gain:.3f} of nominal")
    return gain


def plot(path, sources, frequency, shaped, total_ps, corner_name):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    f_out = sources["f_out_hz"]
    for name, density in shaped.items():
        if np.any(density > 0):
            axes.semilogx(frequency, phase_noise_dbc(f_out, np.maximum(density, 1e-60)), label=LABELS[name])
    total = sum(shaped.values())
    axes.semilogx(frequency, phase_noise_dbc(f_out, total), "k", linewidth=2, label=f"sum, {total_ps:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    run = sources.get("run_name") or sources["run"].split(";")[0]
    axes.set_title(f"Phase noise by source at {corner_name}, {f_out / 1e9:.2f} GHz: an estimate from the\n"
                   f"schematic's ISF and .noise ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random jitter estimate at one corner")
    parser.add_argument("params", help="corner parameter file (JSON)")
    parser.add_argument("sources", help="noise sources of the corner (JSON)")
    parser.add_argument("--plot", type=Path, help="phase noise plot by source (PNG)")
    parser.add_argument("--run-name", help="run named in the plot's title")
    arguments = parser.parse_args(argv)
    began = time.process_time()
    try:
        corner = corner_file.read(arguments.params)
        sources = read_sources(arguments.sources)
        if arguments.run_name:
            sources["run_name"] = arguments.run_name
        gain = tracking_gain(corner)
        tracking = p.GEARS[2]
        alpha, rho = p.from_fixed(tracking.alpha, p.ALPHA_FRAC), p.from_fixed(tracking.rho, p.RHO_FRAC)
        total, parts, frequency, shaped = jitter(sources, alpha, rho, gain)
    except (ValueError, RuntimeError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    log(f"random jitter estimate, {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz at {sources['f_out_hz'] / 1e9:.4f} GHz, "
        f"tracking gear at the calibrated gain")
    for name, value in sorted(parts.items(), key=lambda item: -item[1]):
        log(f"{LABELS[name]}: {value * 1e12:.3f} ps rms, {100 * value ** 2 / total ** 2:.1f} % of the variance")
    if arguments.plot:
        plot(arguments.plot, sources, frequency, shaped, total * 1e12, corner.name)
        log(f"wrote {arguments.plot}")
    log(f"{time.process_time() - began:.1f} CPU-s")
    print(f"jitter_ps = {total * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
