"""Large-signal loop settling"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

TABLE_POINTS = 4001
RTOL = 1e-10
VOLTAGE_ATOL = 1e-10
LAG_ATOL = 1e-17


class StepModelError(ValueError):
    """Loop values or curves that the large-signal model can't use."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StepModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise StepModelError(f"{name} must be finite, not {value!r}")
    return number


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StepModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise StepModelError(f"{name} must be positive and finite, not {value!r}")
    return number


def _not_negative(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StepModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number < 0.0:
        raise StepModelError(f"{name} must be zero or positive and finite, not {value!r}")
    return number


def _curve(name, values, size=None, least=2):
    try:
        array = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise StepModelError(f"{name} must be an array of numbers") from None
    if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)):
        raise StepModelError(f"{name} must be a finite one-dimensional array of {least} or more points")
    if size is not None and array.size != size:
        raise StepModelError(f"{name} has {array.size} points, not {size}")
    return array


def _extended(x, xs, ys):
    if x < xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x > xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


def _rising(name, array):
    if np.any(np.diff(array) <= 0.0):
        raise StepModelError(f"{name} must rise from point to point")
    return array


@dataclass(frozen=True, eq=False)
class StepParams:
    pump_voltage: np.ndarray       # V on the pump output, rising
    pump_up: np.ndarray            # A that UP sources at each voltage
    pump_dn: np.ndarray            # A that DN sinks at each voltage
    r: float                       # ohm, zero resistor
    c1: float                      # F
    c2: float                      # F on the pump node, pump and wiring included
    r3: float                      # ohm, to the varactor gates
    c3: float                      # F on vtune besides the varactors (all of it without varactor_charge)
    r_sense: float                 # ohm, pump equaliser sense branch
    c_sense: float                 # F
    tuning_vtune: np.ndarray       # V, rising
    tuning_frequency: np.ndarray   # Hz, settled, rising
    varactor_charge: np.ndarray = None   # C at tuning_vtune, or None for a fixed C3
    fast_share: float = 1.0        # share of a vtune step that the frequency takes at once
    vco_tau: float = 0.0           # s for the rest; 0 for none
    latency: float = 0.0           # s from the detector's edges to the pump's charge
    reset: float = 0.0             # s with both pump sources on after the later edge
    equaliser_gain: float = 0.0    # A of up current per V/s on the sense node at low frequency; 0 for none
    equaliser_period: float = 0.0  # s, undamped period of the equaliser's response
    equaliser_damping: float = 0.0
    equaliser_zero: float = 0.0    # s
    pulse_vout: np.ndarray = None      # V at which the pump's charge per pairing was measured, rising
    pulse_lags: np.ndarray = None      # s, fb behind ref, rising
    pulse_charges: np.ndarray = None   # C per pairing, one row for each of pulse_vout
    divide: int = 32
    f_ref: float = 200e6


@dataclass(frozen=True, eq=False)
class Settling:
    lags: np.ndarray        # s, fb - ref at each reference edge
    vtune: np.ndarray       # V at each reference edge
    frequency: np.ndarray   # Hz from N·f_ref at each reference edge
    pump_high: np.ndarray   # V, highest pump node voltage from each reference edge to the next


