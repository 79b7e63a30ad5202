"""Phase noise by source and integrated jitter (estimated)."""

import csv
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)
POINTS_PER_DECADE = 40
GROUPS = ("vco", "pump", "filter", "reference", "pfd", "divider")


class NoiseError(ValueError):
    """A noise source or loop that can't give a phase noise estimate."""


@dataclass(frozen=True)
class Spectrum:
    """One-sided density over frequency (units^2/Hz), interpolated in log-log."""

    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        density = np.asarray(self.density, dtype=float)
        if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
            raise NoiseError("a spectrum needs two or more frequencies, each with one density")
        if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
            raise NoiseError("a spectrum must be finite")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise NoiseError("spectrum frequencies must be positive and rising")
        if np.any(density <= 0):
            raise NoiseError("spectrum densities must be positive")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "density", density)

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0] * (1 - 1e-9)) or np.any(frequency > self.frequency[-1] * (1 + 1e-9)):
            raise NoiseError(f"spectrum asked outside {self.frequency[0]:.3g} to {self.frequency[-1]:.3g} Hz")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))

    def scaled(self, factor):
        return Spectrum(self.frequency, self.density * factor)


@dataclass(frozen=True)
class OscillatorNoise:
    """Free-running VCO phase noise as white (1/f^2) and flicker (1/f^3) parts at one offset."""

    offset: float
    white_dbc: float
    flicker_dbc: float

    def dbc(self, frequency):
        ratio = self.offset / np.asarray(frequency, dtype=float)
        return 10 * np.log10(10 ** (self.white_dbc / 10) * ratio ** 2 + 10 ** (self.flicker_dbc / 10) * ratio ** 3)

    @property
    def corner(self):
        """1/f^3 corner, where the two parts are equal."""
        return self.offset * 10 ** ((self.flicker_dbc - self.white_dbc) / 10)


@dataclass(frozen=True)
class ReferenceNoise:
    """A stated clean reference: a 1/f part through close_dbc at close_offset, over a flat floor."""

    close_offset: float = 10e3
    close_dbc: float = -140.0
    floor_dbc: float = -155.0

    def dbc(self, frequency):
        floor = 10 ** (self.floor_dbc / 10)
        flicker = (10 ** (self.close_dbc / 10) - floor) * self.close_offset
        if flicker <= 0:
            raise NoiseError("the reference must be noisier close in than at its floor")
        return 10 * np.log10(flicker / np.asarray(frequency, dtype=float) + floor)


@dataclass(frozen=True)
class PumpNoise:
    """Output current noise of the pump with both sources on, and its UP and DN pulses in lock."""

    current: Spectrum
    up_width: float
    dn_width: float

    @property
    def on_time(self):
        return on_time(self.up_width, self.dn_width)


@dataclass(frozen=True)
class EdgeNoise:
    """Noise of one switching node on the path of a PFD edge.

    `current` is the short-circuit noise current into the node with the circuit frozen at the
    instant the node crosses its threshold, `drive` the current that moves the node there and
    `window` the time over which the node gathers noise before it crosses.
    """

    name: str
    group: str
    current: Spectrum
    drive: float
    window: float


@dataclass(frozen=True)
class Sources:
    oscillator: OscillatorNoise
    pump: PumpNoise
    edges: tuple
    temperature: float
    reference: ReferenceNoise = ReferenceNoise()


def ssb_dbc(phase_density):
    """L(f) in dBc/Hz from the one-sided phase density S_phi (rad^2/Hz), L = S_phi / 2."""
    phase_density = np.asarray(phase_density, dtype=float)
    if np.any(phase_density <= 0) or not np.all(np.isfinite(phase_density)):
        raise NoiseError("phase densities must be positive and finite")
    return 10 * np.log10(phase_density / 2)


