"""Thermal noise at the offset in the pn bench's estimate"""

import math
from pathlib import Path

import numpy as np
import pytest

from kahti import isf
from conftest import load_script

CASES = Path(__file__).parent / "cases"
PHASES = np.linspace(0, 2 * math.pi, 8, endpoint=False)
pn = load_script("benches/pn.py", "pn_bench")


def series(c0=0.2):
    return isf.Fourier(np.array([c0, 0.5, 0.1]), np.array([0.0, 0.3, 1.0]), 0.4)


def flat(value):
    return np.full(PHASES.size, value)


def test_common_mode_source_gives_c0_squared():
    print("1e-11 A into both nodes at the offset, nothing at the carrier: (c0 * a)^2")
    excess = pn.baseband_excess(series(0.2), PHASES, [(flat(1e-11), flat(1e-11), flat(0.0), flat(0.0))])
    assert excess[0] == pytest.approx((0.2 * 1e-11) ** 2, rel=1e-9)


def test_differential_source_adds_nothing():
    print("equal and opposite currents see the mean of Gamma_p - Gamma_n, which is zero")
    excess = pn.baseband_excess(series(0.2), PHASES, [(flat(1e-11), flat(-1e-11), flat(0.0), flat(0.0))])
    assert excess[0] == pytest.approx(0.0, abs=1e-40)


def test_only_the_excess_over_the_carrier_is_added():
    print("stronger at the offset adds the difference, weaker at the offset adds nothing")
    strong, weak = flat(2e-11), flat(1e-11)
    more = pn.baseband_excess(series(0.2), PHASES, [(strong, strong, weak, weak)])
    less = pn.baseband_excess(series(0.2), PHASES, [(weak, weak, strong, strong)])
    assert more[0] == pytest.approx(0.04 * (4e-22 - 1e-22), rel=1e-9)
    assert less[0] == 0.0


def test_white_part_takes_the_baseband_density():
    print("a baseband density equal to the white part raises it by 3.01 dB and halves the corner")
    q_max, offset = 1e-13, 1e6
    white = pn.dbc(4e-23, q_max, offset)
    flicker = pn.dbc(1e-23, q_max, offset)
    total = 10 * math.log10(10 ** (white / 10) + 10 ** (flicker / 10))
    estimate = isf.PhaseNoise(offset, white, flicker, total, offset * 0.25)
    raised = pn.with_baseband(estimate, 4e-23, q_max)
    assert raised.white_dbc == pytest.approx(white + 10 * math.log10(2), abs=1e-9)
    assert raised.flicker_dbc == flicker
    assert raised.total_dbc == pytest.approx(pn.dbc(9e-23, q_max, offset), abs=1e-9)
    assert raised.corner == pytest.approx(offset * 0.125, rel=1e-9)
    assert pn.with_baseband(estimate, 0.0, q_max).white_dbc == pytest.approx(white, abs=1e-12)


def test_parts_from_a_noise_log():
    print("thermal parts of each device, signed by their cross density, flicker parts left out")
    blocks = isf.read_noise_log((CASES / "pn_offset_noise.log").read_text(), phases=2)
    parts = dict(pn.baseband_parts(blocks, 2))
    assert sorted(parts) == ["n.x1.xm1.nsg13_lv_nmos_idid", "n.x1.xr1.nr1_body thermal noise", "r.x1.rp_thermal"]
    into_p, into_n, carrier_p, carrier_n = parts["n.x1.xm1.nsg13_lv_nmos_idid"]
    assert np.allclose(into_p, 1e-11) and np.allclose(into_n, 1e-11)
    assert np.allclose(carrier_p, 1e-12) and np.allclose(carrier_n, 1e-12)
    assert np.allclose(parts["n.x1.xr1.nr1_body thermal noise"][1], -2e-11)

    # only the common-mode part is stronger at the offset
    phases = np.array([0.0, math.pi])
    excess = dict(zip(parts, pn.baseband_excess(series(0.2), phases, list(parts.values()))))
    assert excess["n.x1.xm1.nsg13_lv_nmos_idid"] == pytest.approx(0.04 * (1e-22 - 1e-24), rel=1e-9)
    assert excess["n.x1.xr1.nr1_body thermal noise"] == pytest.approx(0.0, abs=1e-40)
    assert excess["r.x1.rp_thermal"] == 0.0


def test_part_missing_at_one_point_fails():
    blocks = isf.read_noise_log((CASES / "pn_offset_noise.log").read_text(), phases=2)
    del blocks[(1, "n", "flicker")]["onoise_n.x1.xm1.nsg13_lv_nmos_idid"]
    with pytest.raises(ValueError):
        pn.baseband_parts(blocks, 2)


