"""Behavioural time-domain model of the loop around the logic."""

import bisect
import heapq
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

PUMP_CURVE = ("pump_voltage", "pump_up", "pump_dn")
BRANCHES = ("r3", "c3", "r_sense", "c_sense")

# A linear pump may depart from its curve by this share of the current over one sub-step.
CURRENT_TOLERANCE = 0.01


@dataclass(frozen=True)
class PlantParams:
    band_hz: tuple          # VCO frequency at v_mid for band codes 0..7 (Hz), falling with the code
    kvco_hz_per_v: float    # VCO gain near the lock point (Hz/V), positive
    v_mid: float            # V, vtune while hold is asserted
    v_low: float            # V, where DN falls to half its current
    v_high: float           # V, where UP falls to half its current
    icp: float              # A, nominal pump current
    r: float                # ohm, filter zero resistor
    c1: float               # F, integrating capacitor
    c2: float               # F, on the pump node, pump output and wiring included
    hold_tau: float         # s, vtune's time constant towards v_mid while hold is asserted
    div_delay: float        # s, VCO edge to fb edge
    log_delay: float        # s, reference edge to clk_log edge
    mon_delay: float        # s, fb falling edge to clk_mon edge
    static_offset: float    # s, fb ahead of ref in lock
    # Left out, these fail in check() by name.
    pump_voltage: tuple = None  # V, pump output voltages of the DC curve, rising, from rail to rail
    pump_up: tuple = None       # A, UP current sourced at each voltage, zero at the top
    pump_dn: tuple = None       # A, DN current sunk at each voltage, zero at the bottom
    r3: float = None            # ohm, pump node to vtune
    c3: float = None            # F, varactor capacitance on vtune
    r_sense: float = None       # ohm, pump equaliser sense branch
    c_sense: float = None       # F
    f_ref: float = 200e6
    divide: int = 32

    def __post_init__(self):
        # Keep the curve as tuples so that the parameters compare and go through JSON.
        for name in PUMP_CURVE:
            value = getattr(self, name)
            if isinstance(value, np.ndarray):
                object.__setattr__(self, name, tuple(value.tolist()))
            elif isinstance(value, list):
                object.__setattr__(self, name, tuple(value))

    def check(self):
        """Raise ValueError unless every field can be modelled."""
        missing = [name for name in (*PUMP_CURVE, *BRANCHES) if getattr(self, name) is None]
        if missing:
            raise ValueError(f"no value for {', '.join(missing)}")
        bands = tuple(self.band_hz)
        if len(bands) != 8:
            raise ValueError(f"band_hz has {len(bands)} entries, 8 needed")
        numbers = [*bands, self.kvco_hz_per_v, self.v_mid, self.v_low, self.v_high, self.icp, self.r,
                   self.c1, self.c2, self.r3, self.c3, self.r_sense, self.c_sense, self.hold_tau,
                   self.div_delay, self.log_delay, self.mon_delay, self.static_offset, self.f_ref]
        if not all(_finite(value) for value in numbers):
            raise ValueError("every parameter must be a finite number")
        if min(bands) <= 0 or any(later >= earlier for earlier, later in zip(bands, bands[1:])):
            raise ValueError("band_hz must be positive and fall with the code")
        if not self.v_low < self.v_mid < self.v_high:
            raise ValueError("v_low < v_mid < v_high is needed")
        for name in ("kvco_hz_per_v", "icp", "r", "c1", "c2", "r3", "c3", "r_sense", "c_sense", "hold_tau", "f_ref"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in ("div_delay", "log_delay", "mon_delay"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if not isinstance(self.divide, int) or self.divide < 2 or self.divide % 2:
            raise ValueError("divide must be an even integer of at least 2")
        self._check_curve()

    def _check_curve(self):
        curve = [getattr(self, name) for name in PUMP_CURVE]
        if not all(isinstance(values, tuple) for values in curve):
            raise ValueError("the pump curve must be three sequences of numbers")
        voltage, up, dn = curve
        if len(voltage) < 2 or len(up) != len(voltage) or len(dn) != len(voltage):
            raise ValueError(f"the pump curve has {len(voltage)} voltages, {len(up)} UP and {len(dn)} DN currents")
        if not all(_finite(value) for values in curve for value in values):
            raise ValueError("the pump curve must hold finite numbers")
        if any(later <= earlier for earlier, later in zip(voltage, voltage[1:])):
            raise ValueError("the pump curve's voltages must rise")
        if min(up) < 0 or min(dn) < 0:
            raise ValueError("UP and DN currents are magnitudes and must not be negative")
        # A source that still delivers at the end of its curve would push vtune without bound.
        if up[-1] != 0 or dn[0] != 0:
            raise ValueError("UP must fall to zero at the top of the pump curve and DN at its bottom")
        if not (voltage[0] <= self.v_low and self.v_high <= voltage[-1]):
            raise ValueError("the pump curve must span v_low to v_high")
        if not (np.interp(self.v_mid, voltage, up) > 0 and np.interp(self.v_mid, voltage, dn) > 0):
            raise ValueError("the pump curve gives no current at v_mid")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Edge(NamedTuple):
    time: float     # s
    clock: str      # clk_log or clk_mon
    level: int


class PlantError(RuntimeError):
    """The plant was driven into a state it does not model."""


_FB, _PFD_REF, _PFD_FB, _LOG, _MON = range(5)


class Plant:
    """PFD, pump, filter, VCO and dividers as equations, stepped from event to event.

    The filter is linear, so it is stepped exactly on its eigenmodes. The pump's current is
    taken as the straight line of the curve segment that holds the pump node's voltage, and a
    step is cut short wherever that line leaves the curve by more than CURRENT_TOLERANCE.
    Hold relaxes every capacitor towards v_mid with hold_tau, so a filter at rest settles on a
    single exponential as the hold bench measures it.
    """

    def __init__(self, params, mon_phase=0, log_phase=0, vtune=None, ref_delay=1e-9, vco_running=True):
        params.check()
        if mon_phase not in (0, 1, 2, 3) or log_phase not in (0, 1):
            raise ValueError("mon_phase is 0 to 3 and log_phase 0 or 1")
        self.p = params
        self.t = 0.0
        start = params.v_mid if vtune is None else float(vtune)
        if not params.pump_voltage[0] <= start <= params.pump_voltage[-1]:
            raise ValueError(f"vtune {start} V is outside the pump curve")
        self.nodes = [start] * 4
        self.modes = {}
        self.substep = math.inf
        self.theta = 0.0
        self.theta_next = params.divide / 2
        self.fb = 1
        self.up = False
        self.dn = False
        self.band = 3
        self.hold = True
        self.cp_en = False
        self.vco_on = bool(vco_running)
        self.offset = 0.0
        self.offset_rate = 0.0
        self.offset_end = math.inf
        self.stuck_mask = 0
        self.stuck_value = 0
        self.ref_period = 1.0 / params.f_ref
        self.ref_next = float(ref_delay)
        self.ref_stop = math.inf
        self.mon_count = mon_phase
        self.mon_scheduled = (mon_phase >> 1) & 1
        self.clk_mon = self.mon_scheduled
        self.clk_log = log_phase
        self.queue = []
        self.order = 0
        self.rail_times = []    # vtune leaving v_low to v_high
        self.fb_edges = None
        self.ref_edges = None

    # controls from the logic
    def set_controls(self, band, hold, cp_en):
        band, hold, cp_en = int(band), int(hold), int(cp_en)
        if not 0 <= band <= 7 or hold not in (0, 1) or cp_en not in (0, 1):
            raise PlantError(f"controls out of range: band {band}, hold {hold}, cp_en {cp_en}")
        self.band, self.hold, self.cp_en = band, bool(hold), bool(cp_en)

    # injections by a test
    def stop_reference(self, at):
        """No reference edge at or after `at`."""
        self.ref_stop = max(at, self.t)
        if self.ref_next >= self.ref_stop:
            self.ref_next = math.inf

    def start_reference(self, at):
        """Reference edges again from `at` on."""
        self.ref_stop = math.inf
        self.ref_next = max(at, self.t)

    def stop_vco(self):
        self.vco_on = False

    def ramp_offset(self, hz, seconds=0.0):
        """Move the band frequency offset from its present value to `hz` over `seconds`."""
        if seconds <= 0:
            self.offset, self.offset_rate, self.offset_end = float(hz), 0.0, math.inf
        else:
            self.offset_rate = (hz - self.offset) / seconds
            self.offset_end = self.t + seconds
            self.offset_target = float(hz)

    def stick_band_bit(self, bit, value):
        if bit not in (0, 1, 2) or value not in (0, 1):
            raise ValueError("bit is 0 to 2 and value 0 or 1")
        self.stuck_mask |= 1 << bit
        self.stuck_value = (self.stuck_value & ~(1 << bit)) | (value << bit)

    def trace(self):
        """Record fb edges (time, level) and reference edges from now on."""
        self.fb_edges, self.ref_edges = [], []

    # state
    @property
    def physical_band(self):
        return (self.band & ~self.stuck_mask) | (self.stuck_value & self.stuck_mask)

    @property
    def vtune(self):
        return self.nodes[3]

    @property
    def pump_node(self):
        return self.nodes[0]

    def frequency(self):
        """VCO frequency now, in Hz."""
        if not self.vco_on:
            return 0.0
        return self._base() + self.p.kvco_hz_per_v * (self.vtune - self.p.v_mid)

    # stepping
    def next_edge(self, until=None):
        """Advance to the next clk_log or clk_mon edge and return it.

        With `until`, stop there instead when no edge comes first, and return None.
        """
        limit = math.inf if until is None else until
        while True:
            queued = self.queue[0][0] if self.queue else math.inf
            due = min(queued, self.ref_next, self.offset_end)
            if due == math.inf and limit == math.inf:
                if not self.vco_on:
                    raise PlantError("no reference, no VCO and no pending edge: nothing will happen")
                due = self.t + self.ref_period
                if not self._advance(due):
                    continue
            if limit < due:
                if self._advance(limit):
                    return None
                continue
            if due == math.inf:
                continue
            if not self._advance(due):
                continue
            if due == self.offset_end:
                self.offset, self.offset_rate, self.offset_end = self.offset_target, 0.0, math.inf
            elif due == self.ref_next:
                self._reference_edge()
            else:
                edge = self._event()
                if edge is not None:
                    return edge

    def _push(self, time, kind, value=0):
        heapq.heappush(self.queue, (time, self.order, kind, value))
        self.order += 1

    def _reference_edge(self):
        p = self.p
        now = self.ref_next
        if self.ref_edges is not None:
            self.ref_edges.append(now)
        lag = max(-p.static_offset, 0.0)
        self._push(now + lag, _PFD_REF)
        self._push(now + p.log_delay, _LOG)
        self.ref_next = now + self.ref_period
        if self.ref_next >= self.ref_stop:
            self.ref_next = math.inf

    def _event(self):
        time, _, kind, value = heapq.heappop(self.queue)
        p = self.p
        if kind == _PFD_REF:
            if self.dn:
                self.dn = False
            else:
                self.up = True
        elif kind == _PFD_FB:
            if self.up:
                self.up = False
            else:
                self.dn = True
        elif kind == _FB:
            if self.fb_edges is not None:
                self.fb_edges.append((time, value))
            if value:
                self._push(time + max(p.static_offset, 0.0), _PFD_FB)
            else:
                self.mon_count = (self.mon_count + 1) % 4
                level = (self.mon_count >> 1) & 1
                if level != self.mon_scheduled:
                    self.mon_scheduled = level
                    self._push(time + p.mon_delay, _MON, level)
        elif kind == _LOG:
            self.clk_log ^= 1
            return Edge(time, "clk_log", self.clk_log)
        else:
            self.clk_mon = value
            return Edge(time, "clk_mon", value)
        return None

    # continuous part
    def _pump(self):
        """Pump current as offset + slope * v on the curve segment that holds the pump node."""
        p = self.p
        if not self.cp_en or self.up == self.dn:
            return 0.0, 0.0
        sign, curve = (1.0, p.pump_up) if self.up else (-1.0, p.pump_dn)
        volts = p.pump_voltage
        index = bisect.bisect_right(volts, self.nodes[0]) - 1
        if index < 0:
            return sign * curve[0], 0.0
        if index >= len(volts) - 1:
            return sign * curve[-1], 0.0
        slope = (curve[index + 1] - curve[index]) / (volts[index + 1] - volts[index])
        return sign * (curve[index] - slope * volts[index]), sign * slope

    def _curve(self, v):
        p = self.p
        if self.up:
            return float(np.interp(v, p.pump_voltage, p.pump_up))
        return -float(np.interp(v, p.pump_voltage, p.pump_dn))

    def _span(self, pump):
        offset, slope = pump
        modes = self.modes.get(slope)
        if modes is None:
            modes = self.modes[slope] = _Modes(self.p, -slope)
        hold_rate = 1.0 / self.p.hold_tau if self.hold else 0.0
        return _Span(modes, self.nodes, offset, hold_rate, self.p.v_mid)

    def _substep(self, span, pump, linear):
        """Longest step up to `span` over which the linear pump stays on its curve."""
        offset, slope = pump
        if offset == 0.0 and slope == 0.0:
            self.substep = math.inf
            return span
        level = abs(offset + slope * self.nodes[0])
        # Floor the tolerance near the rails, where the current falls to nothing.
        tolerance = CURRENT_TOLERANCE * max(level, 0.01 * self.p.icp)
        step = min(span, 2.0 * self.substep)
        for _ in range(80):
            near = (linear.node(0, fraction * step) for fraction in (0.5, 1.0))
            if all(abs(self._curve(v) - offset - slope * v) <= tolerance for v in near):
                self.substep = step
                return step
            step *= 0.5
        raise PlantError(f"the pump current cannot be followed at {self.nodes[0]:.4g} V, t = {self.t:.4g} s")

    def _base(self):
        return self.p.band_hz[self.physical_band] + self.offset

    def _phase(self, linear, s):
        """VCO phase in cycles and frequency in Hz, s seconds after self.t."""
        p = self.p
        v, v_integral = linear.vtune(s)
        base = self._base() - p.kvco_hz_per_v * p.v_mid
        theta = (self.theta + base * s + self.offset_rate * 0.5 * s * s
                 + p.kvco_hz_per_v * v_integral)
        frequency = base + self.offset_rate * s + p.kvco_hz_per_v * v
        return theta, frequency

    def _commit(self, linear, s):
        p = self.p
        if self.vco_on:
            self.theta = self._phase(linear, s)[0]
        before = self.nodes[3]
        self.nodes = linear.nodes(s)
        self.offset += self.offset_rate * s
        self.t += s
        after = self.nodes[3]
        if before <= p.v_high < after or before >= p.v_low > after:
            self.rail_times.append(self.t)

    def _advance(self, target):
        """Move to `target`; stop early at an fb edge, returning False."""
        p = self.p
        while self.t < target:
            pump = self._pump()
            linear = self._span(pump)
            step = self._substep(target - self.t, pump, linear)
            if self.vco_on:
                theta, frequency = self._phase(linear, step)
                if frequency <= 0:
                    raise PlantError(f"VCO frequency {frequency:.4g} Hz at t = {self.t:.4g} s")
                if theta >= self.theta_next:
                    crossing = self._crossing(linear, step)
                    self._commit(linear, crossing)
                    self.theta = self.theta_next
                    self.theta_next += p.divide / 2
                    self.fb ^= 1
                    self._push(self.t + p.div_delay, _FB, self.fb)
                    return False
            self._commit(linear, step)
        return True

    def _crossing(self, linear, span):
        low, high = 0.0, span
        theta, frequency = self._phase(linear, 0.0)
        s = min(span, max(0.0, (self.theta_next - theta) / frequency))
        for _ in range(60):
            theta, frequency = self._phase(linear, s)
            error = theta - self.theta_next
            if abs(error) < 1e-12 or high - low < 1e-18:
                break
            if error > 0:
                high = s
            else:
                low = s
            step = s - error / frequency
            s = step if low < step < high else 0.5 * (low + high)
        return min(max(s, 0.0), span)


class _Modes:
    """Eigenmodes of the filter with a conductance from the pump node to ground.

    Node order: pump node (C2), C1, sense capacitor, vtune (C3). The network is made symmetric
    with the square roots of the capacitances, so its modes are real and orthogonal.
    """

    def __init__(self, p, conductance):
        g, gs, g3 = 1.0 / p.r, 1.0 / p.r_sense, 1.0 / p.r3
        network = np.array([[g + gs + g3 + conductance, -g, -gs, -g3],
                            [-g, g, 0.0, 0.0],
                            [-gs, 0.0, gs, 0.0],
                            [-g3, 0.0, 0.0, g3]])
        root = np.sqrt([p.c2, p.c1, p.c_sense, p.c3])
        rates, vectors = np.linalg.eigh(-network / np.outer(root, root))
        self.rates = rates.tolist()
        self.to_nodes = (vectors / root[:, None]).tolist()
        self.from_nodes = (vectors.T * root[None, :]).tolist()
        self.per_amp = (vectors[0] / root[0]).tolist()
        self.per_volt = (vectors.T @ root).tolist()


class _Span:
    """Node voltages and the integral of vtune, s seconds after the present state, in closed form."""

    def __init__(self, modes, nodes, current, hold_rate, v_mid):
        self.to_nodes = modes.to_nodes
        self.rates = [rate - hold_rate for rate in modes.rates]
        self.start = [_dot(row, nodes) for row in modes.from_nodes]
        self.drive = [current * a + hold_rate * v_mid * b for a, b in zip(modes.per_amp, modes.per_volt)]
        self.last, self.last_modes = None, None

    def _modes(self, s):
        # The step check, the fb edge search and the commit ask for the same instant in turn.
        if s == self.last:
            return self.last_modes
        if s == 0.0:
            return self.start, [0.0] * 4
        values, integrals = [], []
        for rate, start, drive in zip(self.rates, self.start, self.drive):
            x = rate * s
            # Take the series near x = 0, where (first - s) / rate cancels, as the charge mode's rate is near zero.
            if abs(x) < 1e-3:
                first = s * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0)
                second = s * s * (0.5 + x / 6.0 + x * x / 24.0 + x * x * x / 120.0)
            else:
                first = math.expm1(x) / rate
                second = (first - s) / rate
            values.append(start * math.exp(x) + drive * first)
            integrals.append(start * first + drive * second)
        self.last, self.last_modes = s, (values, integrals)
        return values, integrals

    def nodes(self, s):
        values = self._modes(s)[0]
        return [_dot(row, values) for row in self.to_nodes]

    def node(self, index, s):
        return _dot(self.to_nodes[index], self._modes(s)[0])

    def vtune(self, s):
        """vtune and its integral from now."""
        values, integrals = self._modes(s)
        row = self.to_nodes[3]
        return _dot(row, values), _dot(row, integrals)


def _dot(a, b):
    return a[0] * b[0] + a[1] * b[1] + a[2] * b[2] + a[3] * b[3]
