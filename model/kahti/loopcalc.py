"""Charge-pump loop numbers."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

TWO_PI = 2.0 * math.pi


class LoopError(ValueError):
    """A loop parameter that has no physical meaning, or a loop with no crossover."""


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise LoopError(f"{name} must be positive and finite, not {value!r}")
    return number


def _cap_ratio(b):
    b = _positive("b", b)
    if b <= 1.0:
        raise LoopError(f"b = 1 + C1/C2 must exceed 1, not {b}")
    return b


@dataclass(frozen=True)
class LoopDesign:
    """A type-II third-order loop with R in series with C1, and C2 across both."""

    current: float  # A
    resistance: float  # ohm
    c1: float  # F
    c2: float  # F
    kvco: float  # Hz/V
    divide: float
    reference_frequency: float  # Hz
    crossover: float  # Hz, the design target
    b: float

    @property
    def current_times_resistance(self):
        return self.current * self.resistance


def current_times_resistance(crossover=4e6, kvco=450e6, divide=32, b=20.0):
    """I_cp*R that puts the unity-gain frequency at `crossover` (Hz), with K_vco in Hz/V.

    The detector gain I_cp/(2 pi) and the oscillator gain 2 pi K_vco cancel their 2 pi, and
    |Z(j w_c)| = R (b - 1)/b when w_c sits at the geometric mean of the zero and the pole.
    """
    crossover = _positive("crossover", crossover)
    kvco = _positive("kvco", kvco)
    divide = _positive("divide", divide)
    b = _cap_ratio(b)
    return b * divide * TWO_PI * crossover / (kvco * (b - 1.0))


def design_loop(crossover=4e6, kvco=450e6, divide=32, reference_frequency=200e6, b=20.0,
                resistance=None, current=None):
    """Filter values for the crossover, from either R or I_cp (give exactly one)."""
    if (resistance is None) == (current is None):
        raise LoopError("give exactly one of resistance and current")
    product = current_times_resistance(crossover, kvco, divide, b)
    reference_frequency = _positive("reference_frequency", reference_frequency)

    # pick the missing one of R and I_cp
    if resistance is not None:
        resistance = _positive("resistance", resistance)
        current = product / resistance
    else:
        current = _positive("current", current)
        resistance = product / current

    # place the zero at w_c/sqrt(b) and the pole at w_c*sqrt(b)
    omega = TWO_PI * float(crossover)
    c1 = math.sqrt(b) / (omega * resistance)
    c2 = c1 / (b - 1.0)
    return LoopDesign(current, resistance, c1, c2, float(kvco), float(divide),
                      reference_frequency, float(crossover), float(b))


def peak_phase_margin(b=20.0):
    """Filter phase lead at the geometric mean of zero and pole, in degrees."""
    b = _cap_ratio(b)
    return math.degrees(math.atan((b - 1.0) / (2.0 * math.sqrt(b))))


def sampling_delay_cost(crossover=4e6, reference_frequency=200e6):
    """Phase lost at the crossover to the detector's half-period delay, in degrees."""
    crossover = _positive("crossover", crossover)
    reference_frequency = _positive("reference_frequency", reference_frequency)
    return math.degrees(TWO_PI * crossover / (2.0 * reference_frequency))


def margin_at_crossover_scale(scale, b=20.0, crossover=4e6, reference_frequency=200e6):
    """Phase margin in degrees when the crossover moves to scale x nominal, filter unchanged."""
    scale = _positive("scale", scale)
    b = _cap_ratio(b)
    lead = math.atan(scale * math.sqrt(b)) - math.atan(scale / math.sqrt(b))
    return math.degrees(lead) - sampling_delay_cost(scale * crossover, reference_frequency)


def filter_impedance(s, resistance, c1, c2):
    """Z(s) of R in series with C1, in parallel with C2."""
    total = c1 + c2
    series = c1 * c2 / total
    return (1.0 + s * resistance * c1) / (s * total * (1.0 + s * resistance * series))


def open_loop_gain(frequency, current, resistance, c1, c2, kvco, divide, reference_frequency,
                   delay=True):
    """Complex open-loop gain at `frequency` (Hz), K_vco in Hz/V, with the exp(-s T_ref/2) delay."""
    current = _positive("current", current)
    resistance = _positive("resistance", resistance)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    kvco = _positive("kvco", kvco)
    divide = _positive("divide", divide)
    reference_frequency = _positive("reference_frequency", reference_frequency)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0.0):
        raise LoopError("frequencies must be positive and finite")

    s = 1j * TWO_PI * frequency
    detector = current / TWO_PI
    oscillator = TWO_PI * kvco / s
    sampling = np.exp(-s / (2.0 * reference_frequency)) if delay else 1.0
    return detector * filter_impedance(s, resistance, c1, c2) * oscillator / divide * sampling


@dataclass(frozen=True)
class Margins:
    unity_gain_frequency: float  # Hz
    phase_margin: float  # degrees


def loop_margins(current, resistance, c1, c2, kvco, divide, reference_frequency):
    """Unity-gain frequency and phase margin of the loop, found numerically."""
    arguments = (current, resistance, c1, c2, kvco, divide, reference_frequency)

    def excess(log_frequency):
        return math.log(abs(open_loop_gain(math.exp(log_frequency), *arguments)))

    # bracket the crossover well below the reference
    low, high = math.log(1.0), math.log(_positive("reference_frequency", reference_frequency) / 2)
    if not excess(low) > 0.0 > excess(high):
        raise LoopError("no unity-gain crossing between 1 Hz and half the reference")
    unity = math.exp(brentq(excess, low, high, xtol=1e-12, rtol=1e-12))

    # add the delay after taking the angle, which lies between -180 and -90 deg without it
    phase = float(np.angle(open_loop_gain(unity, *arguments, delay=False)))
    phase -= TWO_PI * unity / (2.0 * float(reference_frequency))
    return Margins(unity, 180.0 + math.degrees(phase))


