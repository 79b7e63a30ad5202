"""Lock, count, correction and power figures of a closed-loop transient."""

import numpy as np

from .waves import WaveformError


def _edges(name, edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise WaveformError(f"{name}: {edges.size} edges, {least} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{name}: edges must be finite and increasing")
    return edges


def phase_errors(ref_edges, fb_edges):
    """fb minus the nearest ref edge, for every ref edge that has an fb edge within half a period.

    Returns (ref edge times, errors); a positive error means fb lags ref.
    """
    ref = _edges("ref", ref_edges, 2)
    fb = _edges("fb", fb_edges, 1)
    half = 0.5 * np.median(np.diff(ref))
    index = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    before = fb[index - 1] if fb.size > 1 else fb[index]
    after = fb[index]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    error = nearest - ref
    keep = np.abs(error) < half
    return ref[keep], error[keep]


def lock_error(ref_edges, fb_edges, cycles=20):
    """Largest |fb - ref| over the last `cycles` reference edges, in seconds."""
    ref = _edges("ref", ref_edges, cycles)
    times, error = phase_errors(ref, fb_edges)
    last = ref[-cycles:]
    window = np.isin(times, last)
    if np.count_nonzero(window) < cycles:
        raise WaveformError(f"only {np.count_nonzero(window)} of the last {cycles} reference edges have an fb edge within half a period")
    return float(np.max(np.abs(error[window])))


def cycle_count(vco_edges, ref_edges, cycles=10):
    """VCO rising edges in the last `cycles` reference periods, and that count less N * cycles for N = 32."""
    vco = _edges("vco", vco_edges, 2)
    ref = _edges("ref", ref_edges, cycles + 1)
    start, stop = ref[-cycles - 1], ref[-1]
    if vco[0] > start or vco[-1] < stop:
        raise WaveformError("the VCO edges do not span the counting window")
    count = int(np.count_nonzero((vco >= start) & (vco < stop)))
    return count, abs(count - 32 * cycles)


def window_mean(time, value, start, stop):
    """Mean of value between start and stop (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start}..{stop} is outside the run {time[0]}..{time[-1]}")
    if not np.all(np.isfinite(value)):
        raise WaveformError("non-finite samples")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def mean_power(time, current, vdd, start, stop):
    """Mean of vdd * current between start and stop, in watts."""
    return vdd * window_mean(time, current, start, stop)


def first_move(time, vtune, before, after):
    """Sign of the change in vtune's mean from the window `before` to the window `after`: +1, -1 or 0.

    Means over whole windows keep the ripple of each pump pulse out of the sign.
    """
    change = window_mean(time, vtune, *after) - window_mean(time, vtune, *before)
    return int(np.sign(change))


def correction_ok(lag, kvco, move):
    """1 when vtune moved so as to cancel a phase error.

    lag is positive when fb lags ref, so the VCO must speed up; kvco is the sign or value of the
    VCO gain in Hz/V, and move the sign of vtune's first change.
    """
    if lag == 0 or kvco == 0:
        raise ValueError("the preset error and the VCO gain must be non-zero")
    wanted = int(np.sign(lag) * np.sign(kvco))
    return int(move == wanted)


def stage_delay(input_edges, output_edges):
    """Median delay from the latest input edge to each output edge, in seconds.

    Give the input's edges of both directions when either can trigger the stage; the delay
    must be shorter than the spacing of those edges.
    """
    source = _edges("input", input_edges, 2)
    output = _edges("output", output_edges, 1)
    output = output[output > source[0]]
    if output.size == 0:
        raise WaveformError("no output edge follows an input edge")
    latest = source[np.searchsorted(source, output, side="right") - 1]
    return float(np.median(output - latest))
