"""Waveform measurements"""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or trace that cannot be measured."""


def read_table(path, names):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform table")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty waveform table")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} in the header")

    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: expected {len(header)} columns in at least two rows")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")

    table = {name: data[:, header.index(name)] for name in names}
    table["time"] = data[:, 0]
    return table


def crossings(time, value, level, edge):
    """Times at which value crosses level on the given edge, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge, start, stop):
    """The first crossing inside [start, stop]."""
    found = crossings(time, value, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise WaveError(f"no {edge} through {level:g} between {start:.4g} s and {stop:.4g} s")
    return float(found[0])


def value_at(time, value, when):
    """The trace at a time, interpolated linearly."""
    time = np.asarray(time, float)
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise WaveError(f"time {when} lies outside the trace")
    return np.interp(when, time, value)


def peak(time, value, start, stop):
    """Time and value of the maximum in [start, stop], refined by a parabola through three samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 3:
        raise WaveError(f"fewer than three samples between {start:.4g} s and {stop:.4g} s")
    best = inside[np.argmax(value[inside])]
    if best in (inside[0], inside[-1]):
        return float(time[best]), float(value[best])

    # Fit the parabola on unequal steps
    t = time[best - 1:best + 2]
    v = value[best - 1:best + 2]
    a, b, c = np.polyfit(t - t[1], v, 2)
    if a >= 0:
        return float(time[best]), float(value[best])
    offset = -b / (2 * a)
    return float(t[1] + offset), float(c - b * b / (4 * a))


def average(time, value, start, stop):
    """Mean of the trace over [start, stop] by the trapezoid rule."""
    if stop <= start:
        raise WaveError("the averaging window is empty")
    time, value = np.asarray(time, float), np.asarray(value, float)
    grid = np.unique(np.concatenate([[start, stop], time[(time > start) & (time < stop)]]))
    samples = value_at(time, value, grid)
    return float(np.trapezoid(samples, grid) / (stop - start))