class StepModel:
    """Event-driven loop: tri-state detector, measured pump and tuning curves, filter with R3 and the sense branch.

    The detector sets UP at each ref edge and DN at each fb edge, and clears both `reset` after
    the later one. The pump follows it `latency` later. Between changes the filter and the VCO
    are integrated, and each fb edge is found as the time at which the divided VCO phase
    reaches its next count.

    The up source's equaliser follows the sense node late, so while that node moves the up
    current is off its DC curve by gain·(1 + s·zero)/(s²/ω² + 2ζs/ω + 1) of the node's slope.

    With a measured charge per pairing (pump output held at each of pulse_vout), each pairing
    ends with the charge that the table holds beyond what the DC curves give for the same lag at
    the sense node's voltage. The table then carries the detector's offset, its gain near lock and
    what long pulses lose, so the model is run with no offset.
    """

    def __init__(self, params: StepParams):
        p = params
        for name in ("r", "c1", "c2", "r3", "c3", "r_sense", "c_sense", "f_ref"):
            _positive(name, getattr(p, name))
        for name in ("latency", "reset", "vco_tau", "equaliser_zero"):
            _not_negative(name, getattr(p, name))
        self.equaliser_gain = _finite("equaliser_gain", p.equaliser_gain)
        if self.equaliser_gain:
            self.omega = 2.0 * math.pi / _positive("equaliser_period", p.equaliser_period)
            _positive("equaliser_damping", p.equaliser_damping)
        divide = p.divide
        if isinstance(divide, bool) or not isinstance(divide, (int, np.integer)) or divide < 1:
            raise StepModelError(f"divide must be a whole number of at least 1, not {divide!r}")
        share = _finite("fast_share", p.fast_share)
        if p.vco_tau and not 0.0 < share <= 1.5:
            raise StepModelError(f"fast_share must be above 0 and at most 1.5, not {p.fast_share!r}")
        self.params = p
        self.t_ref = 1.0 / p.f_ref
        self.f_out = p.divide * p.f_ref
        self.share = share if p.vco_tau else 1.0

        # pump curves
        voltage = _rising("pump_voltage", _curve("pump_voltage", p.pump_voltage))
        up = _curve("pump_up", p.pump_up, voltage.size)
        dn = _curve("pump_dn", p.pump_dn, voltage.size)
        if not (up.max() > 0.0 and dn.max() > 0.0):
            raise StepModelError("a pump source gives no current anywhere on its curve")
        self.pump_grid = np.linspace(voltage[0], voltage[-1], TABLE_POINTS)
        self.up_table = PchipInterpolator(voltage, up)(self.pump_grid)
        self.dn_table = PchipInterpolator(voltage, dn)(self.pump_grid)

        # tuning curve, extended along its end slopes
        vtune = _rising("tuning_vtune", _curve("tuning_vtune", p.tuning_vtune))
        frequency = _curve("tuning_frequency", p.tuning_frequency, vtune.size)
        if np.any(frequency <= 0.0):
            raise StepModelError("tuning_frequency must be positive")
        _rising("tuning_frequency", frequency)
        curve = PchipInterpolator(vtune, frequency)
        slopes = curve.derivative()(vtune[[0, -1]])
        self.tune_ends = (vtune[0], vtune[-1], frequency[0], frequency[-1], float(slopes[0]), float(slopes[1]))
        self.tune_grid = np.linspace(vtune[0], vtune[-1], TABLE_POINTS)
        self.tune_table = curve(self.tune_grid)

        # varactor capacitance, held at its end values beyond the curve
        self.c3_table = np.full(self.tune_grid.size, p.c3)
        if p.varactor_charge is not None:
            charge = _rising("varactor_charge", _curve("varactor_charge", p.varactor_charge, vtune.size))
            self.c3_table = self.c3_table + PchipInterpolator(vtune, charge).derivative()(self.tune_grid)
            if np.any(self.c3_table <= 0.0):
                raise StepModelError("the varactor capacitance is not positive over the curve")

        # charge per pairing beyond the DC curves
        self.pulses = None
        if p.pulse_charges is not None:
            vout = _rising("pulse_vout", _curve("pulse_vout", p.pulse_vout, least=1))
            lags = _rising("pulse_lags", _curve("pulse_lags", p.pulse_lags))
            try:
                charges = np.asarray(p.pulse_charges, dtype=float)
            except (TypeError, ValueError):
                raise StepModelError("pulse_charges must be an array of numbers") from None
            if charges.shape != (vout.size, lags.size) or not np.all(np.isfinite(charges)):
                raise StepModelError(f"pulse_charges must be finite, {vout.size} rows of {lags.size}")
            up = np.interp(vout, self.pump_grid, self.up_table)[:, None]
            dn = np.interp(vout, self.pump_grid, self.dn_table)[:, None]
            own = up * (np.maximum(lags, 0.0) + p.reset) - dn * (np.maximum(-lags, 0.0) + p.reset)
            self.pulses = (vout, lags, charges - own)

    def pulse_excess(self, lag, vout):
        """Charge (C) that a pairing of `lag` at `vout` gives beyond the DC curves, from the measured table.

        The table is extended along its end slopes in lag and held at its end rows in voltage.
        """
        voltages, lags, excess = self.pulses
        rows = [_extended(lag, lags, row) for row in excess]
        return float(np.interp(vout, voltages, rows)) if voltages.size > 1 else rows[0]

    def frequency(self, vtune):
        """Settled VCO frequency (Hz) at vtune (V)."""
        low, high, f_low, f_high, slope_low, slope_high = self.tune_ends
        if vtune < low:
            return f_low + slope_low * (vtune - low)
        if vtune > high:
            return f_high + slope_high * (vtune - high)
        return float(np.interp(vtune, self.tune_grid, self.tune_table))

    def vtune_for(self, frequency):
        """vtune (V) at which the settled curve gives `frequency` (Hz)."""
        low, high, f_low, f_high, slope_low, slope_high = self.tune_ends
        if frequency < f_low:
            return low + (frequency - f_low) / slope_low
        if frequency > f_high:
            return high + (frequency - f_high) / slope_high
        return brentq(lambda v: self.frequency(v) - frequency, low, high, xtol=1e-12)

    def _derivative(self, t, y, up, dn, shift):
        p = self.params
        v2, v1, vs, v3, vslow, _, drive, slope = y
        current = 0.0
        if up:
            current += float(np.interp(v2, self.pump_grid, self.up_table))
            current += self.equaliser_gain * (drive + p.equaliser_zero * slope)
        if dn:
            current -= float(np.interp(v2, self.pump_grid, self.dn_table))
        to_c1, to_sense, to_vtune = (v2 - v1) / p.r, (v2 - vs) / p.r_sense, (v2 - v3) / p.r3
        c3 = float(np.interp(v3, self.tune_grid, self.c3_table))
        frequency = self.frequency(v3)
        slow = 0.0
        if p.vco_tau:
            frequency = self.share * frequency + (1.0 - self.share) * self.frequency(vslow)
            slow = (v3 - vslow) / p.vco_tau
        bend = 0.0
        if self.equaliser_gain:
            bend = self.omega ** 2 * (to_sense / p.c_sense - drive) - 2.0 * p.equaliser_damping * self.omega * slope
        return [(current - to_c1 - to_sense - to_vtune) / p.c2, to_c1 / p.c1, to_sense / p.c_sense,
                to_vtune / c3, slow, -(frequency + shift - self.f_out) / self.f_out, slope, bend]

    def _advance(self, state, start, stop, pump, shift, count):
        """Integrate from start to stop, or to the fb edge of `count` if it comes first."""
        target = count * self.t_ref

        def edge(t, y, *args):
            return t - target - y[5]
        edge.terminal, edge.direction = True, 1.0

        if edge(start, state) >= 0.0:
            return state, start, True
        atol = np.array([VOLTAGE_ATOL] * 5 + [LAG_ATOL, VOLTAGE_ATOL / self.t_ref, VOLTAGE_ATOL / self.t_ref ** 2])
        solution = solve_ivp(self._derivative, (start, stop), state, method="DOP853", events=edge,
                             args=(*pump, shift), rtol=RTOL, atol=atol)
        if solution.status == -1:
            raise StepModelError(f"integration failed at {start * 1e9:.3f} ns: {solution.message}")
        if solution.t_events[0].size:
            return solution.y_events[0][0], float(solution.t_events[0][0]), True
        return solution.y[:, -1], stop, False

    def settle(self, cycles, lag, frequency_error, vtune=None, offset=0.0):
        """fb lag at each of `cycles` reference edges after the pump starts.

        `lag` is fb behind ref (s) at the first pairing and `frequency_error` the VCO's start
        offset from N·f_ref (Hz), with every node settled. Without `vtune` the start voltage is
        read from the tuning curve; with it, the curve is moved so that it gives the start
        frequency there. `offset` is a lag (s) that the detector adds to every pairing, on top of
        what the reset overlap gives. Returns a Settling.
        """
        p = self.params
        cycles = int(cycles)
        if cycles < 1:
            raise StepModelError("cycles must be at least 1")
        try:
            lag, frequency_error, offset = float(lag), float(frequency_error), float(offset)
        except (TypeError, ValueError):
            raise StepModelError("the starting errors must be numbers") from None
        if not all(math.isfinite(x) for x in (lag, frequency_error, offset)):
            raise StepModelError("the starting errors must be finite")
        if abs(lag) >= self.t_ref / 2.0:
            raise StepModelError(f"a start {lag * 1e9:.2f} ns from ref is more than half a period")
        target = self.f_out + frequency_error
        if vtune is None:
            start, shift = self.vtune_for(target), 0.0
        else:
            start = float(vtune)
            if not math.isfinite(start):
                raise StepModelError("the start vtune must be finite")
            shift = target - self.frequency(start)

        # the detector sees the lag less its offset
        lag -= offset
        now = min(0.0, lag)
        state = np.array([start] * 5 + [lag, 0.0, 0.0])
        detector = [False, lag < 0.0]
        fb_edges = [now] if lag < 0.0 else []
        pending = [(now + p.latency, tuple(detector), None)] if lag < 0.0 else []
        pump = (False, False)
        reset_end = None
        next_ref = 0
        vtunes, frequencies, highs = [], [], []
        high = state[0]

        while len(fb_edges) < cycles or next_ref < cycles:
            stops = [next_ref * self.t_ref] + ([reset_end] if reset_end is not None else [])
            if pending:
                stops.append(pending[0][0])
            stop = min(stops)
            before = tuple(detector)
            fired = False
            if stop > now:
                state, now, fired = self._advance(state, now, stop, pump, shift, len(fb_edges))
                high = max(high, state[0])

            # the detector's and the pump's changes at this time
            if fired:
                fb_edges.append(now)
                detector[1] = True
                if abs(now - (len(fb_edges) - 1) * self.t_ref) >= self.t_ref / 2.0:
                    raise StepModelError(f"fb moved half a period from ref at edge {len(fb_edges) - 1}, a cycle slip")
            else:
                paired = None
                if reset_end is not None and reset_end <= now:
                    detector, reset_end = [False, False], None
                    paired = fb_edges[-1] - (next_ref - 1) * self.t_ref
                if next_ref * self.t_ref <= now:
                    if next_ref:
                        highs.append(high)
                    high = state[0]
                    vtunes.append(state[3])
                    f = self.frequency(state[3])
                    if p.vco_tau:
                        f = self.share * f + (1.0 - self.share) * self.frequency(state[4])
                    frequencies.append(f + shift - self.f_out)
                    detector[0] = True
                    next_ref += 1
                while pending and pending[0][0] <= now:
                    _, pump, ended = pending.pop(0)
                    if ended is not None and self.pulses is not None:
                        state[0] += self.pulse_excess(ended, state[2]) / p.c2
            if detector[0] and detector[1] and reset_end is None:
                reset_end = now + p.reset
            if tuple(detector) != before:
                pending.append((now + p.latency, tuple(detector), None if fired else paired))
        highs.append(high)

        lags = np.array(fb_edges[:cycles]) - self.t_ref * np.arange(cycles) + offset
        return Settling(lags, np.array(vtunes[:cycles]), np.array(frequencies[:cycles]), np.array(highs[:cycles]))
