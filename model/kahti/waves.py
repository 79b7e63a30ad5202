"""Waveform files and threshold crossings."""

import os

import numpy as np


class WaveformError(ValueError):
    """A simulator output that can't be read as the waveforms asked for."""


def read_wrdata(path, names=None):
    """Read an ngspice `wrdata` file into {name: (time, value)}.

    ngspice writes one time column before every vector. With `set wr_singlescale` it
    writes a single time column instead; both layouts are accepted. `names` labels the
    vectors in the order they were written; without it they are numbered from 0.
    """
    if os.path.isfile(path) and os.path.getsize(path) == 0:
        raise WaveformError(f"{path}: empty file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.size == 0 or data.shape[0] < 2:
        raise WaveformError(f"{path}: no samples")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite samples")
    columns = data.shape[1]
    count = len(names) if names is not None else None

    # decide the column layout
    if count is not None and columns == count + 1:
        pairs = [(data[:, 0], data[:, 1 + index]) for index in range(count)]
    elif columns % 2 == 0 and (count is None or columns == 2 * count):
        pairs = [(data[:, 2 * index], data[:, 2 * index + 1]) for index in range(columns // 2)]
        if any(not np.array_equal(time, pairs[0][0]) for time, _ in pairs):
            raise WaveformError(f"{path}: time columns disagree")
    else:
        raise WaveformError(f"{path}: {columns} columns for {count} vectors")

    time = pairs[0][0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    labels = names if names is not None else range(len(pairs))
    return {label: pair for label, pair in zip(labels, pairs)}


def crossings(time, value, level, edge="rise"):
    """Times where `value` crosses `level`, linearly interpolated; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two or more samples")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0):
    """Mean frequency from the rising crossings after `start`."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise WaveformError(f"only {edges.size} rising crossings of {level} after {start}")
    return (edges.size - 1) / (edges[-1] - edges[0])
