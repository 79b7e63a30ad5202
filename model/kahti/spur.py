"""Reference spur, pump currents and static phase error from the pump bench's runs."""

import math

import numpy as np

from .lockmeas import phase_errors, window_mean
from .waves import WaveformError, crossings, read_wrdata

LOCK_VECTORS = ["vtune", "iprobe", "up", "dn", "ref", "fb", "ibias", "ipfd", "icp"]
SMOOTHING = (250e-12, 330e-12)


def fourier_amplitude(time, value, frequency, cycles=4, smoothing=SMOOTHING):
    """Peak amplitude of the `frequency` component over the last whole `cycles` periods.

    The drift of an open-loop bench is fitted together with the harmonics, because a
    straight line fitted on its own would take part of the sine with it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise WaveformError("time and value must be equal arrays of eight or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")
    if frequency <= 0 or cycles < 1:
        raise ValueError("frequency and cycles must be positive")

    # take whole periods from the end, and the smoothing windows before them
    step = 1 / frequency / 2000
    lengths = [max(1, int(round(width / step))) for width in smoothing]
    count = 2000 * cycles
    total = count + sum(length - 1 for length in lengths)
    if time[-1] - (total - 1) * step < time[0]:
        raise WaveformError(f"record of {time[-1] - time[0]:.3e} s is shorter than {cycles} periods")

    # resample uniformly, 2000 points a period (finer than the bench's 3 ps step)
    grid = time[-1] - step * np.arange(total)[::-1]
    samples = np.interp(grid, time, value)

    # average out the oscillator's harmonics on vtune
    # Two running means of unrelated lengths leave under 1 % of any tone above 11 GHz. Their
    # gain at the reference frequency is divided out below.
    gain = 1.0
    for length in lengths:
        samples = np.convolve(samples, np.ones(length) / length, mode="valid")
        gain *= abs(np.sin(np.pi * frequency * length * step) / (length * np.sin(np.pi * frequency * step)))

    # fit offset, drift and the first three harmonics together
    phase = 2 * np.pi * frequency * step * np.arange(count)
    columns = [np.ones(count), np.arange(count) / count]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]) / gain)


def drift(time, value, frequency, cycles=4):
    """Change of the period mean from the first to the last of the last `cycles` periods."""
    time = np.asarray(time, dtype=float)
    period = 1.0 / frequency
    end = time[-1]
    first = window_mean(time, value, end - cycles * period, end - (cycles - 1) * period)
    last = window_mean(time, value, end - period, end)
    return last - first


def spur_dbc(kvco, amplitude, reference):
    """Narrowband FM sideband of a sine of `amplitude` volts on the tuning voltage."""
    if kvco <= 0 or reference <= 0:
        raise ValueError("K_vco and the reference frequency must be positive")
    # Below 1 nV the component is solver noise, so a flat record is refused.
    if not amplitude > 1e-9 or not math.isfinite(amplitude):
        raise ValueError(f"ripple amplitude of {amplitude} V is not a measured ripple")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * reference))


def worst(cases):
    """The case with the highest spur, as (name, dBc)."""
    if not cases:
        raise ValueError("no cases to compare")
    name = max(cases, key=lambda key: cases[key])
    return name, cases[name]


def slope(f_minus, f_plus, span):
    """K_vco in Hz/V from the frequencies `span` volts apart; the oscillator must tune up with vtune."""
    if span <= 0:
        raise ValueError("the voltage span must be positive")
    gain = (f_plus - f_minus) / span
    if not gain > 0:
        raise ValueError(f"K_vco of {gain / 1e6:.1f} MHz/V: the frequency must rise with vtune")
    return gain


def mismatch_pct(up, down):
    """Up and down mismatch as a share of their mean, in percent, as a magnitude."""
    if up <= 0 or down <= 0:
        raise ValueError(f"currents must be positive, not {up} and {down}")
    return 100.0 * abs(up - down) / (0.5 * (up + down))


def worst_mismatch_pct(up, down):
    """Largest up and down mismatch over the points of a sweep, in percent."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise ValueError("up and down must be equal, non-empty arrays")
    return max(mismatch_pct(a, b) for a, b in zip(up, down))


def read_static(path):
    """The pump's output voltage and its UP and DN currents from the bench's DC sweep."""
    waves = read_wrdata(path, ["up", "dn"])
    voltage, up = waves["up"]
    down = waves["dn"][1]
    if voltage.size < 3 or np.any(np.diff(voltage) <= 0):
        raise WaveformError(f"{path}: the sweep must hold three or more rising voltages")
    if np.any(up <= 0) or np.any(down <= 0):
        raise WaveformError(f"{path}: UP and DN must both flow out of their probes")
    return voltage, up, down


def window_currents(voltage, up, down, low, middle, high):
    """UP and DN at the window ends and middle, as {up_lo, dn_lo, up_mid, ...}."""
    voltage = np.asarray(voltage, dtype=float)
    if not voltage[0] - 1e-6 <= low < middle < high <= voltage[-1] + 1e-6:
        raise ValueError(f"window {low}..{high} V is not inside the sweep {voltage[0]}..{voltage[-1]} V")
    result = {}
    for name, point in (("lo", low), ("mid", middle), ("hi", high)):
        result[f"up_{name}"] = float(np.interp(point, voltage, up))
        result[f"dn_{name}"] = float(np.interp(point, voltage, down))
    return result


def read_lock(path):
    """The waveforms of a near-lock run, by the names of LOCK_VECTORS."""
    return read_wrdata(path, LOCK_VECTORS)


