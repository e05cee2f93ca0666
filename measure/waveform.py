"""Waveforms written by ngspice's wrdata, with one time column (wr_singlescale) and a header (wr_vecnames)."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names, scale="time"):
    """The scale and the named columns of a wrdata file, as {name: array}, with the scale ('time' unless a sweep's
    name is given) among them."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split() if lines else []
    if not header or header[0].lower() != scale:
        raise WaveformError(f"{path}: the first line is not a wrdata header starting with '{scale}'")
    columns = [word.lower() for word in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(values) != len(columns):
            raise WaveformError(f"{path}:{number}: {len(values)} values where the header has {len(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return {name: data[:, columns.index(name.lower())] for name in [scale, *names]}


def resample(time, value, start, stop, points):
    """value on `points` even steps from start (included) to stop (excluded)."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveformError(f"the record {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not covered by the waveform "
                            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns): truncated")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def crossings(time, value, level=0.0, rising=None):
    """Times at which value crosses level, by linear interpolation; rising True or False keeps one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
