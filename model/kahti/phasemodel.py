"""Phase-domain loop model"""

import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

TWO_PI = 2.0 * math.pi
GRID_POINTS = 2000
GRID_DECADES = 6.0
STIFFNESS = 1e4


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


def _not_negative(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number < 0.0:
        raise ModelError(f"{name} must be zero or positive and finite, not {value!r}")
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
    latency: float = 0.0     # s from a VCO phase change to the pump's charge, divider and PFD to pump


def _sample(a, b, period, latency):
    """e^{AT} - I, e^{A(T - tau)}·B and the whole periods in `latency` = m·T + tau."""
    whole = int(latency // period)
    part = latency - whole * period
    n = a.shape[0]

    # take e^{AT} - I as A times the integral of e^{At}, which stays exact for a short period
    block = np.zeros((2 * n, 2 * n))
    block[:n, :n], block[:n, n:] = a, np.eye(n)
    integral = expm(block * period)[:n, n:]
    return a @ integral, expm(a * (period - part)) @ b, whole


def discretise(a, b, c, period, latency=0.0):
    """Discrete system, dt = `period`, from a charge at each sample to c·x at the samples.

    The charge of sample k lands `latency` after it, so a continuous (A, B, C) gives
    x[k+1] = e^{AT}·x[k] + e^{A(T - tau)}·B·q[k] for tau below T, and each whole period of
    latency adds a z^-1.
    """
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float).reshape(-1)
    c = np.asarray(c, dtype=float).reshape(-1)
    period = _positive("period", period)
    latency = _not_negative("latency", latency)
    step, gamma, whole = _sample(a, b, period, latency)
    n = a.shape[0]
    size = n + whole
    phi = np.zeros((size, size))
    phi[:n, :n] = np.eye(n) + step
    entry = np.zeros(size)
    if whole:
        # hold the charge in a shift register for the whole periods
        phi[:n, n] = gamma
        for index in range(n, size - 1):
            phi[index, index + 1] = 1.0
        entry[-1] = 1.0
    else:
        entry[:] = gamma
    return control.ss(phi, entry[:, None], np.concatenate([c, np.zeros(whole)])[None, :], 0.0, dt=period)


def _w_plane(gain):
    """Continuous system equal to a discrete one on the unit circle, z = (1 + sT/2)/(1 - sT/2)."""
    system = control.ss(gain)
    phi, gamma, c, d = system.A, system.B, system.C, system.D
    rate = 2.0 / system.dt
    identity = np.eye(phi.shape[0])
    try:
        inverse = np.linalg.inv(identity + phi)
    except np.linalg.LinAlgError:
        raise ModelError("the discrete loop has a pole at z = -1") from None
    a = rate * inverse @ (phi - identity)
    return control.ss(a, inverse @ gamma, c @ (rate * identity - a), d - c @ inverse @ gamma)


def loop_margin(gain, limit=None, delay=0.0):
    """Phase margin (degrees) and crossover (Hz) of a loop gain, from control.stability_margins.

    `gain` is a continuous or discrete control system whose magnitude is above one at the low
    end of the grid and falls through one exactly once below `limit` Hz (half the sample rate of
    a discrete system). `delay` (s) is a pure delay on a continuous gain.
    """
    delay = _not_negative("delay", delay)
    discrete = gain.isdtime(strict=True)
    if discrete:
        if delay:
            raise ModelError("a discrete loop carries its delay in its own states")
        limit = 0.5 / gain.dt
    else:
        limit = _positive("limit", limit)
    omega_limit = TWO_PI * limit

    def response(omega):
        omega = np.atleast_1d(omega)
        point = np.exp(1j * omega * gain.dt) if discrete else 1j * omega
        return np.asarray(gain(point), dtype=complex).reshape(omega.shape)

    # The polynomial roots of a discrete loop lose accuracy near its double pole at z = 1, so
    # the margins are taken in the w-plane, which holds every value of L on the unit circle
    # and moves ω to (2/T)·tan(ωT/2).
    system = _w_plane(gain) if discrete else gain
    with np.errstate(all="ignore"):
        _, margins, _, _, crossings, _ = control.stability_margins(system, returnall=True, method="poly")
    margins, crossings = np.atleast_1d(margins).astype(float), np.atleast_1d(crossings).astype(float)
    if discrete:
        crossings = 2.0 / gain.dt * np.arctan(crossings * gain.dt / 2.0)
    inside = np.isfinite(crossings) & (crossings > 0.0) & (crossings <= omega_limit)
    margins, crossings = margins[inside], crossings[inside]
    confirmed = np.abs(np.log(np.abs(response(crossings)))) < 1e-6 if crossings.size else np.zeros(0, bool)

    # count the crossings on a grid as well, since the polynomial roots are filtered loosely
    grid = np.geomspace(omega_limit / 10.0 ** GRID_DECADES, omega_limit, GRID_POINTS)
    values = response(grid)
    above = np.abs(values) > 1.0
    changes = np.count_nonzero(above[1:] != above[:-1])
    if not above[0] or changes != 1 or crossings.size != 1 or not confirmed.all() or not np.isfinite(margins).all():
        raise ModelError(f"the loop gain needs exactly one unity crossing below {limit / 1e6:.4g} MHz, "
                         f"falling from above one: {changes} on the grid, {crossings.size} from stability_margins, "
                         f"{np.count_nonzero(confirmed)} of them with |L| = 1")
    crossing, wrapped = float(crossings[0]), float(margins[0])

    # stability_margins wraps the margin into [-180, 180), so unwrap from the grid's low end,
    # where an integrating loop lags by up to a full turn
    below = grid < crossing
    path = np.unwrap(np.angle(np.append(values[below], response(crossing))))
    path -= TWO_PI * math.ceil(path[0] / TWO_PI)
    margin = 180.0 + math.degrees(path[-1])
    if abs((margin - wrapped + 180.0) % 360.0 - 180.0) > 1e-6:
        raise ModelError(f"stability_margins gives {wrapped:.3f} deg where the loop's phase gives {margin:.3f} deg")

    # take the delay's phase exactly: its magnitude is one, so the crossover stays
    frequency = crossing / TWO_PI
    return margin - 360.0 * frequency * delay, frequency


@dataclass(frozen=True)
class Margins:
    sampled_margin: float        # degrees, detector sampled at the reference edges, latency included
    sampled_crossover: float     # Hz
    unsampled_margin: float      # degrees, latency as a pure delay, no sampling
    unsampled_crossover: float   # Hz
    latency: float               # s

    def summary(self):
        return (f"model loop with {self.latency * 1e12:.0f} ps latency: margin {self.sampled_margin:.2f} deg "
                f"at {self.sampled_crossover / 1e6:.3f} MHz sampled, {self.unsampled_margin:.2f} deg "
                f"at {self.unsampled_crossover / 1e6:.3f} MHz unsampled")


class LoopModel:
    """Charge-pump loop: pump, filter with R3 and the sense branch, VCO and divider.

    The filter node `in` carries C2, R in series with C1, the sense branch (r_sense in series
    with c_sense) and R3 into the varactor capacitance C3 on vtune. The detector samples the
    lag at each reference edge and the pump delivers its charge `latency` later.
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
        self.latency = _not_negative("latency", params.latency)
        self.params = params
        self.t_ref = 1.0 / params.f_ref
        self._margins = None
        self._samples = None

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

    # continuous loop
    def continuous(self):
        """G(s) as a control.TransferFunction, fb phase per PFD phase, latency left out."""
        p = self.params
        s = control.tf("s")
        rest = s * p.c2 + 1 / (p.r + 1 / (s * p.c1)) + 1 / (p.r_sense + 1 / (s * p.c_sense))
        transimpedance = 1 / (rest * (1 + s * p.r3 * p.c3) + s * p.c3)
        kvco = p.kvco if not p.vco_tau else p.kvco_fast + (p.kvco - p.kvco_fast) / (1 + s * p.vco_tau)
        detector = p.icp / TWO_PI
        vco = TWO_PI * kvco / s
        return detector * transimpedance * vco / p.divide

    def _continuous_gain(self, f):
        s = 1j * TWO_PI * f
        p = self.params
        gain = p.icp / TWO_PI * self.transimpedance(f) * self._vco(s) / p.divide
        return gain * np.exp(-s * self.latency)

    # sampled loop
    def _plant(self):
        """(A, B, C) from pump current to fb lag behind ref (s), P(s) = Z(s)·K_vco/(f_out·s)."""
        a = self._state_matrices()
        states = 6 if self.params.vco_tau else 5
        a, b, c = a[:states, :states], a[:states, 6], -np.eye(states)[4]

        # The error of e^{AT} grows with |A|·T, so a loop with a time constant far below T_ref
        # is refused rather than sampled with a few per cent of error.
        stiffness = np.linalg.norm(a, 1) * self.t_ref
        if stiffness > STIFFNESS:
            raise ModelError(f"a filter time constant near {self.t_ref / stiffness:.2g} s is too short beside "
                             f"T_ref = {self.t_ref:.3g} s to sample the loop exactly (|A|·T = {stiffness:.3g})")
        return a, b, c

    def _sampled_parts(self):
        if self._samples is None:
            a, b, c = self._plant()
            self._samples = (*_sample(a, b, self.t_ref, self.latency), c)
        return self._samples

    def sampled(self):
        """L(z) = I_cp·P_d(z) as a discrete control.StateSpace, dt = T_ref, latency included."""
        a, b, c = self._plant()
        return self.params.icp * discretise(a, b, c, self.t_ref, self.latency)

    def _sampled_gain(self, f):
        """L at z = exp(j2πf/f_ref), which repeats every f_ref."""
        step, gamma, whole, output = self._sampled_parts()
        theta = TWO_PI * np.atleast_1d(f) * self.t_ref
        shift = 2j * np.sin(theta / 2.0) * np.exp(0.5j * theta)
        n = output.size
        matrices = shift[:, None, None] * np.eye(n) - step
        states = np.linalg.solve(matrices, np.broadcast_to(gamma, (theta.size, n))[..., None])[..., 0]
        gain = self.params.icp * (states @ output) * np.exp(-1j * theta * whole)
        return gain.reshape(np.shape(f))

    # loop gain
    def open_loop(self, f, sampled=True):
        """Complex loop gain, fb phase per PFD phase, latency included.

        The sampled loop L(z) is given at z = exp(j2πf/f_ref) up to f_ref/2, and the continuous
        loop G(j2πf)·exp(-j2πf·latency) at any frequency when `sampled` is False.
        """
        f = _frequencies(f)
        if not sampled:
            return self._continuous_gain(f)
        if np.any(f > 0.5 * self.params.f_ref * (1.0 + 1e-12)):
            raise ModelError(f"the sampled loop is given up to f_ref/2 ({self.params.f_ref / 2e6:.4g} MHz)")
        return self._sampled_gain(f)

    def margins(self):
        """Margin and crossover of the sampled loop and of the continuous loop, latency in both."""
        if self._margins is None:
            # the continuous loop takes its latency as an exact delay rather than a Padé fit
            sampled = loop_margin(self.sampled())
            unsampled = loop_margin(self.continuous(), 0.5 * self.params.f_ref, self.latency)
            self._margins = Margins(*sampled, *unsampled, self.latency)
        return self._margins

    def summary(self):
        return self.margins().summary()

    def crossover(self):
        """Frequency (Hz) where |L| of the sampled loop falls through 1."""
        return self.margins().sampled_crossover

    def phase(self, f):
        """Unwrapped phase of the sampled loop in degrees, latency included, -180 at low frequency."""
        f = float(_frequencies(f))
        grid = np.geomspace(10.0, f, GRID_POINTS)
        angles = np.unwrap(np.angle(self.open_loop(grid)))
        angle = angles[-1] - TWO_PI * round((angles[0] + math.pi) / TWO_PI)
        return math.degrees(angle)

    def phase_margin(self):
        """Degrees at the crossover of the sampled loop, latency included."""
        return self.margins().sampled_margin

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

    def closed_loop_bw(self, sampled=True):
        """Highest frequency (Hz) below f_ref/2 where |L/(1+L)| falls through 1/sqrt(2), sampled unless told."""
        def closed(f):
            gain = self.open_loop(f, sampled)
            return np.abs(gain / (1.0 + gain))
        return self._last_crossing(closed, 1.0 / math.sqrt(2.0))

    # noise transfers
    def input_to_output(self, f):
        """rad/rad from the phase at the PFD input to output phase: N·G/(1+L).

        G is the continuous loop with its latency and L the sampled loop. Only the part of the
        output at the input's own frequency is given, without the images that sampling adds.
        """
        f = _frequencies(f)
        return self.params.divide * self._continuous_gain(f) / (1.0 + self._sampled_gain(f))

    def pump_to_output(self, f):
        """rad/A from a noise current on the pump output to output phase: Z·2πK/s·(1 - G/(1+L))."""
        f = _frequencies(f)
        s = 1j * TWO_PI * f
        return self.transimpedance(f) * self._vco(s) * self.vco_to_output(f)

    def vco_to_output(self, f):
        """rad/rad from the VCO's own phase to output phase: 1 - G/(1+L), which is 1/(1+G) unsampled."""
        f = _frequencies(f)
        return 1.0 - self._continuous_gain(f) / (1.0 + self._sampled_gain(f))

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
                return vtune * self._vco(s) * self.vco_to_output(f)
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

    def settle(self, cycles, lag, frequency_error, reset=0.0, icp_dn=None, offset=0.0, charge=None, current=None):
        """fb lag at each of `cycles` reference edges after the pump starts, sampled detector.

        `lag` is fb behind ref (s) at the first edge and `frequency_error` the VCO's start offset
        from N·f_ref (Hz), every capacitor starting at the voltage that gives it. The detector
        raises UP at the ref edge and DN at the fb edge, and both fall `reset` seconds after the
        later one, with DN at `icp_dn` (default I_cp). The pump follows the detector `latency`
        later, so each pulse starts that long after the edge that opens it and lasts the
        pairing's width. `offset` is the lag at which the detector and pump give no net charge,
        which the loop settles to. Returns (lag in s, vtune from lock in V at each pairing's
        first edge).

        With `charge`, a function from the lag at the PFD pins to the net charge of its pairing
        (C), each pairing instead gives one pulse of `current` (default I_cp) that carries that
        charge, from `latency` after its first edge; `offset` and `reset` are then left to the
        function. The pulse must start after the fb edge, so the latency must exceed every width.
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
        latency = self.latency
        if charge is not None:
            pulse = p.icp if current is None else _positive("current", current)
            offset, reset = 0.0, 0.0

        # refuse a loop too stiff to step exactly
        self._plant()
        a = self._state_matrices()

        def advance(state, span, current):
            if span <= 0.0:
                return state
            return (expm(a * span) @ np.append(state, current))[:6]

        # step the state through the pump's current changes up to `stop`
        def run(start, stop, changes):
            state, now, current = start
            for index, (time, change) in enumerate(changes):
                if time > stop:
                    return (advance(state, stop - now, current), stop, current), changes[index:]
                state, now, current = advance(state, time - now, current), max(now, time), current + change
            return (advance(state, stop - now, current), max(now, stop), current), []

        # the pump sees the lag less its offset; time from the first edge the pump sees
        start = frequency_error / p.kvco
        lag -= offset
        here = (np.array([start, start, start, start, lag, start]), min(0.0, lag), 0.0)
        pending = []
        lags, vtunes = np.zeros(cycles), np.zeros(cycles)
        for cycle in range(cycles):
            ref_edge = cycle * self.t_ref

            # find the fb edge, with this pairing's UP already on when fb lags
            at_ref, after = run(here, ref_edge, pending)
            opening = [] if at_ref[0][4] < 0.0 or charge is not None else [(ref_edge + latency, icp_up)]
            if opening:
                base, changes = at_ref, sorted(after + opening)
            else:
                base, changes = here, pending
            edge = ref_edge + at_ref[0][4]
            for _ in range(5):
                edge = ref_edge + run(base, max(edge, base[1]), changes)[0][0][4]
            width = edge - ref_edge
            if abs(width) >= self.t_ref / 2.0:
                raise ModelError(f"fb moved {width * 1e9:.2f} ns from ref at edge {cycle}, a cycle slip")

            # stop at the pairing's first edge and queue its pulses
            here, pending = run(here, min(ref_edge, edge), pending)
            lags[cycle], vtunes[cycle] = width, here[0][3]
            if charge is not None:
                if abs(width) >= latency:
                    raise ModelError(f"fb moved {width * 1e12:.0f} ps from ref at edge {cycle}, past the "
                                     f"{latency * 1e12:.0f} ps latency that a charge pulse needs")
                amount = float(charge(width))
                if not math.isfinite(amount):
                    raise ModelError(f"no charge for a lag of {width * 1e12:.1f} ps")
                begin = min(ref_edge, edge) + latency
                sign = 1.0 if amount >= 0.0 else -1.0
                pending = sorted(pending + [(begin, sign * pulse), (begin + abs(amount) / pulse, -sign * pulse)])
                continue
            end = max(ref_edge, edge) + reset + latency
            pending = sorted(pending + [(ref_edge + latency, icp_up), (end, -icp_up),
                                        (edge + latency, -icp_dn), (end, icp_dn)])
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
