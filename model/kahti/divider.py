"""Divider chain measurements: edge frequency, division ratio, duty and chain delay."""

import numpy as np

from kahti.waves import WaveformError, crossings


class DividerError(WaveformError):
    """A divider waveform that does not show the expected division."""


def edges(time, value, level, edge="rise", start=0.0):
    """Crossings of `level` after `start`; edge is rise, fall or both."""
    times = crossings(time, value, level, edge)
    return times[times >= start]


def edge_frequency(times, least=3):
    """Mean frequency from one kind of edge (all rising or all falling)."""
    times = np.asarray(times, dtype=float)
    if times.size < least:
        raise DividerError(f"only {times.size} edges, {least} needed")
    if np.any(np.diff(times) <= 0):
        raise DividerError("edge times are not increasing")
    return (times.size - 1) / (times[-1] - times[0])


def check_ratio(frequency_in, frequency_out, ratio, tolerance=1e-3):
    """Raise unless frequency_in / frequency_out equals ratio within a relative tolerance."""
    if not (frequency_in > 0 and frequency_out > 0):
        raise DividerError(f"frequencies must be positive: {frequency_in}, {frequency_out}")
    measured = frequency_in / frequency_out
    if abs(measured / ratio - 1) > tolerance:
        raise DividerError(f"divides by {measured:.4f}, not {ratio}")
    return measured


def cycle_ratio(input_edges, output_edges):
    """Input edges counted over whole output cycles, per output cycle.

    Exact for a working divider, so it holds to the integer ratio even while the edges
    drift as coupling capacitors settle.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        raise DividerError(f"only {output_edges.size} output edges")
    inside = (input_edges >= output_edges[0]) & (input_edges < output_edges[-1])
    count = np.count_nonzero(inside)
    if count == 0:
        raise DividerError("no input edge inside the output cycles")
    return count / (output_edges.size - 1)


def duty(time, value, level, start=0.0):
    """High time over period, averaged over the whole cycles after `start`."""
    rising = edges(time, value, level, "rise", start)
    falling = edges(time, value, level, "fall", start)
    if rising.size < 2:
        raise DividerError(f"only {rising.size} rising edges after {start}")
    high = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise DividerError(f"{inside.size} falling edges in the cycle at {first:.4g} s")
        high.append((inside[0] - first) / (second - first))
    return float(np.mean(high))


def trace_delay(end, triggers):
    """Delay from the input edge that launched the edge at `end`.

    `triggers` lists, from the output back to the input, the edge times of each stage that
    can launch the next stage's edge. Each step back takes the latest trigger before the
    current edge, so each stage's delay must be shorter than its input period.
    """
    current = float(end)
    for index, times in enumerate(triggers):
        times = np.asarray(times, dtype=float)
        earlier = times[times < current]
        if earlier.size == 0:
            raise DividerError(f"no trigger before {current:.4g} s in stage {index} back from the output")
        current = earlier[-1]
    return float(end) - current