def net_charge(time, current, cycles, reference):
    """Mean charge a period into the filter over the last whole `cycles` periods, in coulombs."""
    time = np.asarray(time, dtype=float)
    span = cycles / reference
    return window_mean(time, current, time[-1] - span, time[-1]) * span / cycles


def edge_charge(time, ref, fb, current, vdd, first, count, lead=1e-9):
    """Mean fb lag and mean net charge a period for reference edges first to first + count - 1.

    The charge is taken over `count` whole periods from `lead` before the first chosen
    reference edge. A positive lag means fb follows ref. Without `current` the charge is None.
    """
    time = np.asarray(time, dtype=float)
    ref_edges = crossings(time, ref, 0.5 * vdd, "rise")
    fb_edges = crossings(time, fb, 0.5 * vdd, "rise")
    if first < 0 or count < 1 or ref_edges.size < max(first + count, 2):
        raise WaveformError(f"{ref_edges.size} reference edges, {first + count} needed")
    if fb_edges.size == 0:
        raise WaveformError("no fb edges")
    times, lags = phase_errors(ref_edges, fb_edges)
    chosen = ref_edges[first:first + count]
    if not np.all(np.isin(chosen, times)):
        raise WaveformError("a chosen reference edge has no fb edge within half a period")
    lag = float(np.mean(lags[np.isin(times, chosen)]))
    if current is None:
        return lag, None
    start = chosen[0] - lead
    stop = start + count * float(np.median(np.diff(ref_edges)))
    return lag, window_mean(time, current, start, stop) * (stop - start) / count


def zero_charge_lag(first, second):
    """fb lag at which the net charge a period is zero, from two (lag, charge) placements.

    Returns (lag, gain): the straight line through both placements crosses zero at lag, and
    its slope is the detector's gain in amperes. The charge must rise with the fb lag.
    """
    (lag_a, charge_a), (lag_b, charge_b) = first, second
    if abs(lag_b - lag_a) < 1e-13:
        raise ValueError("the two placements must differ in lag")
    gain = (charge_b - charge_a) / (lag_b - lag_a)
    if not gain > 0:
        raise ValueError(f"net charge falls as fb lags ({gain * 1e6:.1f} uA): UP and DN are swapped")
    return lag_a - charge_a / gain, gain


def pulses(time, up, down, level):
    """Widths of the last whole UP pulse and of the DN pulse that overlaps it, and their overlap.

    Returns {"up", "dn", "overlap"} in seconds; the overlap is the reset pulse of the PFD.
    """
    time = np.asarray(time, dtype=float)
    found = {}
    for name, value in (("up", up), ("dn", down)):
        rises = crossings(time, value, level, "rise")
        falls = crossings(time, value, level, "fall")
        pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
        if not pairs:
            raise WaveformError(f"no whole {name} pulse")
        found[name] = pairs
    up_rise, up_fall = found["up"][-1]
    overlapping = [(rise, fall) for rise, fall in found["dn"] if rise < up_fall and fall > up_rise]
    if not overlapping:
        raise WaveformError("no DN pulse overlaps the last UP pulse")
    dn_rise, dn_fall = overlapping[-1]
    return {
        "up": up_fall - up_rise,
        "dn": dn_fall - dn_rise,
        "overlap": min(up_fall, dn_fall) - max(up_rise, dn_rise),
    }


class ChargeCurve:
    """Net charge a period against fb lag, from placements of fb at a series of lags."""

    def __init__(self, lags, charges):
        lags = np.asarray(lags, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if lags.ndim != 1 or lags.shape != charges.shape or lags.size < 4:
            raise WaveformError("the charge curve needs four or more (lag, charge) pairs")
        if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
            raise WaveformError("non-finite lag or charge")
        order = np.argsort(lags)
        self.lags, self.charges = lags[order], charges[order]
        if np.any(np.diff(self.lags) < 1e-12):
            raise WaveformError("two placements lie within 1 ps of each other")

    def lock_lag(self):
        """Lag at which the net charge crosses zero, rising; there must be exactly one crossing."""
        rising = np.nonzero((self.charges[:-1] < 0) & (self.charges[1:] >= 0))[0]
        falling = np.nonzero((self.charges[:-1] >= 0) & (self.charges[1:] < 0))[0]
        if rising.size != 1 or falling.size != 0:
            raise WaveformError(f"the charge crosses zero {rising.size} times upwards and {falling.size} times downwards")
        low = rising[0]
        lag_a, lag_b = self.lags[low], self.lags[low + 1]
        charge_a, charge_b = self.charges[low], self.charges[low + 1]
        return float(lag_a - charge_a * (lag_b - lag_a) / (charge_b - charge_a))

    def slope(self, lag, half_span):
        """Charge a period per second of lag, from the curve `half_span` either side of `lag`."""
        low, high = lag - half_span, lag + half_span
        if half_span <= 0 or low < self.lags[0] or high > self.lags[-1]:
            raise WaveformError(f"{low * 1e12:+.1f} to {high * 1e12:+.1f} ps is not inside the placements")
        return float((np.interp(high, self.lags, self.charges) - np.interp(low, self.lags, self.charges)) / (high - low))

    def end_slopes(self):
        """Slopes between the two outermost placements at each end, as (lowest lags, highest lags)."""
        lags, charges = self.lags, self.charges
        return (float((charges[1] - charges[0]) / (lags[1] - lags[0])),
                float((charges[-1] - charges[-2]) / (lags[-1] - lags[-2])))