def design_margins(design, kvco_factor=1.0, product_factor=1.0):
    """Margins of a design with K_vco and I_cp*R scaled (the filter capacitors held)."""
    return loop_margins(design.current * _positive("product_factor", product_factor),
                        design.resistance, design.c1, design.c2,
                        design.kvco * _positive("kvco_factor", kvco_factor),
                        design.divide, design.reference_frequency)


@dataclass(frozen=True)
class Spread:
    worst_margin: float  # degrees
    lowest_bandwidth: float  # Hz
    highest_bandwidth: float  # Hz


def margin_spread(design, kvco_factors=(0.8, 1.2), product_factors=(0.95, 1.05)):
    """Worst margin and bandwidth range over every pairing of the K_vco and I_cp*R factors."""
    kvco_factors = tuple(kvco_factors)
    product_factors = tuple(product_factors)
    if not kvco_factors or not product_factors:
        raise LoopError("give at least one factor for K_vco and for I_cp*R")
    cases = [design_margins(design, k, p) for k in kvco_factors for p in product_factors]
    return Spread(min(case.phase_margin for case in cases),
                  min(case.unity_gain_frequency for case in cases),
                  max(case.unity_gain_frequency for case in cases))


@dataclass(frozen=True)
class Settling:
    time: np.ndarray  # s
    phase_error: np.ndarray  # s at the detector, positive while fb lags ref
    vtune_change: np.ndarray  # V from the preset


def averaged_settling(design, times, phase_error, frequency_error):
    """Phase error and vtune after a start off lock, with the detector averaged over a period.

    `phase_error` is the starting lag of fb behind ref (s) and `frequency_error` the VCO's
    starting offset from N*f_ref (Hz). The average detector has no sampling delay, so it is
    good for the settling shape while the error stays well inside a reference period.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
        raise LoopError("times must be two or more finite values")
    if times[0] < 0.0 or np.any(np.diff(times) <= 0.0):
        raise LoopError("times must start at or after 0 and rise")
    phase_error = float(phase_error)
    frequency_error = float(frequency_error)
    if not (math.isfinite(phase_error) and math.isfinite(frequency_error)):
        raise LoopError("starting errors must be finite")

    target = design.divide * design.reference_frequency
    pump_gain = design.current * design.reference_frequency

    # integrate C1, C2 and the fb lead
    def slopes(_, state):
        v1, v2, lead = state
        current = pump_gain * (phase_error - lead)
        resistor = (v2 - v1) / design.resistance
        return [resistor / design.c1, (current - resistor) / design.c2,
                (frequency_error + design.kvco * v2) / target]

    period = 1.0 / design.reference_frequency
    solution = solve_ivp(slopes, (0.0, times[-1]), [0.0, 0.0, 0.0], t_eval=times,
                         method="LSODA", rtol=1e-9, atol=[1e-12, 1e-12, 1e-18],
                         max_step=period)
    if not solution.success:
        raise LoopError(f"settling run failed: {solution.message}")
    return Settling(times, phase_error - solution.y[2], solution.y[1])


def main():
    design = design_loop(resistance=9.4e3)
    nominal = design_margins(design)
    spread = margin_spread(design)
    print(f"I_cp*R = {design.current_times_resistance:.4g} V")
    print(f"I_cp = {design.current * 1e6:.4g} uA at R = {design.resistance / 1e3:.4g} kOhm")
    print(f"C1 = {design.c1 * 1e12:.4g} pF, C2 = {design.c2 * 1e12:.4g} pF")
    print(f"peak filter phase = {peak_phase_margin(design.b):.3g} deg, "
          f"sampling delay = {sampling_delay_cost():.3g} deg")
    for scale in (0.7, 1.0, 1.3):
        print(f"margin at {scale} x crossover = {margin_at_crossover_scale(scale):.3g} deg")
    print(f"numeric: f_u = {nominal.unity_gain_frequency / 1e6:.4g} MHz, "
          f"PM = {nominal.phase_margin:.3g} deg")
    print(f"K_vco +-20 %, I_cp*R +-5 %: worst PM = {spread.worst_margin:.3g} deg, "
          f"f_u {spread.lowest_bandwidth / 1e6:.3g} to {spread.highest_bandwidth / 1e6:.3g} MHz")

    # settle from 0.5 ns lag, 20 mV below lock, sampled at the reference edges
    edges = 1e-9 + np.arange(140) / design.reference_frequency
    run = averaged_settling(design, np.concatenate(([0.0], edges)), 0.5e-9,
                            -design.kvco * 0.020)
    error = np.abs(run.phase_error[1:])
    for limit in (50e-12, 5e-12):
        late = np.nonzero(error > limit)[0]
        settle = edges[late[-1]] + 1.0 / design.reference_frequency if late.size else 0.0
        print(f"averaged settle within {limit * 1e12:.0f} ps = {settle * 1e9:.0f} ns")
    print(f"averaged error over the last 20 edges = {error[-20:].max() * 1e12:.2g} ps")


if __name__ == "__main__":
    main()
