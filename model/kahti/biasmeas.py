"""Bias block measurements: tagged operating points, settling and start-up release."""

import math

import numpy as np


class BiasError(ValueError):
    """A bias run that can't be read or judged."""


def read_tagged(text, tag, names):
    """{name: value} from ngspice lines `TAG name value`; every name must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] != tag:
            continue
        name, value = words[1], words[2]
        if name in found:
            raise BiasError(f"{tag} {name} appears twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BiasError(f"{tag} {name}: {value!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise BiasError(f"{tag} {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BiasError(f"{tag} lacks " + ", ".join(missing))
    return {name: found[name] for name in names}


def settle_error_pct(final, reference):
    """Largest |final / reference - 1| in percent over the reference's names, and that name."""
    worst, worst_name = -1.0, None
    for name, expected in reference.items():
        if name not in final:
            raise BiasError(f"no final value for {name}")
        if not expected or not math.isfinite(expected) or not math.isfinite(final[name]):
            raise BiasError(f"{name}: cannot compare {final[name]} with {expected}")
        error = abs(final[name] / expected - 1) * 100
        if error > worst:
            worst, worst_name = error, name
    if worst_name is None:
        raise BiasError("no currents to compare")
    return worst, worst_name


def release_time(time, current, threshold, start):
    """Time from `start` until |current| falls below `threshold` for good.

    Returns 0 when the current is already below the threshold at `start` and stays there,
    and None when it is still above the threshold at the end of the run.
    """
    time = np.asarray(time, dtype=float)
    level = np.abs(np.asarray(current, dtype=float))
    if time.shape != level.shape or time.size < 2:
        raise BiasError("time and current must be equal arrays of two or more samples")
    if not np.all(np.isfinite(level)) or np.any(np.diff(time) < 0):
        raise BiasError("the current is not a finite, time-ordered waveform")
    if not time[0] <= start < time[-1]:
        raise BiasError(f"start {start:.4g} s lies outside the run")
    if threshold <= 0:
        raise BiasError("the threshold must be positive")

    # find the last sample above the threshold after start
    after = time >= start
    above = np.nonzero(after & (level >= threshold))[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last == time.size - 1:
        return None

    # interpolate the final downward crossing
    t0, t1, v0, v1 = time[last], time[last + 1], level[last], level[last + 1]
    crossing = t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)
    return max(crossing - start, 0.0)


def final_values(waves, names, window):
    """Mean of each named waveform over the last `window` seconds of its run."""
    values = {}
    for name in names:
        if name not in waves:
            raise BiasError(f"no waveform {name}")
        time, value = waves[name]
        keep = time >= time[-1] - window
        if np.count_nonzero(keep) < 2:
            raise BiasError(f"{name}: fewer than two samples in the last {window:.3g} s")
        values[name] = float(np.mean(value[keep]))
    return values