def test_garbled_part_fails():
    blocks = isf.read_noise_log((CASES / "pn_offset_noise.log").read_text(), phases=2)
    blocks[(0, "d", "white")]["onoise_r.x1.rp_thermal"] = float("nan")
    with pytest.raises(ValueError):
        pn.baseband_parts(blocks, 2)


def test_short_part_fails():
    with pytest.raises(ValueError):
        pn.baseband_excess(series(), PHASES, [(flat(1e-11)[:4], flat(1e-11), flat(0.0), flat(0.0))])


def filter_block():
    return {
        "frequency": 1e6,
        "onoise_n.xvco.xmn1.nsg13_lv_nmos": 4e-12,
        "onoise_n.xvco.xmn1.nsg13_lv_nmos_idid": 4e-12,
        "onoise_n.xlpf.xr3.nr1": 3e-12,
        "onoise_n.xlpf.xr3.nr1_body thermal noise": 3e-12,
        "onoise_spectrum": 5e-12,
    }


def test_filter_left_out_of_the_total():
    print("a 3 pA filter resistor leaves 4 pA of a 5 pA total, and none of its entries")
    kept = pn.without_filter({(0, "p", "flicker"): filter_block()})[(0, "p", "flicker")]
    assert kept["onoise_spectrum"] == pytest.approx(4e-12, rel=1e-9)
    assert sorted(kept) == ["frequency", "onoise_n.xvco.xmn1.nsg13_lv_nmos", "onoise_n.xvco.xmn1.nsg13_lv_nmos_idid",
                            "onoise_spectrum"]
    assert pn.in_filter("onoise_n.xlpf.xrz.nr1") and not pn.in_filter("onoise_n.xvco.xlpfx.nr1")


def test_filter_above_the_total_fails():
    print("a filter device stronger than the whole block is a garbled log")
    block = filter_block()
    block["onoise_n.xlpf.xr3.nr1"] = 6e-12
    with pytest.raises(ValueError):
        pn.without_filter({(0, "p", "white"): block})
    del block["onoise_spectrum"]
    with pytest.raises(ValueError):
        pn.without_filter({(0, "p", "white"): block})


def test_kick_split_of_a_mirrored_core():
    print("a symmetric core: no c0 from differential kicks, twice the single-node c0 from common-mode ones")
    single = isf.Fourier(np.array([0.3, 1.0, 0.2]), np.array([0.0, 0.1, 0.5]), 0.0)
    mirrored = isf.Fourier(np.array([0.0, 2.0, 0.0]), np.array([0.0, 0.1, 0.0]), 0.0)
    common, misfit = pn.kick_split(single, mirrored)
    assert common == pytest.approx(0.6, rel=1e-9)
    assert misfit == pytest.approx(0.0, abs=1e-9)


def test_kick_split_of_an_unequal_core():
    print("c0 of 0.1 from differential kicks leaves 0.5 to common-mode ones and a 0.05 offset off the mirror")
    single = isf.Fourier(np.array([0.3, 1.0, 0.2]), np.array([0.0, 0.1, 0.5]), 0.0)
    unequal = isf.Fourier(np.array([0.1, 2.0, 0.0]), np.array([0.0, 0.1, 0.0]), 0.0)
    common, misfit = pn.kick_split(single, unequal)
    assert common == pytest.approx(0.5, rel=1e-9)
    assert misfit == pytest.approx(0.05 / math.sqrt(0.05 ** 2 + 2), rel=1e-6)


def test_kick_split_of_a_garbled_series_fails():
    single = isf.Fourier(np.array([0.3, 1.0, 0.2]), np.array([0.0, 0.1, 0.5]), 0.0)
    with pytest.raises(ValueError):
        pn.kick_split(single, isf.Fourier(np.array([0.1, float("nan")]), np.array([0.0, 0.0]), 0.0))
    with pytest.raises(ValueError):
        pn.kick_split(single, isf.Fourier(np.array([0.0, 0.0]), np.array([0.0, 0.0]), 0.0))


def test_kick_split_compares_common_harmonics():
    print("a third harmonic that the differential series cannot hold leaves no misfit")
    single = isf.Fourier(np.array([0.3, 1.0, 0.2, 0.1]), np.array([0.0, 0.1, 0.5, 0.2]), 0.0)
    mirrored = isf.Fourier(np.array([0.0, 2.0, 0.0]), np.array([0.0, 0.1, 0.0]), 0.0)
    common, misfit = pn.kick_split(single, mirrored)
    assert common == pytest.approx(0.6, rel=1e-9)
    assert misfit == pytest.approx(0.0, abs=1e-9)
