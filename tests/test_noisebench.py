"""Readers and edge timing of the noise source decks"""

import math
from pathlib import Path

import numpy as np
import pytest

from kahti import isf, noisebench
from kahti.noise import NoiseError
from kahti.waves import WaveformError

CASES = Path(__file__).parent / "cases"
NETLIST = """* two levels
.subckt inner a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a mid vss sg13_lv_nmos w=1u l=0.13u
xn2 mid a vss vss sg13_lv_nmos w=1u l=0.13u $ stack
.ends
.subckt outer in out vdd vss scale=1
xa in half vdd vss inner
xb half out vdd vss inner
xr out
+ tap vss rppd w=1u l=2u b=0
.ends
"""


# netlist
def test_internal_nodes_of_nested_cells():
    print("outer holds half and tap, and each inner cell its stack node")
    circuits = noisebench.subcircuits(NETLIST)
    assert circuits["outer"][0] == ["in", "out", "vdd", "vss"]
    assert noisebench.internal_nodes(circuits, "outer") == ["half", "xa.mid", "xb.mid", "tap"]
    held = noisebench.held_nodes(circuits, ["x1 n1 n2 vdd 0 outer"])
    assert held == ["n1", "n2", "x1.half", "x1.xa.mid", "x1.xb.mid", "x1.tap"]


def test_missing_cell_fails():
    print("an instance of a cell that the netlist does not hold")
    with pytest.raises(NoiseError):
        noisebench.held_nodes(noisebench.subcircuits(NETLIST), ["x1 n1 n2 vdd 0 pfd"])


# .noise output
def test_spectrum_is_the_square_of_the_amplitude():
    print("onoise_spectrum is A/sqrt(Hz), the density A^2/Hz")
    spectrum = noisebench.read_spectrum(CASES / "noise_spectrum_good.txt")
    amplitude = np.loadtxt(CASES / "noise_spectrum_good.txt")
    assert spectrum.frequency.size == 37
    assert spectrum(1e3) == pytest.approx(amplitude[0, 1] ** 2, rel=1e-9)
    assert spectrum(amplitude[-1, 0]) == pytest.approx(amplitude[-1, 1] ** 2, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_zero.txt", "missing.txt"])
def test_garbled_spectrum_fails(name):
    print(f"{name} must not read")
    with pytest.raises((NoiseError, WaveformError)):
        noisebench.read_spectrum(CASES / name)


def test_currents_of_each_state():
    print("frozen states 0 and 1 print two currents, state 2 one, the pump two states")
    text = (CASES / "noise_currents_good.log").read_text()
    states = {"0": ["vsense2", "vsense3"], "1": ["vsense16", "vsense17"], "2": ["vsense34"],
              "up": ["vsense_out"], "both": ["vsense_out"]}
    found = noisebench.read_currents(text, states)
    assert found["0"]["vsense2"] == pytest.approx(6.9549031762e-04)
    assert found["0"]["vsense3"] == pytest.approx(-4.954091706e-04)
    assert found["up"]["vsense_out"] == pytest.approx(-1.498297202e-04)
    assert found["both"]["vsense_out"] == pytest.approx(1.8973931387e-07)


@pytest.mark.parametrize("name", ["noise_currents_missing.log", "noise_currents_garbled.log"])
def test_garbled_currents_fail(name):
    print(f"{name} must not read")
    text = (CASES / name).read_text()
    with pytest.raises(NoiseError):
        noisebench.read_currents(text, {"0": ["vsense2", "vsense3"], "1": ["vsense16", "vsense17"]})


def test_empty_log_fails():
    print("a log that printed nothing")
    with pytest.raises(NoiseError):
        noisebench.read_currents("", {"0": ["vsense2"]})


# edge timing
def ramp(time, start, length, rising=True):
    value = np.clip((time - start) / length, 0.0, 1.0)
    return value if rising else 1.0 - value


def test_trace_follows_the_launching_edges():
    print("three stages, each 30 ps after the one before, with earlier edges of the first")
    time = np.arange(0, 2e-9, 1e-13)
    first = ramp(time, 0.2e-9, 40e-12) - ramp(time, 0.9e-9, 40e-12) + ramp(time, 1.4e-9, 40e-12)
    second = ramp(time, 1.43e-9, 40e-12, rising=False)
    third = ramp(time, 1.46e-9, 40e-12)
    signals = {"a": first, "b": second, "c": third}
    path = [("a", ()), ("b", ()), ("c", ())]
    times = noisebench.trace(time, signals, path, 1.48e-9)
    assert times == pytest.approx([1.42e-9, 1.45e-9, 1.48e-9], abs=1e-13)

    # a stage with no edge before its successor fails
    with pytest.raises(WaveformError):
        noisebench.trace(time, {"a": ramp(time, 1.7e-9, 40e-12), "b": second, "c": third}, path, 1.48e-9)


def test_window_runs_from_ten_percent_to_the_crossing():
    print("a 100 ps ramp gathers noise for 40 ps before it crosses, rising or falling")
    time = np.arange(0, 1e-9, 1e-13)
    for rising in (True, False):
        value = ramp(time, 0.3e-9, 100e-12, rising)
        assert noisebench.window(time, value, 0.35e-9) == pytest.approx(40e-12, abs=2e-13)


def test_pulse_widths_of_up_and_dn():
    print("UP as a low pulse of upb (150 ps), DN as a high pulse of dn (120 ps)")
    time = np.arange(0, 10e-9, 1e-12)
    upb = 1.2 * (1 - ramp(time, 6.5e-9, 20e-12) + ramp(time, 6.65e-9, 20e-12))
    dn = 1.2 * (ramp(time, 6.5e-9, 20e-12) - ramp(time, 6.62e-9, 20e-12))
    assert noisebench.pulse_width(time, upb, 0.6, "fall", 6e-9) == pytest.approx(150e-12, abs=1e-13)
    assert noisebench.pulse_width(time, dn, 0.6, "rise", 6e-9) == pytest.approx(120e-12, abs=1e-13)
    with pytest.raises(WaveformError):
        noisebench.pulse_width(time, dn, 0.6, "rise", 7e-9)


def test_oscillator_estimate_is_taken_whole():
    print("the pn bench's parts at 1 MHz pass through, a missing part fails")
    estimate = isf.PhaseNoise(1e6, -113.1, -102.1, -101.8, 12.6e6)
    oscillator = noisebench.oscillator_noise(estimate)
    assert (oscillator.offset, oscillator.white_dbc, oscillator.flicker_dbc) == (1e6, -113.1, -102.1)
    with pytest.raises(NoiseError):
        noisebench.oscillator_noise(isf.PhaseNoise(1e6, -113.1, math.nan, -101.8, 12.6e6))
