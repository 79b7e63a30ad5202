"""Impulse sensitivity function and LTV phase noise estimate."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .waves import WaveformError, crossings, read_wrdata


@dataclass
class Isf:
    """Sampled ISF of one node: Gamma(x) = q_max * dphi / dq at the kick phases x (rad)."""

    phase: np.ndarray
    gamma: np.ndarray
    period: float
    q_max: float
    kick_charge: float


@dataclass
class Fourier:
    """Gamma(x) = c[0]/2 + sum over n >= 1 of c[n] * cos(n x + theta[n]).

    c[0] is therefore twice the mean of Gamma, as in the LTV phase noise theory, and
    rms is the root mean square of Gamma over one cycle.
    """

    c: np.ndarray
    theta: np.ndarray
    rms: float

    @property
    def c0(self):
        return float(self.c[0])

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        n = np.arange(1, self.c.size)
        terms = self.c[1:] * np.cos(np.multiply.outer(x, n) + self.theta[1:])
        return self.c[0] / 2 + terms.sum(axis=-1)


@dataclass
class KickResponse:
    """Phase step of each kick (rad), positive when the kicked run leads the reference.

    `total` holds the whole step, slow modes included, `fast` the part that has settled
    `settle` cycles after the kick, `taus` the slow time constant fitted (s), if any, and
    `residual` the rms misfit of the delay between the runs (s).
    """

    total: np.ndarray
    fast: np.ndarray
    taus: tuple
    residual: float


@dataclass
class PhaseNoise:
    """LTV phase noise estimate at one offset; every figure is an estimate, not a simulation."""

    offset: float
    white_dbc: float
    flicker_dbc: float
    total_dbc: float
    corner: float


def edges_of(time, outp, outn, start=0.0):
    """Rising zero crossings of the differential output after `start`."""
    edges = crossings(time, np.asarray(outp) - np.asarray(outn), 0.0, "rise")
    return edges[edges >= start]


def phase_shifts(edges, reference, kick_times, settle=8, modes=0, phases=None, harmonics=2):
    """Fit the delay between a kicked and an unkicked run as a sum of kick responses.

    `edges` and `reference` are the rising crossings of the two runs, edge for edge.
    Each kick adds a delay step and, with `modes` = 1, a slow term
    b * (1 - exp(-t / tau)) that builds up after it (a bias node that a kick disturbs
    and that pulls the frequency while it recovers). The responses add, so every
    crossing constrains every earlier kick. Crossings within `settle` cycles after a
    kick are left out, because the amplitude is still recovering there. The time
    constant is found by a search over a logarithmic grid.

    A slow part is too small to fit kick by kick, so with the kicks' `phases` (rad)
    its amplitude b is taken as a Fourier series of the phase up to `harmonics`.
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if reference.size < 3 or edges.size < 3:
        raise WaveformError("fewer than three crossings in a run")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be given in increasing order")
    period = float(np.mean(np.diff(reference)))

    # pair the edges of both runs
    count = min(edges.size, reference.size)
    delay = edges[:count] - reference[:count]
    at = reference[:count]
    if np.any(np.abs(delay[at < kicks[0]]) > period / 4):
        raise WaveformError("kicked and reference runs disagree before the first kick")

    # keep settled crossings and check that each kick has some
    since = at[:, None] - kicks[None, :]
    used = ~np.any((since > -0.5 * period) & (since < settle * period), axis=1) & (at > kicks[0] - 20 * period)
    ends = np.append(kicks[1:], np.inf)
    for index, (kick, end) in enumerate(zip(kicks, ends)):
        if np.count_nonzero(used & (at > kick) & (at < end)) < 2:
            raise WaveformError(f"kick {index} at {kick:.4g} s has no settled crossings after it")
    since, target = since[used], delay[used]
    after = (since > 0).astype(float)

    # shape the slow amplitude over the kick phase
    if phases is None:
        basis = np.eye(kicks.size)
    else:
        phases = np.asarray(phases, dtype=float)
        orders = np.arange(1, harmonics + 1)
        basis = np.column_stack([np.ones(kicks.size), np.cos(np.outer(phases, orders)), np.sin(np.outer(phases, orders))])

    # search the slow time constants
    span = float(at[-1] - kicks[0])
    grid = np.geomspace(4 * period, span, 24)
    best = None
    for taus in _combinations(grid, modes):
        columns = [after] + [(after * (1 - np.exp(-np.clip(since, 0, None) / tau))) @ basis for tau in taus]
        design = np.concatenate(columns, axis=1)
        solution, *_ = np.linalg.lstsq(design, target, rcond=None)
        residual = float(np.sqrt(np.mean((design @ solution - target) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, taus, solution)
    residual, taus, solution = best

    # convert delay steps to phase steps
    fast = solution[:kicks.size]
    slow = [basis @ part for part in np.split(solution[kicks.size:], modes)] if modes else []
    scale = -2 * math.pi / period
    return KickResponse(scale * (fast + sum(slow)), scale * fast, tuple(taus), residual)


def _combinations(grid, modes):
    # Two slow modes trade off against each other and leave Gamma meaningless.
    if modes == 0:
        return [()]
    if modes == 1:
        return [(tau,) for tau in grid]
    raise ValueError("at most one slow mode is fitted")


def kick_phases(edges, kick_times, period):
    """Phase of each kick (rad) after the last rising crossing of the kicked run before it."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    index = np.searchsorted(edges, kicks, side="right") - 1
    if np.any(index < 0):
        raise WaveformError("a kick comes before the first crossing")
    return np.mod(2 * math.pi * (kicks - edges[index]) / period, 2 * math.pi)


def extract_isf(edges, reference, kick_times, kick_charge, q_max, settle=8, modes=0):
    """ISF of the kicked node from one kicked and one unkicked run, and the kick fit.

    Each kick of `kick_charge` coulombs shifts the phase by dphi, and Gamma(x) = q_max *
    dphi / dq at the kick's phase x, where x = 0 is a rising crossing of the output.
    dphi is the whole step, slow modes included (see phase_shifts). With q_max = C_node
    * V_swing an ideal single-node LC tank gives Gamma = cos(x).
    """
    if not kick_charge > 0 or not q_max > 0:
        raise ValueError("kick charge and q_max must be positive")
    reference = np.asarray(reference, dtype=float)
    period = float(np.mean(np.diff(reference)))
    phase = kick_phases(edges, kick_times, period)
    response = phase_shifts(edges, reference, kick_times, settle, modes, phase)
    order = np.argsort(phase)
    scale = q_max / kick_charge
    result = Isf(phase[order], scale * response.total[order], period, q_max, kick_charge)
    fast = Isf(phase[order], scale * response.fast[order], period, q_max, kick_charge)
    return result, fast, response


def dc_c0(edges, reference, start, stop, current, q_max):
    """c0 from the frequency shift that a steady current into the node leaves.

    A current I adds dphi/dt = (c0 / 2) * I / q_max, so c0 follows from the slope of the
    delay between the two runs over [start, stop], once every slow mode has settled.
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if current == 0 or not q_max > 0:
        raise ValueError("the current must not be zero and q_max must be positive")
    count = min(edges.size, reference.size)
    at = reference[:count]
    inside = (at >= start) & (at <= stop)
    if np.count_nonzero(inside) < 10:
        raise WaveformError(f"only {np.count_nonzero(inside)} crossings between {start:.4g} and {stop:.4g} s")
    period = float(np.mean(np.diff(reference)))
    slope = np.polyfit(at[inside], edges[:count][inside] - at[inside], 1)[0]
    return 2 * q_max * (-2 * math.pi * slope / period) / current


def fourier(isf, harmonics=None):
    """Fourier series of an ISF by least squares over its kick phases."""
    phase = np.asarray(isf.phase, dtype=float)
    gamma = np.asarray(isf.gamma, dtype=float)
    if phase.size < 3 or phase.size != gamma.size or not np.all(np.isfinite(gamma)):
        raise ValueError("an ISF needs three or more finite samples")

    # refuse a cycle that the kicks leave uncovered
    ordered = np.sort(np.mod(phase, 2 * math.pi))
    gaps = np.diff(np.append(ordered, ordered[0] + 2 * math.pi))
    if gaps.max() > 3 * 2 * math.pi / phase.size:
        raise ValueError(f"the kicks leave {gaps.max():.2f} rad of the cycle uncovered")

    # fit c0/2 plus cosine and sine terms
    if harmonics is None:
        harmonics = min(12, (phase.size - 1) // 2)
    n = np.arange(1, harmonics + 1)
    design = np.column_stack([np.full(phase.size, 0.5), np.cos(np.outer(phase, n)), np.sin(np.outer(phase, n))])
    solution, *_ = np.linalg.lstsq(design, gamma, rcond=None)
    a, b = solution[1:harmonics + 1], solution[harmonics + 1:]
    c = np.concatenate([[solution[0]], np.hypot(a, b)])
    theta = np.concatenate([[0.0], np.arctan2(-b, a)])
    rms = math.sqrt(c[0] ** 2 / 4 + np.sum(c[1:] ** 2) / 2)
    return Fourier(c, theta, rms)


def white_dbc(gamma_rms, density, q_max, offset):
    """L(df) = 10 log10(Gamma_rms^2 * (i_n^2/df) / (2 q_max^2 (2 pi df)^2)), an estimate.

    `density` is the single-sided white current density i_n^2/df in A^2/Hz.
    """
    return _dbc(gamma_rms ** 2 * density, q_max, offset)


def flicker_dbc(c0, density, q_max, offset):
    """1/f^3 part, L(df) = 10 log10(c0^2 * (i_n^2/df) / (8 q_max^2 (2 pi df)^2)), an estimate.

    `density` is the flicker current density at the offset itself, i_n^2/df * f_1/f / df
    for a source whose 1/f corner is f_1/f.
    """
    return _dbc(c0 ** 2 / 4 * density, q_max, offset)


def flicker_corner(c0, gamma_rms, f_flicker):
    """1/f^3 corner of the phase noise, f_1/f * (c0 / (2 Gamma_rms))^2.

    This is where flicker_dbc meets white_dbc for one source whose current noise has its
    1/f corner at f_flicker.
    """
    if not gamma_rms > 0:
        raise ValueError("Gamma_rms must be positive")
    return f_flicker * (c0 / (2 * gamma_rms)) ** 2


def _dbc(weighted, q_max, offset):
    if not q_max > 0 or not offset > 0:
        raise ValueError("q_max and the offset must be positive")
    if not np.isfinite(weighted) or weighted <= 0:
        raise ValueError(f"weighted noise density {weighted} is not positive")
    return 10 * math.log10(weighted / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def cyclostationary(series, bias_phases, white, flicker, q_max, offset):
    """Phase noise from noise sampled at bias points over the cycle, an estimate.

    `series` is the Fourier series of the ISF of node p; node n is its mirror image, with
    Gamma_n(x) = Gamma_p(x + pi). `white` holds three arrays over `bias_phases`: the
    white current densities into p and into n and their cross density (A^2/Hz). Each
    entry of `flicker` is one source, as two signed arrays of its amplitude into p and
    into n (A/sqrt(Hz)) at the offset. White noise adds Gamma_eff^2 averaged over the
    cycle and each flicker source the square of its averaged Gamma_eff, which is its
    own (c0/2)^2.
    """
    x = np.asarray(bias_phases, dtype=float)
    pp, nn, pn = (np.asarray(part, dtype=float) for part in white)
    if x.size < 4 or not (pp.shape == nn.shape == pn.shape == x.shape):
        raise ValueError("white densities must be given at four or more bias points")
    if np.any(pp < 0) or np.any(nn < 0) or not np.all(np.isfinite([pp, nn, pn])):
        raise ValueError("white densities must be finite and not negative")
    gamma_p, gamma_n = series(x), series(x + math.pi)

    # average the weighted densities over the cycle
    weighted_white = float(np.mean(gamma_p ** 2 * pp + gamma_n ** 2 * nn + 2 * gamma_p * gamma_n * pn))
    weighted_flicker = 0.0
    for into_p, into_n in flicker:
        into_p, into_n = np.asarray(into_p, dtype=float), np.asarray(into_n, dtype=float)
        if into_p.shape != x.shape or into_n.shape != x.shape or not np.all(np.isfinite([into_p, into_n])):
            raise ValueError("a flicker source must be given at every bias point")
        weighted_flicker += float(np.mean(gamma_p * into_p + gamma_n * into_n)) ** 2

    # combine and find the 1/f^3 corner
    white_part = _dbc(weighted_white, q_max, offset)
    flicker_part = _dbc(weighted_flicker, q_max, offset) if weighted_flicker > 0 else -math.inf
    total = _dbc(weighted_white + weighted_flicker, q_max, offset)
    return PhaseNoise(offset, white_part, flicker_part, total, offset * weighted_flicker / weighted_white)


def read_run(path, start=0.0):
    """Time and the two tank nodes from a wrdata file of v(outp) v(outn)."""
    waves = read_wrdata(path, ["outp", "outn"])
    time, outp = waves["outp"]
    _, outn = waves["outn"]
    if time[-1] <= start:
        raise WaveformError(f"{path}: run ends at {time[-1]:.4g} s, before {start:.4g} s")
    return time, outp, outn


NOISE_MARK = re.compile(r"^pn_noise phase=(\d+) output=([pnd]) band=(white|flicker)\s*$")
NOISE_LINE = re.compile(r"^(onoise_.+?|frequency)\s*=\s*(\S+)\s*$")


def read_noise_log(text, phases, outputs=("p", "n", "d"), bands=("white", "flicker")):
    """Noise densities from an ngspice log, {(phase, output, band): {name: A/sqrt(Hz)}}.

    Each block starts with the marker line that the deck echoes and holds the lines of
    `print all` after a .noise with pts_per_summary. A name printed twice (a device with
    two flicker sources) is summed in power. Every block must be present and complete.
    """
    blocks, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        mark = NOISE_MARK.match(line)
        if mark:
            current = blocks.setdefault((int(mark[1]), mark[2], mark[3]), {})
            continue
        found = NOISE_LINE.match(line)
        if found and current is not None:
            try:
                value = float(found[2])
            except ValueError:
                raise ValueError(f"unreadable noise value in {line!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"noise value out of range in {line!r}")
            name = found[1]
            current[name] = math.hypot(current.get(name, 0.0), value) if name != "frequency" else value
    for key in ((phase, output, band) for phase in range(phases) for output in outputs for band in bands):
        block = blocks.get(key)
        if not block or "onoise_spectrum" not in block or "frequency" not in block:
            raise ValueError(f"noise block phase={key[0]} output={key[1]} band={key[2]} is missing or incomplete")
    return blocks


def device_totals(block):
    """Names of the per-device totals in one noise block (not their parts, not the sum)."""
    names = [name for name in block if name.startswith("onoise_") and name != "onoise_spectrum"]
    return [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]


def flicker_part(block, device):
    """Flicker amplitude of one device in one block, summed in power over its 1/f sources."""
    parts = [value for name, value in block.items()
             if name.startswith(device + "_") and re.search(r"_(flicker|1overf)$|1/f", name)]
    return math.sqrt(sum(value ** 2 for value in parts))
