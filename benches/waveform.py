"""Waveform edges"""

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata file (time, value pairs for each vector) into a dict of arrays."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from error
    if raw.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if raw.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {raw.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"{path}: values that are not numbers")
    data = {"time": raw[:, 0]}
    for index, name in enumerate(names):
        data[name] = raw[:, 2 * index + 1]
    if np.any(np.diff(data["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return data


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value arrays must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("samples that are not numbers")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t, v = _check(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def crossings_cubic(t, v, level, rising=True):
    """Crossing times as crossings() finds them, refined on the cubic through the two samples
    either side of each, where the samples allow."""
    t, v = _check(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in index:
        linear = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
        if i < 1 or i + 2 >= t.size:
            times.append(linear)
            continue
        span = t[i + 1] - t[i]
        x = (t[i - 1:i + 3] - t[i]) / span
        coefficients = np.polyfit(x, v[i - 1:i + 3] - level, 3)
        roots = np.roots(coefficients)
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        times.append(t[i] + inside[0] * span if len(inside) == 1 else linear)
    return np.array(times)


def frequency(t, v, level, skip=1, t_start=None):
    """Mean frequency from rising crossings, dropping the first `skip` edges after t_start."""
    edges = crossings(t, v, level, rising=True)
    if t_start is not None:
        edges = edges[edges >= t_start]
    edges = edges[skip:]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising edges to time")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, skip=1, t_start=None):
    """Mean high fraction over whole periods, from rising and falling crossings."""
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    if t_start is not None:
        rise = rise[rise >= t_start]
    rise = rise[skip:]
    if rise.size < 2:
        raise ValueError("fewer than two rising edges")
    highs = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise ValueError("not exactly one falling edge within a period")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))

