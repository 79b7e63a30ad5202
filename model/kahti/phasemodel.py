"""Phase-domain loop model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

TWO_PI = 2.0 * math.pi


class ModelError(ValueError):
    """Loop values with no physical meaning, or a loop the model can't solve."""


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return number


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0.0):
        raise ModelError("frequencies must be positive and finite")
    return f


@dataclass(frozen=True)
class LoopParams:
    icp: float        # A
    r: float          # ohm, zero resistor
    c1: float         # F
    c2: float         # F, on the pump output node, pump and wiring included
    r3: float         # ohm, to the varactor gates
    c3: float         # F, varactor capacitance on vtune at the lock point
    r_sense: float    # ohm, pump equaliser sense branch
    c_sense: float    # F
    kvco: float       # Hz/V
    divide: int = 32
    f_ref: float = 200e6
    kvco_fast: float = 0.0   # Hz/V that follows vtune at once, the rest with vco_tau; 0 for all
    vco_tau: float = 0.0     # s


class LoopModel:
    """Charge-pump loop: pump, filter with R3 and the sense branch, VCO and divider.

    The filter node `in` carries C2, R in series with C1, the sense branch (r_sense in series
    with c_sense) and R3 into the varactor capacitance C3 on vtune.
    """

    def __init__(self, params: LoopParams):
        for name in ("icp", "r", "c1", "c2", "r3", "c3", "r_sense", "c_sense", "kvco", "f_ref"):
            _positive(name, getattr(params, name))
        divide = params.divide
        if isinstance(divide, bool) or not isinstance(divide, (int, np.integer)) or divide < 1:
            raise ModelError(f"divide must be a whole number of at least 1, not {divide!r}")
        if params.vco_tau:
            _positive("vco_tau", params.vco_tau)
            _positive("kvco_fast", params.kvco_fast)
        self.params = params
        self.t_ref = 1.0 / params.f_ref

    # filter impedances
    def _branches(self, s):
        p = self.params
        return {
            "r": p.r + 1.0 / (s * p.c1),
            "r_sense": p.r_sense + 1.0 / (s * p.c_sense),
            "r3": p.r3 + 1.0 / (s * p.c3),
        }

    def _node_admittance(self, s):
        return s * self.params.c2 + sum(1.0 / z for z in self._branches(s).values())

    def node_impedance(self, f):
        """Impedance (ohm) on the pump output node."""
        s = 1j * TWO_PI * _frequencies(f)
        return 1.0 / self._node_admittance(s)

    def transimpedance(self, f):
        """vtune per pump current (ohm)."""
        s = 1j * TWO_PI * _frequencies(f)
        p = self.params
        return 1.0 / self._node_admittance(s) / (1.0 + s * p.r3 * p.c3)

    def _vco(self, s):
        """Output phase per volt on the varactors; part of K_vco follows the core's slow bias taps."""
        p = self.params
        if not p.vco_tau:
            return TWO_PI * p.kvco / s
        slow = p.kvco - p.kvco_fast
        return TWO_PI * (p.kvco_fast + slow / (1.0 + s * p.vco_tau)) / s

    # loop gain
    def open_loop(self, f, delay=True):
        """Complex G(j2πf), sampling delay included unless delay is False."""
        f = _frequencies(f)
        s = 1j * TWO_PI * f
        p = self.params
        gain = p.icp / TWO_PI * self.transimpedance(f) * self._vco(s) / p.divide
        if delay:
            gain = gain * np.exp(-s * self.t_ref / 2.0)
        return gain

    def _last_crossing(self, function, level):
        grid = np.logspace(2.0, math.log10(self.params.f_ref / 2.0), 1200)
        values = function(grid) - level
        above = np.nonzero(values > 0.0)[0]
        if above.size == 0 or values[0] <= 0.0 or above[-1] == grid.size - 1:
            raise ModelError(f"no crossing of {level:g} between 100 Hz and half the reference")
        index = above[-1]
        low, high = math.log(grid[index]), math.log(grid[index + 1])
        return math.exp(brentq(lambda x: float(function(math.exp(x))) - level, low, high,
                               xtol=1e-12, rtol=1e-12))

    def crossover(self):
        """Highest frequency (Hz) where |G| falls through 1."""
        return self._last_crossing(lambda f: np.log(np.abs(self.open_loop(f))), 0.0)

    def phase(self, f):
        """Unwrapped phase of G in degrees, sampling delay included, -180 at low frequency."""
        f = float(_frequencies(f))
        grid = np.logspace(1.0, math.log10(f), 2000)
        angles = np.unwrap(np.angle(self.open_loop(grid, delay=False)))
        angle = angles[-1] - 2.0 * math.pi * round((angles[0] + math.pi) / (2.0 * math.pi))
        return math.degrees(angle - TWO_PI * f * self.t_ref / 2.0)

    def phase_margin(self):
        """Degrees at the crossover, sampling delay included."""
        return 180.0 + self.phase(self.crossover())

    def closed_loop_bw(self):
        """Highest frequency (Hz) where |G/(1+G)| falls through 1/sqrt(2)."""
        def closed(f):
            gain = self.open_loop(f)
            return np.abs(gain / (1.0 + gain))
        return self._last_crossing(closed, 1.0 / math.sqrt(2.0))

    # noise transfers
    def input_to_output(self, f):
        """rad/rad from the phase at the PFD input to output phase: N·G/(1+G)."""
        gain = self.open_loop(f)
        return self.params.divide * gain / (1.0 + gain)

    def pump_to_output(self, f):
        """rad/A from a noise current on the pump output to output phase."""
        f = _frequencies(f)
        s = 1j * TWO_PI * f
        return self.transimpedance(f) * self._vco(s) / (1.0 + self.open_loop(f))

    def vco_to_output(self, f):
        """rad/rad from the VCO's own phase to output phase: 1/(1+G)."""
        return 1.0 / (1.0 + self.open_loop(f))

    def resistors(self):
        """(name, ohms, transfer) for each filter resistor; transfer(f) is rad/V of its series noise."""
        p = self.params
        values = {"r": p.r, "r_sense": p.r_sense, "r3": p.r3}

        def transfer_of(name):
            def transfer(f):
                f = _frequencies(f)
                s = 1j * TWO_PI * f
                branch = self._branches(s)[name]
                node = (1.0 / branch) / self._node_admittance(s)
                if name == "r3":
                    vtune = (node - 1.0) / (branch * s * p.c3)
                else:
                    vtune = node / (1.0 + s * p.r3 * p.c3)
                return vtune * self._vco(s) / (1.0 + self.open_loop(f))
            return transfer

        return [(name, values[name], transfer_of(name)) for name in ("r", "r3", "r_sense")]

    # settling after a start off lock
    def _state_matrices(self):
        p = self.params
        f_out = p.divide * p.f_ref
        # states: v2 (pump node), v1 (C1), v_sense, v3 (vtune), fb lag (s), slow vtune; pump current
        a = np.zeros((7, 7))
        g, gs, g3 = 1.0 / p.r, 1.0 / p.r_sense, 1.0 / p.r3
        a[0, :4] = np.array([-(g + gs + g3), g, gs, g3]) / p.c2
        a[0, 6] = 1.0 / p.c2
        a[1, 0], a[1, 1] = g / p.c1, -g / p.c1
        a[2, 0], a[2, 2] = gs / p.c_sense, -gs / p.c_sense
        a[3, 0], a[3, 3] = g3 / p.c3, -g3 / p.c3
        if p.vco_tau:
            a[4, 3] = -p.kvco_fast / f_out
            a[4, 5] = -(p.kvco - p.kvco_fast) / f_out
            a[5, 3], a[5, 5] = 1.0 / p.vco_tau, -1.0 / p.vco_tau
        else:
            a[4, 3] = -p.kvco / f_out
        return a

    def settle(self, cycles, lag, frequency_error, reset=0.0, icp_dn=None, offset=0.0):
        """fb lag at each of `cycles` reference edges after the pump starts, sampled detector.

        `lag` is fb behind ref (s) at the first edge and `frequency_error` the VCO's start offset
        from N·f_ref (Hz), every capacitor starting at the voltage that gives it. The pump drives
        UP from the ref edge to the fb edge (DN from the fb edge when fb leads), then both for
        `reset` seconds with DN at `icp_dn` (default I_cp). `offset` is the lag at which the
        detector and pump give no net charge, which the loop settles to. Returns (lag in s,
        vtune from lock in V at each pairing's first edge).
        """
        p = self.params
        cycles = int(cycles)
        if cycles < 1:
            raise ModelError("cycles must be at least 1")
        lag, frequency_error, reset, offset = float(lag), float(frequency_error), float(reset), float(offset)
        if not all(math.isfinite(x) for x in (lag, frequency_error, reset, offset)) or reset < 0.0:
            raise ModelError("starting errors must be finite and the reset pulse not negative")
        icp_up = p.icp
        icp_dn = p.icp if icp_dn is None else _positive("icp_dn", icp_dn)
        a = self._state_matrices()

        def advance(state, span, current):
            if span <= 0.0:
                return state
            return (expm(a * span) @ np.append(state, current))[:6]

        # fb edge of a pairing: its lag equals the lag state at that time
        def pulse_width(state, current):
            width = abs(state[4])
            for _ in range(4):
                width = abs(advance(state, width, current)[4])
            return width

        # the pump sees the lag less its offset; time from the first edge the pump sees
        start = frequency_error / p.kvco
        lag -= offset
        state = np.array([start, start, start, start, lag, start])
        leads = lag < 0.0
        now = min(0.0, lag)
        lags, vtunes = np.zeros(cycles), np.zeros(cycles)
        for cycle in range(cycles):
            ref_edge = cycle * self.t_ref
            lags[cycle], vtunes[cycle] = state[4], state[3]
            if leads:
                # DN from the fb edge until ref arrives
                state = advance(state, ref_edge - now, -icp_dn)
            else:
                # UP from the ref edge until fb arrives
                width = pulse_width(state, icp_up)
                lags[cycle] = width
                state = advance(state, width, icp_up)
                ref_edge += width
            if abs(lags[cycle]) >= self.t_ref / 2.0:
                raise ModelError(f"fb moved {lags[cycle] * 1e9:.2f} ns from ref at edge {cycle}, a cycle slip")
            state = advance(state, reset, icp_up - icp_dn)
            now = ref_edge + reset

            # find whether the next fb edge comes before the next ref edge
            next_ref = (cycle + 1) * self.t_ref
            idle = advance(state, next_ref - now, 0.0)
            leads = idle[4] < 0.0
            if leads:
                edge = next_ref + idle[4]
                for _ in range(4):
                    edge = next_ref + advance(state, edge - now, 0.0)[4]
                state = advance(state, edge - now, 0.0)
                state[4] = edge - next_ref
                now = edge
            else:
                state, now = idle, next_ref
        return lags + offset, vtunes


@dataclass(frozen=True)
class Spread:
    margin: float           # degrees, the worst
    margin_case: str
    crossover: float        # Hz, the farthest from the centre
    crossover_case: str


def spread(cases, centre=4e6):
    """Worst margin and the crossover farthest from `centre` over (name, margin, crossover) cases."""
    cases = list(cases)
    if not cases:
        raise ModelError("no loop cases to judge")
    for name, margin, crossover in cases:
        if not (math.isfinite(margin) and math.isfinite(crossover) and crossover > 0.0):
            raise ModelError(f"case {name}: margin {margin} and crossover {crossover} must be finite")
    worst = min(cases, key=lambda case: case[1])
    farthest = max(cases, key=lambda case: abs(math.log(case[2] / centre)))
    return Spread(worst[1], worst[0], farthest[2], farthest[0])
