"""Phase-domain model against hand-worked answers."""

import math
from dataclasses import replace

import numpy as np
import pytest

from kahti import loopcalc
from kahti.phasemodel import LoopModel, LoopParams, ModelError, spread

KVCO = 450e6


@pytest.fixture(scope="module")
def plain():
    """The architecture's loop with R3, the varactor and the sense branch made negligible."""
    print("building the 4 MHz loop of the plan with negligible R3, C3 and sense branch")
    design = loopcalc.design_loop(resistance=9.4e3)
    return LoopParams(icp=design.current, r=design.resistance, c1=design.c1, c2=design.c2,
                      r3=1e-3, c3=1e-21, r_sense=1e15, c_sense=1e-21, kvco=KVCO)


@pytest.fixture(scope="module")
def built():
    return LoopParams(icp=150e-6, r=9.4e3, c1=18.9e-12, c2=0.6e-12, r3=2e3, c3=0.45e-12,
                      r_sense=50e3, c_sense=1e-12, kvco=620e6)


# the plain loop against the closed form
def test_plain_loop_matches_closed_form(plain):
    model = LoopModel(plain)
    assert model.crossover() == pytest.approx(4e6, rel=1e-6)
    assert model.phase_margin() == pytest.approx(64.79 - 3.60, abs=0.02)


def test_sampling_delay_costs_its_angle(plain):
    fast = LoopModel(plain)
    slow = LoopModel(replace(plain, f_ref=100e6))
    assert fast.phase_margin() - slow.phase_margin() == pytest.approx(3.6, abs=0.01)


def test_crossover_follows_pump_current(plain):
    half = LoopModel(replace(plain, icp=plain.icp / 2)).crossover()
    low = loopcalc.loop_margins(plain.icp / 2, plain.r, plain.c1, plain.c2, KVCO, 32, 200e6)
    assert half == pytest.approx(low.unity_gain_frequency, rel=1e-6)
    assert 2.0e6 < half < 3.0e6


def test_closed_loop_bandwidth_of_second_order_loop():
    print("type II second order loop, no C2 and no delay: closed form -3 dB")
    icp, r, c1, kvco, divide = 100e-6, 10e3, 20e-12, 500e6, 32
    params = LoopParams(icp=icp, r=r, c1=c1, c2=1e-20, r3=1e-6, c3=1e-21, r_sense=1e18,
                        c_sense=1e-22, kvco=kvco, divide=divide, f_ref=1e15)
    omega_n = math.sqrt(icp * kvco / (divide * c1))
    zeta = icp * kvco * r / divide / (2 * omega_n)
    term = 1 + 2 * zeta ** 2
    expected = omega_n * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    assert LoopModel(params).closed_loop_bw() == pytest.approx(expected, rel=1e-4)


def test_closed_loop_wider_than_crossover(built):
    model = LoopModel(built)
    assert 1.3 < model.closed_loop_bw() / model.crossover() < 1.8


# the filter's own elements
def test_node_impedance_at_low_frequency(built):
    total = built.c1 + built.c2 + built.c3 + built.c_sense
    z = LoopModel(built).node_impedance(100.0)
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 100.0 * total), rel=1e-4)


def test_third_pole_and_sense_branch_cost_margin(built):
    bare = replace(built, r3=1e-3, c3=1e-21, r_sense=1e15, c_sense=1e-21,
                   c2=built.c2 + built.c3 + built.c_sense)
    assert LoopModel(built).phase_margin() != pytest.approx(LoopModel(bare).phase_margin(), abs=0.5)


# noise transfers
def test_transfers_at_the_band_ends(built):
    model = LoopModel(built)
    assert abs(model.input_to_output(1e3)) == pytest.approx(32, rel=1e-3)
    assert abs(model.vco_to_output(1e3)) < 1e-3
    assert abs(model.vco_to_output(80e6)) == pytest.approx(1, abs=0.05)
    print("pump current in band: N * 2 pi / I_cp rad/A")
    assert abs(model.pump_to_output(1e3)) == pytest.approx(32 * 2 * math.pi / 150e-6, rel=1e-3)


def test_resistor_transfers(built):
    model = LoopModel(built)
    names = [name for name, _, _ in model.resistors()]
    assert names == ["r", "r3", "r_sense"]
    transfers = {name: (ohms, transfer) for name, ohms, transfer in model.resistors()}
    assert transfers["r"][0] == 9.4e3 and transfers["r3"][0] == 2e3 and transfers["r_sense"][0] == 50e3

    # noise in series with a branch is a Norton current through that branch
    f = np.array([1e5, 4e6, 30e6])
    s = 2j * math.pi * f
    zero_branch = built.r + 1 / (s * built.c1)
    assert np.allclose(transfers["r"][1](f), model.pump_to_output(f) / zero_branch, rtol=1e-9)

    # R3's noise divides between the rest of the filter and C3
    rest = 1 / (s * built.c2 + 1 / zero_branch + 1 / (built.r_sense + 1 / (s * built.c_sense)))
    vtune = 1 / (s * built.c3) / (rest + built.r3 + 1 / (s * built.c3))
    expected = vtune * 2 * math.pi * built.kvco / s * model.vco_to_output(f)
    assert np.allclose(np.abs(transfers["r3"][1](f)), np.abs(expected), rtol=1e-9)
    small = LoopModel(replace(built, c3=1e-15))
    r3 = [transfer for name, _, transfer in small.resistors() if name == "r3"][0]
    assert abs(r3(40e6)) == pytest.approx(620e6 / 40e6 * abs(small.vco_to_output(40e6)), rel=0.01)