def phase_density(dbc):
    """S_phi (rad^2/Hz) from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10)


def on_time(up, dn):
    """Time both pump sources conduct in lock, taken as the longer of the UP and DN pulses."""
    if not (up > 0 and dn > 0):
        raise NoiseError(f"pump pulses must be positive, not UP {up} and DN {dn} s")
    return max(up, dn)


def gated_density(spectrum, width, rate, frequency):
    """Density of a stationary noise passed through a periodic gate of `width` s at `rate` Hz.

    The gate's Fourier coefficients are d sinc(m d) with d = width * rate, so image m of the
    noise folds onto f with weight (d sinc(m d))^2. The weights of all images add up to d, so
    the images beyond the spectrum's top frequency are taken at its last density. White noise
    is therefore scaled by d and noise well below the rate (flicker) by d^2.
    """
    duty = width * rate
    if not 0 < duty <= 1:
        raise NoiseError(f"a gate of {width:.3g} s at {rate:.3g} Hz has no duty between 0 and 1")
    frequency = np.asarray(frequency, dtype=float)
    images = int((spectrum.frequency[-1] - frequency.max()) / rate)
    if images < 1:
        raise NoiseError(f"the spectrum ends at {spectrum.frequency[-1]:.3g} Hz, below the gate rate")
    order = np.arange(-images, images + 1)
    weight = (duty * np.sinc(order * duty)) ** 2
    folded = spectrum(np.abs(frequency[:, None] - order[None, :] * rate)) @ weight
    return folded + max(duty - weight.sum(), 0.0) * spectrum.density[-1]


def edge_phase_density(edge, rate, frequency):
    """S_phi (rad^2/Hz) at the PFD input from one edge's noise.

    The edge gathers q = integral of i_n over `window` and moves by q / drive, once a reference
    period, so the timing density is the gated current density over (rate * drive)^2 and the
    phase density is (2 pi rate)^2 times that.
    """
    if not edge.drive > 0 or not edge.window > 0:
        raise NoiseError(f"edge {edge.name} needs a positive drive and window")
    return (2 * math.pi / edge.drive) ** 2 * gated_density(edge.current, edge.window, rate, frequency)


def integrate(frequency, density):
    """Integral of a density given on a rising grid, exact for a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("integration needs a rising grid of two or more points")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("integration needs positive finite densities")
    f1, f2, s1, s2 = frequency[:-1], frequency[1:], density[:-1], density[1:]
    ratio = f2 / f1
    slope = np.log(s2 / s1) / np.log(ratio)
    power = slope + 1
    flat = np.abs(power) < 1e-9
    safe = np.where(flat, 1.0, power)
    parts = np.where(flat, s1 * f1 * np.log(ratio), s1 * f1 * (ratio ** safe - 1) / safe)
    return float(parts.sum())


def rms_jitter(frequency, phase_density_out, carrier):
    """rms jitter (s) of a carrier whose one-sided phase density is given over the grid."""
    return math.sqrt(integrate(frequency, phase_density_out)) / (2 * math.pi * carrier)


def grid(band=BAND, points_per_decade=POINTS_PER_DECADE):
    low, high = band
    count = int(round(points_per_decade * math.log10(high / low))) + 1
    return np.geomspace(low, high, count)


def _transfer(function, frequency):
    values = np.asarray(function(frequency), dtype=complex)
    if values.shape != frequency.shape:
        values = np.array([complex(function(point)) for point in frequency])
    if not np.all(np.isfinite(values)):
        raise NoiseError("the loop returned a transfer that is not finite")
    return np.abs(values) ** 2


