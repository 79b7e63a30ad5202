"""Lock, count, correction and power figures of a closed-loop transient."""

import numpy as np

from .waves import WaveformError, crossings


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


def offset_and_residual(ref_edges, fb_edges, cycles=20):
    """Mean of fb - ref over the last `cycles` reference edges, and the largest distance from that mean."""
    ref = _edges("ref", ref_edges, cycles)
    times, error = phase_errors(ref, fb_edges)
    window = np.isin(times, ref[-cycles:])
    if np.count_nonzero(window) < cycles:
        raise WaveformError(f"only {np.count_nonzero(window)} of the last {cycles} reference edges have an fb edge within half a period")
    mean = float(np.mean(error[window]))
    return mean, float(np.max(np.abs(error[window] - mean)))


def window_drift(time, value, ref_edges, cycles=20):
    """Change of the per-period mean of value from the first to the last of the last `cycles` reference periods."""
    ref = _edges("ref", ref_edges, cycles + 1)
    first = window_mean(time, value, ref[-cycles - 1], ref[-cycles])
    last = window_mean(time, value, ref[-2], ref[-1])
    return last - first


def harmonic_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component of value at `frequency` between start and stop.

    Offset and slope are fitted with the sine and cosine, so a drifting value does not leak into
    the amplitude. The window should hold whole periods.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 8 or not np.all(np.isfinite(value)):
        raise WaveformError("time and value must be equal finite arrays of eight or more samples")
    if not (frequency > 0 and time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start}..{stop} at {frequency} Hz is outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * frequency * (stop - start):
        raise WaveformError("fewer than eight samples a period in the window")

    # resample evenly so that uneven time steps weigh nothing
    count = max(int(40 * frequency * (stop - start)), 64)
    grid = np.linspace(start, stop, count)
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = np.column_stack([np.ones(count), (grid - start) / (stop - start), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(columns, samples, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def cycle_points(time, difference, vtune, current=None):
    """Per-cycle frequency, mean vtune and delivered charge of an oscillator run.

    Cycles run between rising zero crossings of the differential output. vtune is averaged
    over each whole cycle, which removes its ripple at the oscillator's harmonics. The charge
    is the integral of `current` up to each cycle's middle, so charge differences between
    cycles hold no ripple either. Returns (middle times, frequencies, vtune, charge or None).
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if time.shape != difference.shape or time.shape != vtune.shape or time.size < 4:
        raise WaveformError("time, output and vtune must be equal arrays")
    edges = crossings(time, difference, 0.0, "rise")
    if edges.size < 3:
        raise WaveformError(f"the oscillator made {edges.size} rising crossings")

    # integrate and sample at the crossings
    def integral(values):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise WaveformError("a waveform is not finite or not the length of time")
        running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
        return np.interp(edges, time, running)

    spans = np.diff(edges)
    middles = 0.5 * (edges[1:] + edges[:-1])
    levels = np.diff(integral(vtune)) / spans
    charge = None
    if current is not None:
        total = integral(current)
        charge = 0.5 * (total[1:] + total[:-1])
    return middles, 1.0 / spans, levels, charge


def settled_levels(times, values, steps, skip=2e-9, tau=None, drift=False, tau_bounds=(2e-9, 200e-9)):
    """Settled value of each level of a staircase, with one shared exponential time constant.

    `steps` holds the start time of each level and the end of the last. Within level k,
    values after steps[k] + skip are fitted by F_k + A_k exp(-(t - steps[k]) / tau), plus
    D t over the whole run when `drift` is set (a steady leakage into a charge). tau is fitted
    unless given. Returns (F, A, tau, D).
    """
    from scipy.optimize import minimize_scalar

    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if times.shape != values.shape or steps.ndim != 1 or steps.size < 2 or np.any(np.diff(steps) <= skip):
        raise WaveformError("a staircase needs equal samples and rising level times longer than the skip")
    if not np.all(np.isfinite(values)):
        raise WaveformError("a staircase value is not finite")
    levels = steps.size - 1
    rows, which = [], []
    for index, (start, stop) in enumerate(zip(steps[:-1], steps[1:])):
        inside = np.nonzero((times >= start + skip) & (times < stop))[0]
        if inside.size < 6:
            raise WaveformError(f"the level from {start:.3e} s holds {inside.size} samples")
        rows.append(inside)
        which.append(np.full(inside.size, index))
    rows, which = np.concatenate(rows), np.concatenate(which)
    offset = times[rows] - steps[which]
    target = values[rows]

    def solve(tau):
        columns = np.zeros((rows.size, 2 * levels + (1 if drift else 0)))
        columns[np.arange(rows.size), which] = 1.0
        columns[np.arange(rows.size), levels + which] = np.exp(-offset / tau)
        if drift:
            columns[:, -1] = times[rows]
        coefficients, *_ = np.linalg.lstsq(columns, target, rcond=None)
        residual = float(np.sum((columns @ coefficients - target) ** 2))
        slope = float(coefficients[-1]) if drift else 0.0
        return coefficients[:levels], coefficients[levels:2 * levels], residual, slope

    if tau is None:
        best = minimize_scalar(lambda x: solve(np.exp(x))[2], bounds=np.log(tau_bounds), method="bounded",
                               options={"xatol": 1e-4})
        tau = float(np.exp(best.x))
    settled, amplitudes, _, slope = solve(float(tau))
    return settled, amplitudes, float(tau), slope


def largest_gap(first, second, scale):
    """Largest |first - second| over equal-length series, as a percentage of scale."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0 or not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise WaveformError("the series must be equal, finite and not empty")
    if not scale > 0:
        raise WaveformError("the scale must be positive")
    return float(100.0 * np.max(np.abs(first - second)) / scale)


def pump_reach(voltage, up, dn):
    """Lowest output voltage at which DN, and highest at which UP, still gives half its mid-sweep current."""
    voltage = np.asarray(voltage, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if voltage.shape != up.shape or voltage.shape != dn.shape or voltage.size < 3 or np.any(np.diff(voltage) <= 0):
        raise WaveformError("a pump sweep needs rising voltages with one UP and one DN current each")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise WaveformError("a pump current is not finite")
    middle = voltage.size // 2
    if not (up[middle] > 0 and dn[middle] > 0):
        raise WaveformError("the pump gives no current in the middle of the sweep")
    low = voltage[:middle][dn[:middle] < 0.5 * dn[middle]]
    high = voltage[middle:][up[middle:] < 0.5 * up[middle]]
    return (float(low[-1]) if low.size else float(voltage[0])), (float(high[0]) if high.size else float(voltage[-1]))


def zero_charge_lag(lags, charges):
    """Lag at which a straight line through (lag, charge a period) crosses zero, and its slope (A).

    The slope is the detector and pump's gain in charge a period per second of lag; it must be
    positive, or the loop would push the wrong way.
    """
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.shape != charges.shape or lags.size < 2 or not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise WaveformError("zero-charge lag needs two or more finite (lag, charge) pairs")
    if np.ptp(lags) <= 0:
        raise WaveformError("the lags must differ")
    slope, intercept = np.polyfit(lags, charges, 1)
    if not slope > 0:
        raise WaveformError(f"the charge falls as fb lags ({slope:.3g} A): UP and DN are swapped")
    return float(-intercept / slope), float(slope)


def lock_point_gain(lags, charges, span):
    """Zero-charge lag and the detector's slope there, from the placements within `span` of it.

    The charge against lag bends where UP and DN trade places, so the slope is fitted only near
    the zero, and placements on both sides of it are required.
    """
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.shape != charges.shape or lags.size < 2 or not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise WaveformError("the detector's gain needs two or more finite (lag, charge) pairs")
    placed = np.unique(np.round(lags, 12))
    means = np.array([charges[np.isclose(lags, lag, rtol=0, atol=0.5e-12)].mean() for lag in placed])
    rising = np.nonzero((means[:-1] < 0) & (means[1:] >= 0))[0]
    if rising.size != 1:
        raise WaveformError(f"the charge crosses zero upwards {rising.size} times over the placements")
    low, high = rising[0], rising[0] + 1
    first = placed[low] - means[low] * (placed[high] - placed[low]) / (means[high] - means[low])
    near = np.abs(lags - first) <= span
    if not (np.any(lags[near] < first) and np.any(lags[near] > first)):
        raise WaveformError(f"no placements on both sides of the zero at {first * 1e12:+.1f} ps within {span * 1e12:.0f} ps")
    return zero_charge_lag(lags[near], charges[near])


def charge_latency(charges, moments):
    """Time after the ref edge at which a change of lag reaches the filter as charge (s).

    Each placement gives its charge a period and the charge's first moment about its ref edge;
    the slope of moment against charge is the arrival time of the charge that a change of lag
    adds or removes.
    """
    charges = np.asarray(charges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if charges.shape != moments.shape or charges.size < 2 or not (np.all(np.isfinite(charges)) and np.all(np.isfinite(moments))):
        raise WaveformError("charge latency needs two or more finite (charge, moment) pairs")
    if np.ptp(charges) <= 0:
        raise WaveformError("the charges must differ")
    latency = float(np.polyfit(charges, moments, 1)[0])
    if not latency > 0:
        raise WaveformError(f"the charge arrives {latency * 1e12:.0f} ps after the ref edge, before it")
    return latency


def flag_delay(ref_edges, flag_edges):
    """Last reference edge and the time from it to the first flag edge after it."""
    ref = _edges("ref", ref_edges, 1)
    flags = _edges("flag", flag_edges, 1)
    later = flags[flags > ref[-1]]
    if later.size == 0:
        raise WaveformError("the flag has no edge after the last reference edge")
    return float(ref[-1]), float(later[0] - ref[-1])


def nearest_gap(edges, others):
    """Smallest distance from any of `edges` to the nearest of `others`."""
    edges = _edges("edges", edges, 1)
    others = _edges("others", others, 1)
    index = np.clip(np.searchsorted(others, edges), 1, others.size - 1) if others.size > 1 else np.zeros(edges.size, int)
    gaps = np.minimum(np.abs(edges - others[index - 1]), np.abs(edges - others[index])) if others.size > 1 \
        else np.abs(edges - others[0])
    return float(np.min(gaps))
