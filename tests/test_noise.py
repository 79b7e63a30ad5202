"""Phase noise by source and integrated jitter"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from kahti import noise
from kahti.noise import (EdgeNoise, NoiseError, OscillatorNoise, PumpNoise, ReferenceNoise, Sources,
                         Spectrum)
from kahti.phasemodel import LoopModel, LoopParams

CARRIER = 6.4e9
F_REF = 200e6
WIDE = np.geomspace(1e3, 20e9, 200)


class FlatLoop:
    """Loop stand-in with flat transfers, so every output density is known by hand."""

    def __init__(self, vco=1.0, pump=1e-6, closed=1e-6, resistor=1e-6):
        self.params = SimpleNamespace(f_ref=F_REF, divide=32)
        self.gains = {"vco": vco, "pump": pump, "closed": closed, "resistor": resistor}

    def flat(self, name):
        return lambda f: np.full(np.shape(f), self.gains[name], dtype=complex)

    def vco_to_output(self, f):
        return self.flat("vco")(f)

    def pump_to_output(self, f):
        return self.flat("pump")(f)

    def input_to_output(self, f):
        return self.flat("closed")(f)

    def resistors(self):
        return [("r", 9.4e3, self.flat("resistor"))]


def white(density):
    return Spectrum(WIDE, np.full(WIDE.size, density))


def sources(pump_density=1e-24, white_dbc=-140.0, edges=()):
    return Sources(OscillatorNoise(1e6, white_dbc, -200.0), PumpNoise(white(pump_density), 150e-12, 120e-12),
                   tuple(edges), 300.0)


# densities and their integral
def test_ssb_is_half_the_phase_density():
    print("S_phi = 2e-12 rad^2/Hz is L = -120 dBc/Hz, not -117 or -123")
    assert noise.ssb_dbc(2e-12) == pytest.approx(-120.0, abs=1e-9)
    assert noise.phase_density(-120.0) == pytest.approx(2e-12, rel=1e-12)


def test_flat_phase_noise_integrates_to_a_known_jitter():
    print("-120 dBc/Hz flat from 10 kHz to 100 MHz at 6.4 GHz is 0.3517 ps rms")
    frequency = noise.grid()
    density = noise.phase_density(np.full(frequency.size, -120.0))
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(0.3517e-12, rel=1e-3)
    assert noise.rms_jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_power_law_integrates_exactly():
    print("1e-4/f^2 and 1e-9/f integrate exactly on a coarse grid")
    frequency = np.geomspace(1e4, 1e8, 5)
    assert noise.integrate(frequency, 1e-4 / frequency ** 2) == pytest.approx(1e-4 * (1e-4 - 1e-8), rel=1e-12)
    assert noise.integrate(frequency, 1e-9 / frequency) == pytest.approx(1e-9 * math.log(1e4), rel=1e-12)


def test_integration_refuses_bad_input():
    print("an empty density, a zero and a falling grid fail")
    with pytest.raises(NoiseError):
        noise.integrate([1e4], [1e-12])
    with pytest.raises(NoiseError):
        noise.integrate([1e4, 1e5], [1e-12, 0.0])
    with pytest.raises(NoiseError):
        noise.integrate([1e5, 1e4], [1e-12, 1e-12])


def test_spectrum_refuses_garbled_densities():
    print("a NaN, a negative density and a point outside the sweep fail")
    with pytest.raises(NoiseError):
        Spectrum([1e3, 1e4], [1e-24, float("nan")])
    with pytest.raises(NoiseError):
        Spectrum([1e3, 1e4], [1e-24, -1e-24])
    with pytest.raises(NoiseError):
        white(1e-24)(1e11)


# gating
def test_gating_scales_white_noise_by_the_duty():
    print("white noise through a 150 ps gate at 200 MHz keeps 3 % of its density")
    frequency = np.array([1e4, 1e6, 1e8])
    folded = noise.gated_density(white(4e-24), 150e-12, F_REF, frequency)
    assert folded == pytest.approx(0.03 * 4e-24, rel=1e-6)


def test_gating_scales_flicker_by_the_duty_squared():
    print("1/f noise well below the gate rate keeps d^2 of its density")
    flicker = Spectrum(WIDE, 1e-15 / WIDE + 1e-30)
    folded = noise.gated_density(flicker, 150e-12, F_REF, np.array([1e4]))
    assert folded[0] == pytest.approx(0.03 ** 2 * 1e-15 / 1e4, rel=0.01)


def test_gating_refuses_a_short_spectrum_and_a_bad_duty():
    print("a spectrum that ends below the rate, and a gate longer than the period, fail")
    short = Spectrum([1e3, 1e8], [1e-24, 1e-24])
    with pytest.raises(NoiseError):
        noise.gated_density(short, 150e-12, F_REF, np.array([1e6]))
    with pytest.raises(NoiseError):
        noise.gated_density(white(1e-24), 6e-9, F_REF, np.array([1e6]))


def test_on_time_takes_the_longer_pulse_in_both_orders():
    print("UP 150 ps and DN 120 ps, then the other way round")
    assert noise.on_time(150e-12, 120e-12) == 150e-12
    assert noise.on_time(120e-12, 150e-12) == 150e-12
    with pytest.raises(NoiseError):
        noise.on_time(0.0, 150e-12)


# edges
def test_edge_density_of_white_noise():
    print("4e-24 A^2/Hz over 40 ps, moved by 100 uA, at 200 MHz")
    edge = EdgeNoise("node", "divider", white(4e-24), 100e-6, 40e-12)
    frequency = np.array([1e5, 1e7])
    variance = 4e-24 * 40e-12 / (2 * 100e-6 ** 2)
    expected = (2 * math.pi * F_REF) ** 2 * 2 * variance / F_REF
    assert noise.edge_phase_density(edge, F_REF, frequency) == pytest.approx(expected, rel=1e-6)

    # twice the drive is a quarter of the density
    stronger = EdgeNoise("node", "divider", white(4e-24), 200e-6, 40e-12)
    ratio = noise.edge_phase_density(edge, F_REF, frequency) / noise.edge_phase_density(stronger, F_REF, frequency)
    assert 10 * np.log10(ratio) == pytest.approx(6.02, abs=0.01)


def test_edge_needs_a_drive_and_a_window():
    print("a zero drive or window fails")
    with pytest.raises(NoiseError):
        noise.edge_phase_density(EdgeNoise("node", "pfd", white(1e-24), 0.0, 40e-12), F_REF, np.array([1e6]))
    with pytest.raises(NoiseError):
        noise.edge_phase_density(EdgeNoise("node", "pfd", white(1e-24), 1e-4, 0.0), F_REF, np.array([1e6]))


# stated sources
def test_oscillator_parts_and_corner():
    print("-113 dBc/Hz white and -102 dBc/Hz flicker at 1 MHz")
    oscillator = OscillatorNoise(1e6, -113.0, -102.0)
    assert float(oscillator.dbc(1e6)) == pytest.approx(10 * math.log10(10 ** -11.3 + 10 ** -10.2), abs=1e-9)
    assert float(oscillator.dbc(1e5)) == pytest.approx(10 * math.log10(10 ** -9.3 + 10 ** -7.2), abs=1e-9)
    assert oscillator.corner == pytest.approx(1e6 * 10 ** 1.1, rel=1e-9)


def test_reference_meets_its_stated_points():
    print("-140 dBc/Hz at 10 kHz and a -155 dBc/Hz floor")
    reference = ReferenceNoise()
    assert float(reference.dbc(10e3)) == pytest.approx(-140.0, abs=1e-9)
    assert float(reference.dbc(100e6)) == pytest.approx(-155.0, abs=0.02)
    assert float(reference.dbc(100e3)) == pytest.approx(10 * math.log10((10 ** -14 - 10 ** -15.5) / 10 + 10 ** -15.5), abs=1e-9)


# through the loop
def test_open_vco_passes_unchanged():
    print("with 1/(1+G) = 1 the output L(f) is the VCO's own")
    result = noise.estimate(FlatLoop(), sources(white_dbc=-113.0))
    assert result.at(1e6, "vco") == pytest.approx(-113.0, abs=1e-6)
    assert result.at(1e5, "vco") == pytest.approx(-93.0, abs=1e-6)


def test_twice_the_pump_current_noise_is_six_db():
    print("pump current noise x2 (power x4) gives +6.02 dB at every offset")
    loop = FlatLoop(vco=1e-6, pump=1e6)
    quiet = noise.estimate(loop, sources(pump_density=1e-24))
    loud = noise.estimate(loop, sources(pump_density=4e-24))
    assert loud.dbc("pump") - quiet.dbc("pump") == pytest.approx(np.full(quiet.frequency.size, 6.02), abs=0.01)
    assert loud.share("pump") > quiet.share("pump")


def test_pump_density_is_known():
    print("1e-24 A^2/Hz gated over 150 ps at 200 MHz, 1e6 rad/A")
    result = noise.estimate(FlatLoop(vco=1e-6, pump=1e6), sources(pump_density=1e-24))
    assert result.density("pump") == pytest.approx(np.full(result.frequency.size, 0.03 * 1e-24 * 1e12), rel=1e-6)


def test_resistor_noise_is_four_k_t_r():
    print("9.4 kOhm at 300 K through 1e3 rad/V")
    result = noise.estimate(FlatLoop(vco=1e-6, resistor=1e3), sources())
    expected = 4 * noise.BOLTZMANN * 300.0 * 9.4e3 * 1e6
    assert result.density("filter") == pytest.approx(np.full(result.frequency.size, expected), rel=1e-9)


def test_reference_is_multiplied_by_n_in_band():
    print("the built loop passes the reference at 10 kHz with N^2, +30.1 dB")
    loop = LoopModel(LoopParams(icp=150e-6, r=9.4e3, c1=18.9e-12, c2=1.0e-12, r3=2e3, c3=0.4e-12,
                                r_sense=50e3, c_sense=1e-12, kvco=616e6))
    result = noise.estimate(loop, sources())
    assert result.at(10e3, "reference") == pytest.approx(-140.0 + 20 * math.log10(32), abs=0.05)


def test_largest_source_in_both_orders():
    print("the pump leads when it is loud, the VCO when it is")
    loud_pump = noise.estimate(FlatLoop(vco=1.0, pump=1e6), sources(pump_density=1e-20, white_dbc=-160.0))
    loud_vco = noise.estimate(FlatLoop(vco=1.0, pump=1e6), sources(pump_density=1e-28, white_dbc=-100.0))
    assert loud_pump.ranked()[0] == "pump"
    assert loud_vco.ranked()[0] == "vco"
    assert sum(loud_vco.share(name) for name in loud_vco.group_names()) == pytest.approx(1.0, rel=1e-9)


def test_edges_sum_into_their_groups():
    print("two equal PFD edges give 3 dB over one, and none reach the divider group")
    edge = EdgeNoise("a", "pfd", white(4e-24), 100e-6, 40e-12)
    loop = FlatLoop(vco=1e-6, closed=32.0)
    one = noise.estimate(loop, sources(edges=[edge]))
    two = noise.estimate(loop, sources(edges=[edge, EdgeNoise("b", "pfd", white(4e-24), 100e-6, 40e-12)]))
    assert two.at(1e6, "pfd") - one.at(1e6, "pfd") == pytest.approx(3.01, abs=0.01)
    assert "divider" not in two.group_names()
    with pytest.raises(NoiseError):
        two.density("divider")


def test_unknown_group_and_loop_without_values_fail():
    print("an edge in no known group, and a loop without its parameters")
    with pytest.raises(NoiseError):
        noise.estimate(FlatLoop(), sources(edges=[EdgeNoise("a", "vco core", white(1e-24), 1e-4, 4e-11)]))
    bare = FlatLoop()
    del bare.params
    with pytest.raises(NoiseError):
        noise.estimate(bare, sources())


# the plot table
def test_csv_round_trip(tmp_path):
    print("the table keeps every group and the total")
    result = noise.estimate(FlatLoop(vco=1.0, pump=1e6), sources())
    path = result.write_csv(tmp_path / "phase_noise.csv")
    frequency, columns = noise.read_csv(path)
    assert frequency == pytest.approx(result.frequency, rel=1e-6)
    assert list(columns) == [*result.group_names(), "total"]
    assert columns["total"] == pytest.approx(result.dbc(), abs=1e-3)


def test_garbled_csv_fails(tmp_path):
    print("a table with a word in a number column, and one with no header")
    path = tmp_path / "bad.csv"
    path.write_text("frequency_hz,vco_dbc,total_dbc\n1e4,-90,-90\n1e5,minus,-100\n")
    with pytest.raises(NoiseError):
        noise.read_csv(path)
    path.write_text("1e4,-90,-90\n1e5,-100,-100\n1e6,-110,-110\n")
    with pytest.raises(NoiseError):
        noise.read_csv(path)
