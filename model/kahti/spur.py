"""Reference spur from the ripple on the tuning voltage."""

import math
import os
import sys

import numpy as np

from kahti.waves import WaveformError, read_wrdata


def fourier_amplitude(time, value, frequency, cycles=4):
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

    # take whole periods from the end
    span = cycles / frequency
    start = time[-1] - span
    if start < time[0]:
        raise WaveformError(f"record of {time[-1] - time[0]:.3e} s is shorter than {cycles} periods")

    # resample uniformly, 2000 points a period (finer than the bench's 3 ps step)
    count = 2000 * cycles
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)

    # fit offset, drift and the first three harmonics together
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones(count), (grid - start) / span]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def drift(time, value, frequency, cycles=4):
    """Change of the cycle mean from the first to the last of the last `cycles` periods."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / frequency
    end = time[-1]
    first = (time >= end - cycles * period) & (time < end - (cycles - 1) * period)
    last = time >= end - period
    if np.count_nonzero(first) < 2 or np.count_nonzero(last) < 2:
        raise WaveformError("too few samples for the drift")
    return float(np.mean(value[last]) - np.mean(value[first]))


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


def mismatch_pct(up, down):
    """Up and down mismatch as a share of their mean, in percent, as a magnitude."""
    if up <= 0 or down <= 0:
        raise ValueError(f"currents must be positive, not {up} and {down}")
    return 100.0 * abs(up - down) / (0.5 * (up + down))


def read_row(path, names):
    """Last row of a one-point `wrdata` file (an operating point), as {name: value}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != len(names) + 1:
        raise WaveformError(f"{path}: {data.shape[1]} columns for {len(names)} values")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    return {name: float(value) for name, value in zip(names, data[-1, 1:])}


def report(folder, reference=200e6, cycles=4, out=None):
    """Read the pump bench's files in `folder` and print its figures."""
    out = out or sys.stdout
    ends = ("lo", "mid", "hi")

    # static currents and K_vco
    static = read_row(os.path.join(folder, "static.txt"),
                       ["iup_lo_ua", "idn_lo_ua", "iup_hi_ua", "idn_hi_ua"])
    kvco_mhz = read_row(os.path.join(folder, "kvco.txt"), ["kvco"])["kvco"]
    if kvco_mhz <= 0:
        raise ValueError(f"K_vco must be positive, not {kvco_mhz}")

    # ripple component and spur at each tuning voltage
    names = [f"vt_{end}" for end in ends] + [f"iin_{end}" for end in ends]
    waves = read_wrdata(os.path.join(folder, "ripple.txt"), names)
    spurs = {}
    for end in ends:
        time, value = waves[f"vt_{end}"]
        amplitude = fourier_amplitude(time, value, reference, cycles)
        spurs[end] = spur_dbc(kvco_mhz * 1e6, amplitude, reference)
        print(f"ripple_{end}_uv = {amplitude * 1e6:.4g}", file=out)
        print(f"drift_{end}_mv = {drift(time, value, reference, cycles) * 1e3:.3f}", file=out)
        print(f"spur_{end}_dbc = {spurs[end]:.2f}", file=out)
    name, value = worst(spurs)
    print(f"worst spur at the {name} tuning voltage", file=out)
    print(f"spur_dbc = {value:.2f}", file=out)

    # up and down match at the window ends
    lo = mismatch_pct(static["iup_lo_ua"], static["idn_lo_ua"])
    hi = mismatch_pct(static["iup_hi_ua"], static["idn_hi_ua"])
    print(f"mismatch_pct = {max(lo, hi):.2f}", file=out)
    icp = float(np.mean(list(static.values())))
    print(f"icp_ua = {icp:.1f}", file=out)

    # static phase error from the net charge a cycle at mid-window
    time, current = waves["iin_mid"]
    span = cycles / reference
    window = time >= time[-1] - span
    if np.count_nonzero(window) < 8:
        raise WaveformError("too few samples for the net charge")
    charge = np.trapezoid(current[window], time[window]) / cycles
    print(f"net_charge_fc = {charge * 1e15:.3f}", file=out)
    print(f"abs_phase_error_ps = {abs(charge) / (icp * 1e-6) * 1e12:.2f}", file=out)
    return value


if __name__ == "__main__":
    report(os.environ.get("SIGNOFF_DIR", "."))