@dataclass
class NoiseEstimate:
    """Output phase noise by part and group over a grid, every figure an estimate."""

    frequency: np.ndarray
    parts: dict
    groups: dict
    carrier: float

    def density(self, name="total"):
        if name == "total":
            return sum(self.parts.values())
        members = [part for part, group in self.groups.items() if group == name or part == name]
        if not members:
            raise NoiseError(f"no noise source named {name}")
        return sum(self.parts[part] for part in members)

    def dbc(self, name="total"):
        return ssb_dbc(self.density(name))

    def at(self, offset, name="total"):
        """L (dBc/Hz) of a group, a part or the total at one offset, interpolated in log-log."""
        if not self.frequency[0] <= offset <= self.frequency[-1]:
            raise NoiseError(f"{offset:.3g} Hz is outside the grid")
        return float(np.interp(math.log(offset), np.log(self.frequency), self.dbc(name)))

    def jitter(self, name="total"):
        return rms_jitter(self.frequency, self.density(name), self.carrier)

    def share(self, name):
        """Share of the total phase variance that a group or part brings."""
        return integrate(self.frequency, self.density(name)) / integrate(self.frequency, self.density())

    def group_names(self):
        return [group for group in GROUPS if group in self.groups.values()]

    def ranked(self, names=None):
        """Groups (or the given names), largest share first."""
        names = self.group_names() if names is None else list(names)
        return sorted(names, key=self.share, reverse=True)

    def write_csv(self, path):
        names = self.group_names()
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["frequency_hz", *[f"{name}_dbc" for name in names], "total_dbc"])
            columns = [self.dbc(name) for name in [*names, "total"]]
            for index, frequency in enumerate(self.frequency):
                writer.writerow([f"{frequency:.6e}", *[f"{column[index]:.3f}" for column in columns]])
        return path


def read_csv(path):
    """Offsets and L(f) by column from a CSV that NoiseEstimate.write_csv wrote."""
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "frequency_hz" or rows[0][-1] != "total_dbc":
        raise NoiseError(f"{path}: not a phase noise table")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: unreadable number") from None
    if values.shape[1] != len(rows[0]) or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: ragged or non-finite table")
    names = [name.removesuffix("_dbc") for name in rows[0][1:]]
    return values[:, 0], dict(zip(names, values[:, 1:].T))


def estimate(loop, sources, frequency=None):
    """Output phase noise of every source through the loop, over the jitter band by default."""
    params = getattr(loop, "params", None)
    if params is None:
        raise NoiseError("the loop model carries no parameters")
    rate, divide = float(params.f_ref), int(params.divide)
    frequency = grid() if frequency is None else np.asarray(frequency, dtype=float)
    if sources.temperature <= 0:
        raise NoiseError(f"temperature {sources.temperature} K is not positive")
    parts, groups = {}, {}

    # pass the oscillator through the loop's high-pass
    vco = phase_density(sources.oscillator.dbc(frequency))
    parts["vco"], groups["vco"] = vco * _transfer(loop.vco_to_output, frequency), "vco"

    # gate the pump current noise by its on-time
    pump = gated_density(sources.pump.current, sources.pump.on_time, rate, frequency)
    parts["pump"], groups["pump"] = pump * _transfer(loop.pump_to_output, frequency), "pump"

    # add the thermal noise of each filter resistor
    for name, ohms, transfer in loop.resistors():
        if not ohms > 0:
            raise NoiseError(f"resistor {name} has {ohms} ohm")
        key = f"resistor {name}"
        parts[key] = 4 * BOLTZMANN * sources.temperature * ohms * _transfer(transfer, frequency)
        groups[key] = "filter"

    # refer the reference and every edge to the PFD input
    closed = _transfer(loop.input_to_output, frequency)
    parts["reference"] = phase_density(sources.reference.dbc(frequency)) * closed
    groups["reference"] = "reference"
    for edge in sources.edges:
        if edge.group not in GROUPS:
            raise NoiseError(f"edge {edge.name} is in no known group ({edge.group})")
        key = f"{edge.group} {edge.name}"
        parts[key], groups[key] = edge_phase_density(edge, rate, frequency) * closed, edge.group

    if not all(np.all(value > 0) and np.all(np.isfinite(value)) for value in parts.values()):
        raise NoiseError("a source gave a density that is not positive and finite")
    return NoiseEstimate(frequency, parts, groups, rate * divide)