# settling after a start off lock
def test_open_loop_drift_sign_and_size(built):
    print("pump almost off: the lag grows by T_ref * df / f_out a cycle")
    weak = LoopModel(replace(built, icp=1e-15))
    lags, _ = weak.settle(5, 0.1e-9, -6.4e6)
    assert np.allclose(np.diff(lags), 5e-9 * 6.4e6 / 6.4e9, rtol=1e-3)
    lags, _ = weak.settle(5, 0.1e-9, 6.4e6)
    assert np.allclose(np.diff(lags), -5e-9 * 6.4e6 / 6.4e9, rtol=1e-3)


def test_settling_reaches_lock(built):
    lags, vtunes = LoopModel(built).settle(300, 0.5e-9, -620e6 * 0.020)
    assert vtunes[0] == pytest.approx(-0.020)
    assert abs(vtunes[-1]) < 0.2e-3
    assert abs(lags[-1]) < 2e-12
    assert lags[1] < lags[0]
    print("a lag first raises vtune, a lead lowers it")
    _, lagging = LoopModel(built).settle(3, 0.3e-9, 0.0)
    _, leading = LoopModel(built).settle(3, -0.3e-9, 0.0)
    assert lagging[2] > 0.0 > leading[2]


def test_settling_offset_from_pump_mismatch(built):
    print("DN 10 % strong over a 150 ps reset pulse: fb settles 15 ps behind ref")
    lags, _ = LoopModel(built).settle(600, 0.0, 0.0, reset=150e-12, icp_dn=1.1 * built.icp)
    assert lags[-1] == pytest.approx(15e-12, rel=0.02)


def test_cycle_slip_raises(built):
    with pytest.raises(ModelError):
        LoopModel(replace(built, icp=1e-6)).settle(50, 0.5e-9, 500e6)


# worst of a spread, in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_worst_in_either_order(order):
    cases = [("low", 58.0, 3.1e6), ("high", 61.0, 4.6e6), ("mid", 60.0, 4.2e6)][::order]
    worst = spread(cases, centre=4e6)
    assert worst.margin == 58.0 and worst.margin_case == "low"
    assert worst.crossover == 3.1e6 and worst.crossover_case == "low"
    cases = [("low", 59.0, 3.7e6), ("high", 57.5, 4.5e6)][::order]
    worst = spread(cases, centre=4e6)
    assert worst.margin_case == "high" and worst.crossover == 4.5e6


def test_spread_needs_cases():
    with pytest.raises(ModelError):
        spread([], centre=4e6)
    with pytest.raises(ModelError):
        spread([("nan", float("nan"), 4e6)], centre=4e6)


# reject meaningless loops
@pytest.mark.parametrize("field, value", [("icp", 0.0), ("icp", -150e-6), ("r", float("nan")),
                                          ("c3", "garbled"), ("kvco", None), ("divide", 0),
                                          ("divide", 32.5), ("f_ref", float("inf"))])
def test_bad_parameter_raises(built, field, value):
    with pytest.raises(ModelError):
        LoopModel(replace(built, **{field: value}))


def test_no_crossover_raises(built):
    with pytest.raises(ModelError):
        LoopModel(replace(built, icp=1e-15)).crossover()


def test_bad_frequency_raises(built):
    with pytest.raises(ModelError):
        LoopModel(built).open_loop([1e6, -1e6])


# part of K_vco following the core's slow bias taps
def test_slow_share_of_kvco(built):
    slow = LoopModel(replace(built, kvco_fast=0.8 * built.kvco, vco_tau=20e-9))
    plain = LoopModel(built)
    print("all of K_vco far below 1/(2 pi tau), 80 % of it far above")
    assert abs(slow.open_loop(1e3) / plain.open_loop(1e3)) == pytest.approx(1.0, rel=1e-3)
    assert abs(slow.open_loop(80e6) / plain.open_loop(80e6)) == pytest.approx(0.8, rel=0.01)
    assert slow.phase_margin() < plain.phase_margin() - 1.0
    same = LoopModel(replace(built, kvco_fast=built.kvco, vco_tau=20e-9))
    assert same.phase_margin() == pytest.approx(plain.phase_margin(), abs=1e-6)


def test_slow_share_in_settling(built):
    slow = LoopModel(replace(built, kvco_fast=0.8 * built.kvco, vco_tau=20e-9))
    lags, vtunes = slow.settle(300, 0.5e-9, -620e6 * 0.020)
    assert abs(lags[-1]) < 2e-12 and abs(vtunes[-1]) < 0.2e-3
    weak = LoopModel(replace(built, icp=1e-15, kvco_fast=0.8 * built.kvco, vco_tau=20e-9))
    lags, _ = weak.settle(5, 0.1e-9, -6.4e6)
    assert np.allclose(np.diff(lags), 5e-9 * 6.4e6 / 6.4e9, rtol=1e-3)


def test_slow_share_needs_both_values(built):
    with pytest.raises(ModelError):
        LoopModel(replace(built, vco_tau=20e-9))
    with pytest.raises(ModelError):
        LoopModel(replace(built, kvco_fast=0.8 * built.kvco, vco_tau=-1e-9))


@pytest.mark.parametrize("offset", [-30e-12, 30e-12])
def test_settling_to_detector_offset(built, offset):
    print(f"the loop settles where the detector gives no net charge, {offset * 1e12:+.0f} ps")
    lags, _ = LoopModel(built).settle(600, 0.2e-9, 0.0, offset=offset)
    assert lags[0] == pytest.approx(0.2e-9)
    assert lags[-1] == pytest.approx(offset, abs=0.5e-12)
