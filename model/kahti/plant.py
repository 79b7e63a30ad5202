"""Behavioural time-domain model of the loop around the logic."""

import heapq
import math
from dataclasses import dataclass
from typing import NamedTuple


@dataclass(frozen=True)
class PlantParams:
    band_hz: tuple          # VCO frequency at v_mid for band codes 0..7 (Hz), falling with the code
    kvco_hz_per_v: float    # VCO gain near the lock point (Hz/V), positive
    v_mid: float            # V, vtune while hold is asserted
    v_low: float            # V, lowest vtune the pump reaches
    v_high: float           # V, highest vtune the pump reaches
    icp: float              # A, pump current
    r: float                # ohm, filter zero resistor
    c1: float               # F, integrating capacitor
    c2: float               # F, ripple capacitor with the varactor and pump capacitance
    hold_tau: float         # s, vtune's time constant towards v_mid while hold is asserted
    div_delay: float        # s, VCO edge to fb edge
    log_delay: float        # s, reference edge to clk_log edge
    mon_delay: float        # s, fb falling edge to clk_mon edge
    static_offset: float    # s, fb ahead of ref in lock
    f_ref: float = 200e6
    divide: int = 32

    def check(self):
        """Raise ValueError unless every field can be modelled."""
        bands = tuple(self.band_hz)
        if len(bands) != 8:
            raise ValueError(f"band_hz has {len(bands)} entries, 8 needed")
        numbers = [*bands, self.kvco_hz_per_v, self.v_mid, self.v_low, self.v_high, self.icp, self.r,
                   self.c1, self.c2, self.hold_tau, self.div_delay, self.log_delay, self.mon_delay,
                   self.static_offset, self.f_ref]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ValueError("every parameter must be a finite number")
        if min(bands) <= 0 or any(later >= earlier for earlier, later in zip(bands, bands[1:])):
            raise ValueError("band_hz must be positive and fall with the code")
        if not self.v_low < self.v_mid < self.v_high:
            raise ValueError("v_low < v_mid < v_high is needed")
        for name in ("kvco_hz_per_v", "icp", "r", "c1", "c2", "hold_tau", "f_ref"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in ("div_delay", "log_delay", "mon_delay"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if not isinstance(self.divide, int) or self.divide < 2 or self.divide % 2:
            raise ValueError("divide must be an even integer of at least 2")


class Edge(NamedTuple):
    time: float     # s
    clock: str      # clk_log or clk_mon
    level: int


class PlantError(RuntimeError):
    """The plant was driven into a state it does not model."""


_FB, _PFD_REF, _PFD_FB, _LOG, _MON = range(5)


class Plant:
    """PFD, pump, filter, VCO and dividers as equations, stepped from event to event.

    Between two events the pump current, hold and band are constant, so the filter and the
    VCO phase have closed forms. The filter is written as its total charge Q = C1*vc1 + C2*v
    and the split d = v - vc1 across R. Hold relaxes both capacitors towards v_mid with
    hold_tau. A pump that pushes vtune onto a rail holds it there while C1 catches up.
    """

    def __init__(self, params, mon_phase=0, log_phase=0, vtune=None, ref_delay=1e-9, vco_running=True):
        params.check()
        if mon_phase not in (0, 1, 2, 3) or log_phase not in (0, 1):
            raise ValueError("mon_phase is 0 to 3 and log_phase 0 or 1")
        self.p = params
        self.c_total = params.c1 + params.c2
        self.tau = params.r * params.c1 * params.c2 / self.c_total
        self.t = 0.0
        start = params.v_mid if vtune is None else float(vtune)
        if not params.v_low <= start <= params.v_high:
            raise ValueError(f"vtune {start} V is outside the rails")
        self.charge = self.c_total * start
        self.split = 0.0
        self.rail = 0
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
        self.rail_times = []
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
        return self._state(0.0, self._current())[2]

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
    def _current(self):
        if not self.cp_en or self.up == self.dn:
            return 0.0
        return self.p.icp if self.up else -self.p.icp

    def _base(self):
        return self.p.band_hz[self.physical_band] + self.offset

    def _state(self, s, current):
        """Charge, split, vtune and the integral of vtune, s seconds after self.t."""
        p = self.p
        if self.rail:
            v_rail = p.v_high if self.rail > 0 else p.v_low
            time_constant = p.r * p.c1
            split = self.split * math.exp(-s / time_constant)
            charge = self.c_total * v_rail - p.c1 * split
            return charge, split, v_rail, v_rail * s
        if self.hold:
            settle = p.hold_tau
            final = self.c_total * p.v_mid + current * p.hold_tau
            decay = -math.expm1(-s / settle)
            charge = final + (self.charge - final) * (1 - decay)
            charge_integral = final * s + (self.charge - final) * settle * decay
            split_tau = 1.0 / (1.0 / self.tau + 1.0 / p.hold_tau)
        else:
            charge = self.charge + current * s
            charge_integral = self.charge * s + 0.5 * current * s * s
            split_tau = self.tau
        split_final = current * split_tau / p.c2
        decay = -math.expm1(-s / split_tau)
        split = split_final + (self.split - split_final) * (1 - decay)
        split_integral = split_final * s + (self.split - split_final) * split_tau * decay
        v = (charge + p.c1 * split) / self.c_total
        return charge, split, v, (charge_integral + p.c1 * split_integral) / self.c_total

    def _phase(self, s, current):
        """VCO phase in cycles and frequency in Hz, s seconds after self.t."""
        p = self.p
        _, _, v, v_integral = self._state(s, current)
        base = self._base() - p.kvco_hz_per_v * p.v_mid
        theta = (self.theta + base * s + self.offset_rate * 0.5 * s * s
                 + p.kvco_hz_per_v * v_integral)
        frequency = base + self.offset_rate * s + p.kvco_hz_per_v * v
        return theta, frequency

    def _commit(self, s, current):
        if self.vco_on:
            self.theta = self._phase(s, current)[0]
        self.charge, self.split, _, _ = self._state(s, current)
        self.offset += self.offset_rate * s
        self.t += s

    def _advance(self, target):
        """Move to `target`; stop early at an fb edge, returning False."""
        p = self.p
        while self.t < target:
            span = target - self.t
            current = self._current()
            if self.rail and current * self.rail <= 0:
                self.rail = 0
            step, reach = span, 0
            if not self.rail and current != 0:
                direction = 1 if current > 0 else -1
                v_rail = p.v_high if direction > 0 else p.v_low
                if (self._state(span, current)[2] - v_rail) * direction >= 0:
                    step, reach = self._rail_time(span, current, v_rail, direction), direction
            if self.vco_on:
                theta, frequency = self._phase(step, current)
                if frequency <= 0:
                    raise PlantError(f"VCO frequency {frequency:.4g} Hz at t = {self.t:.4g} s")
                if theta >= self.theta_next:
                    crossing = self._crossing(step, current)
                    self._commit(crossing, current)
                    self.theta = self.theta_next
                    self.theta_next += p.divide / 2
                    self.fb ^= 1
                    self._push(self.t + p.div_delay, _FB, self.fb)
                    return False
            self._commit(step, current)
            if reach:
                self.rail = reach
                self.rail_times.append(self.t)
        return True

    def _rail_time(self, span, current, v_rail, direction):
        low, high = 0.0, span
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (self._state(middle, current)[2] - v_rail) * direction >= 0:
                high = middle
            else:
                low = middle
        return high

    def _crossing(self, span, current):
        low, high = 0.0, span
        theta, frequency = self._phase(0.0, current)
        s = min(span, max(0.0, (self.theta_next - theta) / frequency))
        for _ in range(60):
            theta, frequency = self._phase(s, current)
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
