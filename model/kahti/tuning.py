"""Oscillator tuning curves: frequency, swing, band overlap, fine range and K_vco."""

import numpy as np
from scipy.interpolate import PchipInterpolator

from kahti import waves

# band search: clk_mon (VCO / 128) counted over 512 clk_log cycles
SEARCH_COUNT = 256
SEARCH_OFFSET = 2


class TuningError(ValueError):
    """Tuning data that can't give the figure asked for."""


def _differential(time, plus, minus):
    time = np.asarray(time, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if time.ndim != 1 or time.shape != plus.shape or time.shape != minus.shape or time.size < 2:
        raise TuningError("time and nodes must be equal arrays of two or more samples")
    return time, plus - minus


def oscillation(time, plus, minus, start, min_amplitude=0.1):
    """Frequency (Hz) and differential peak amplitude (V) of a tank after `start`.

    Raises TuningError when the differential signal has not settled into an
    oscillation of at least `min_amplitude` after `start`.
    """
    time, diff = _differential(time, plus, minus)
    if not np.all(np.isfinite(diff)):
        raise TuningError("non-finite samples")
    settled = time >= start
    if np.count_nonzero(settled) < 2:
        raise TuningError(f"no samples after {start}")
    amplitude = (diff[settled].max() - diff[settled].min()) / 2
    if amplitude < min_amplitude:
        raise TuningError(f"amplitude {amplitude:.3g} V is below {min_amplitude} V: no oscillation")
    try:
        frequency = waves.frequency(time, diff, 0.5 * (diff[settled].max() + diff[settled].min()), start)
    except waves.WaveformError as error:
        raise TuningError(str(error)) from None
    return frequency, amplitude


def swing_pp(time, plus, minus, start):
    """Differential peak-to-peak swing (V) of plus - minus after `start`."""
    time, diff = _differential(time, plus, minus)
    settled = time >= start
    if np.count_nonzero(settled) < 2 or not np.all(np.isfinite(diff[settled])):
        raise TuningError(f"no finite samples after {start}")
    return float(diff[settled].max() - diff[settled].min())


def _curve(vtune, frequency):
    vtune = np.asarray(vtune, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vtune.ndim != 1 or vtune.shape != frequency.shape or vtune.size < 3:
        raise TuningError("a curve needs equal vectors of three or more points")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
        raise TuningError("non-finite point in a curve")
    if np.any(np.diff(vtune) <= 0):
        raise TuningError("tuning voltages must rise")
    if np.any(frequency <= 0):
        raise TuningError("frequencies must be positive")
    return vtune, frequency, PchipInterpolator(vtune, frequency)


def frequency_at(vtune, frequency, voltage):
    """Frequency on a curve at `voltage`, which must lie inside the swept range."""
    vtune, frequency, curve = _curve(vtune, frequency)
    if not vtune[0] <= voltage <= vtune[-1]:
        raise TuningError(f"{voltage} V is outside the swept {vtune[0]} to {vtune[-1]} V")
    return float(curve(voltage))


def slope_at(vtune, frequency, voltage):
    """Tuning slope (Hz/V) of a curve at `voltage`, signed."""
    vtune, frequency, curve = _curve(vtune, frequency)
    if not vtune[0] <= voltage <= vtune[-1]:
        raise TuningError(f"{voltage} V is outside the swept {vtune[0]} to {vtune[-1]} V")
    return float(curve.derivative()(voltage))


def fine_range_pct(vtune, frequency, v_mid):
    """Frequency span of one band over its sweep, in % of its frequency at v_mid."""
    vtune, frequency, curve = _curve(vtune, frequency)
    middle = frequency_at(vtune, frequency, v_mid)
    return 100.0 * (frequency.max() - frequency.min()) / middle


def band_steps(curves, v_mid):
    """Steps (Hz) between the mid-window frequencies of adjacent bands.

    `curves` is a list of (vtune, frequency) in band order. Every higher band should
    run lower, so each step should be positive; a band that runs above the one before
    it gives a negative step.
    """
    if len(curves) < 2:
        raise TuningError("band steps need two or more bands")
    middles = [frequency_at(v, f, v_mid) for v, f in curves]
    steps = np.array([middles[index] - middles[index + 1] for index in range(len(middles) - 1)])
    if np.any(steps == 0):
        raise TuningError("two adjacent bands share one mid-window frequency")
    return steps


def overlap_pct(curves, v_mid):
    """Smallest overlap of adjacent bands, in % of their band step.

    The overlap of bands k and k + 1 is the top of band k + 1 less the bottom of
    band k; a gap between them gives a negative figure. A band that runs above the
    one before it has a negative step, so its share is negative too.
    """
    steps = band_steps(curves, v_mid)
    shares = []
    for index, step in enumerate(steps):
        upper = np.asarray(curves[index][1], dtype=float)
        lower = np.asarray(curves[index + 1][1], dtype=float)
        shares.append(100.0 * (lower.max() - upper.min()) / step)
    return float(min(shares))


def residual_pct(step_pct, count=SEARCH_COUNT):
    """Largest distance (%) from mid-window that the band search leaves: S/2 plus one count."""
    if not np.isfinite(step_pct) or step_pct <= 0:
        raise TuningError(f"band step {step_pct} % must be positive")
    return step_pct / 2 + 100.0 / count


def kvco_range(vtune, frequency, f_low, f_high, points=401):
    """Smallest and largest |K_vco| (Hz/V) where the curve runs from f_low to f_high.

    Raises TuningError when the curve does not reach both frequencies, because
    the loop can't hold lock there.
    """
    vtune, frequency, curve = _curve(vtune, frequency)
    if not f_low < f_high:
        raise TuningError("f_low must be below f_high")
    if frequency.min() > f_low or frequency.max() < f_high:
        raise TuningError(
            f"curve spans {frequency.min():.6g} to {frequency.max():.6g} Hz, "
            f"not {f_low:.6g} to {f_high:.6g} Hz")
    grid = np.linspace(vtune[0], vtune[-1], points)
    values = curve(grid)
    inside = (values >= f_low) & (values <= f_high)
    if np.count_nonzero(inside) < 2:
        raise TuningError("too few points inside the lock range")
    slopes = np.abs(curve.derivative()(grid[inside]))
    return float(slopes.min()), float(slopes.max())


def search_band(middles, target, offset=SEARCH_OFFSET, count=SEARCH_COUNT):
    """Band code that the binary search keeps, from the mid-window frequency of each band.

    A bit is kept when the count (count cycles at target) reaches count - offset.
    """
    middles = np.asarray(middles, dtype=float)
    bits = int(round(np.log2(middles.size)))
    if middles.size < 2 or 2 ** bits != middles.size or not np.all(np.isfinite(middles)):
        raise TuningError("the search needs 2**n finite band frequencies")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if np.floor(middles[trial] / target * count) >= count - offset:
            code = trial
    return code


def vtune_for(vtune, frequency, target):
    """Tuning voltage at which a monotonic curve reaches `target`.

    Beyond the swept ends the curve is extended along its end slope, so a target
    out of reach gives a voltage outside the sweep.
    """
    vtune, frequency, curve = _curve(vtune, frequency)
    steps = np.diff(frequency)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise TuningError("the curve is not monotonic")
    if frequency[0] > frequency[-1]:
        vtune, frequency = vtune[::-1], frequency[::-1]
    if target < frequency[0]:
        return float(vtune[0] + (target - frequency[0]) * (vtune[1] - vtune[0]) / (frequency[1] - frequency[0]))
    if target > frequency[-1]:
        return float(vtune[-1] + (target - frequency[-1]) * (vtune[-1] - vtune[-2]) / (frequency[-1] - frequency[-2]))
    grid = np.linspace(vtune.min(), vtune.max(), 2001)
    values = curve(grid)
    index = np.argsort(values)
    return float(np.interp(target, values[index], grid[index]))


def headroom(voltage, low, high):
    """Distance (V) from `voltage` to the nearer end of the window; negative outside it."""
    if not low < high or not np.isfinite(voltage):
        raise TuningError("a window needs low < high and a finite voltage")
    return float(min(voltage - low, high - voltage))
