"""Phase-domain model against hand-worked answers."""

import cmath
import math
from dataclasses import replace

import control
import numpy as np
import pytest
from scipy.optimize import brentq

from kahti import loopcalc
from kahti.phasemodel import LoopModel, LoopParams, ModelError, discretise, loop_margin, spread

KVCO = 450e6
DESIGN = loopcalc.design_loop(resistance=9.4e3)


@pytest.fixture(scope="module")
def plain():
    """The architecture's loop with the varactor and the sense branch made negligible.

    R3·C3 stays at 2 ps, a pole that the closed form carries, because a shorter time constant
    is too stiff to sample exactly.
    """
    print("building the 4 MHz loop of the plan with a 2 ps R3 pole and no varactor or sense branch")
    return LoopParams(icp=DESIGN.current, r=DESIGN.resistance, c1=DESIGN.c1, c2=DESIGN.c2,
                      r3=2e9, c3=1e-21, r_sense=1e15, c_sense=1e-21, kvco=KVCO)


def plain_sampled(p, f):
    """L(z) of the plain loop at z = exp(j2πf/f_ref), the sum of G over every image in closed form."""
    gain = p.icp * p.kvco / (p.divide * (p.c1 + p.c2))
    zero = 1 / (p.r * p.c1)
    poles = [-(p.c1 + p.c2) / (p.r * p.c1 * p.c2), -1 / (p.r3 * p.c3)]

    # G = gain (1 + s/zero) / (s^2 (1 - s/p1) (1 - s/p2)) in partial fractions
    def slope(s):
        return -(1 - s / poles[1]) / poles[0] - (1 - s / poles[0]) / poles[1]
    residues = [(1 + pole / zero) / (pole ** 2 * slope(pole)) for pole in poles]
    single = -sum(residues)

    # sum 1/s^2, 1/s and 1/(s - p) over s = j2π(f + m f_ref)
    t = 1 / p.f_ref
    theta = 2 * math.pi * f * t
    z = cmath.exp(1j * theta)
    total = -t ** 2 / (4 * math.sin(theta / 2) ** 2) - 0.5j * single * t / math.tan(theta / 2)
    total += sum(residue * t * (1 / (1 - cmath.exp(pole * t) / z) - 0.5) for residue, pole in zip(residues, poles))
    return gain * total


def plain_sampled_margin(p):
    crossover = brentq(lambda f: abs(plain_sampled(p, f)) - 1, 1e6, 20e6, xtol=1e-9, rtol=1e-14)
    return 180 + math.degrees(cmath.phase(plain_sampled(p, crossover))), crossover


@pytest.fixture(scope="module")
def built():
    return LoopParams(icp=150e-6, r=9.4e3, c1=18.9e-12, c2=0.6e-12, r3=2e3, c3=0.45e-12,
                      r_sense=50e3, c_sense=1e-12, kvco=620e6)


# the plain loop against the closed form
def test_plain_loop_matches_closed_form(plain):
    model = LoopModel(plain)
    margins = model.margins()
    print("unsampled: 4 MHz and the filter's peak phase less the 2 ps pole")
    r3_angle = math.degrees(math.atan(2 * math.pi * 4e6 * plain.r3 * plain.c3))
    assert margins.unsampled_crossover == pytest.approx(4e6, rel=1e-6)
    assert margins.unsampled_margin == pytest.approx(loopcalc.peak_phase_margin(DESIGN.b) - r3_angle, abs=1e-4)
    print("sampled: the images of G summed in closed form")
    margin, crossover = plain_sampled_margin(plain)
    assert model.crossover() == pytest.approx(crossover, rel=1e-7)
    assert model.phase_margin() == pytest.approx(margin, abs=1e-5)


def test_sampling_delay_costs_its_angle(plain):
    fast = LoopModel(plain)
    slow = LoopModel(replace(plain, f_ref=100e6))
    expected = plain_sampled_margin(plain)[0] - plain_sampled_margin(replace(plain, f_ref=100e6))[0]
    print(f"a 100 MHz reference costs {expected:.3f} deg over 200 MHz, not the 3.6 deg of exp(-sT/2)")
    assert fast.phase_margin() - slow.phase_margin() == pytest.approx(expected, abs=1e-5)
    assert 0.5 < expected < 2.0


def test_crossover_follows_pump_current(plain):
    print("half the pump current: the unsampled crossover of the closed form, the sampled one near it")
    half = LoopModel(replace(plain, icp=plain.icp / 2)).margins()
    low = loopcalc.loop_margins(plain.icp / 2, plain.r, plain.c1, plain.c2, KVCO, 32, 200e6)
    assert half.unsampled_crossover == pytest.approx(low.unity_gain_frequency, rel=1e-6)
    assert 2.0e6 < half.sampled_crossover < 3.0e6


def test_closed_loop_bandwidth_of_second_order_loop():
    print("type II second order loop, no C2 and continuous: closed form -3 dB")
    icp, r, c1, kvco, divide = 100e-6, 10e3, 20e-12, 500e6, 32
    params = LoopParams(icp=icp, r=r, c1=c1, c2=1e-20, r3=1e-6, c3=1e-21, r_sense=1e18,
                        c_sense=1e-22, kvco=kvco, divide=divide, f_ref=1e15)
    omega_n = math.sqrt(icp * kvco / (divide * c1))
    zeta = icp * kvco * r / divide / (2 * omega_n)
    term = 1 + 2 * zeta ** 2
    expected = omega_n * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    assert LoopModel(params).closed_loop_bw(sampled=False) == pytest.approx(expected, rel=1e-4)
    print("the same loop is too stiff to sample")
    with pytest.raises(ModelError):
        LoopModel(params).margins()


def test_closed_loop_wider_than_crossover(built):
    model = LoopModel(built)
    assert 1.3 < model.closed_loop_bw() / model.crossover() < 1.8


# the filter's own elements
def test_node_impedance_at_low_frequency(built):
    total = built.c1 + built.c2 + built.c3 + built.c_sense
    z = LoopModel(built).node_impedance(100.0)
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 100.0 * total), rel=1e-4)


def test_third_pole_and_sense_branch_cost_margin(built):
    print("R3 with C3 and the sense branch against their capacitance on C2")
    bare = replace(built, r3=2e9, c3=1e-21, r_sense=1e15, c_sense=1e-21,
                   c2=built.c2 + built.c3 + built.c_sense)
    assert LoopModel(built).phase_margin() != pytest.approx(LoopModel(bare).phase_margin(), abs=0.5)


# noise transfers
def test_transfers_at_the_band_ends(built):
    model = LoopModel(built)
    assert abs(model.input_to_output(1e3)) == pytest.approx(32, rel=1e-3)
    assert abs(model.vco_to_output(1e3)) < 1e-3
    assert abs(model.vco_to_output(80e6)) == pytest.approx(1, abs=0.05)
    # The pump's charge lands at the samples and the noise current in between, so the mean output
    # phase carries the ripple between samples, the sum of G over its images at zero (about -0.3 %).
    images = np.arange(1, 20001) * built.f_ref
    ripple = 2 * float(np.sum(model.open_loop(images, sampled=False).real))
    print(f"pump current in band: N * 2 pi / I_cp rad/A times 1 {ripple:+.5f} for the ripple between samples")
    assert abs(model.pump_to_output(1e3)) == pytest.approx(32 * 2 * math.pi / 150e-6 * (1 + ripple), rel=1e-5)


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


# continuous and sampled loop
def test_continuous_loop_reads_as_its_equations(built):
    print("control's G(s) against the filter's impedances, and the latency as exp(-s tau)")
    f = np.array([1e4, 1e6, 4e6, 30e6, 300e6])
    model = LoopModel(built)
    assert np.allclose(model.continuous()(2j * math.pi * f), model.open_loop(f, sampled=False), rtol=1e-9)
    late = LoopModel(replace(built, latency=0.6e-9))
    delay = np.exp(-2j * math.pi * f * 0.6e-9)
    assert np.allclose(late.open_loop(f, sampled=False), model.open_loop(f, sampled=False) * delay, rtol=1e-12)


@pytest.mark.parametrize("latency", [0.0, 0.6e-9, 1.1e-9, 6.1e-9])
def test_sampled_loop_sums_the_images(built, latency):
    print(f"L(z) against G summed over 20000 images each side, {latency * 1e9:.1f} ns latency")
    model = LoopModel(replace(built, latency=latency))
    f = np.array([1e5, 4e6, 30e6, 99e6])
    images = np.arange(1, 20001)[:, None] * built.f_ref
    above = model.open_loop(images + f, sampled=False)
    below = np.conj(model.open_loop(images - f, sampled=False))
    total = model.open_loop(f, sampled=False) + above.sum(axis=0) + below.sum(axis=0)
    assert np.allclose(model.open_loop(f), total, rtol=1e-8)


def test_pure_delay_moves_only_the_phase(built):
    tau = 0.8e-9
    bare = LoopModel(built).margins()
    late = LoopModel(replace(built, latency=tau))
    margins = late.margins()
    print(f"unsampled: 0.8 ns costs 360 f_c tau = {360 * bare.unsampled_crossover * tau:.4f} deg at the same crossover")
    assert margins.unsampled_crossover == pytest.approx(bare.unsampled_crossover, rel=1e-12)
    expected = bare.unsampled_margin - 360 * bare.unsampled_crossover * tau
    assert margins.unsampled_margin == pytest.approx(expected, abs=1e-9)
    gain = late.open_loop(margins.unsampled_crossover, sampled=False)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(expected, abs=1e-9)

    print("a fourth-order Pade delay gives the same margin")
    numerator, denominator = control.pade(tau, 4)
    pade = loop_margin(late.continuous() * control.tf(numerator, denominator), built.f_ref / 2)
    assert pade[0] == pytest.approx(expected, abs=1e-5)
    assert pade[1] == pytest.approx(margins.unsampled_crossover, rel=1e-7)


@pytest.mark.parametrize("gain", [0.3, 0.8, 1.5])
def test_discrete_integrator_margin(gain):
    period = 5e-9
    theta = 2 * math.asin(gain / 2)
    print(f"L = {gain}/(z - 1): |L| = 1 at wT = {theta:.4f}, PM = 90 - wT/2 in degrees")
    margin, crossover = loop_margin(control.tf([gain], [1, -1], dt=period))
    assert crossover == pytest.approx(theta / (2 * math.pi * period), rel=1e-9)
    assert margin == pytest.approx(90 - math.degrees(theta) / 2, abs=1e-7)

    print("the same loop from an integrator with its charge 2 ns late, then a period and 2 ns late")
    sampled = gain * discretise([[0.0]], [1.0], [1.0], period, 2e-9)
    assert loop_margin(sampled) == pytest.approx((margin, crossover), rel=1e-9)
    later = gain * discretise([[0.0]], [1.0], [1.0], period, 7e-9)
    assert loop_margin(later) == pytest.approx((90 - 1.5 * math.degrees(theta), crossover), rel=1e-9)


def test_discretise_a_first_order_lag():
    print("1/(s + p) with the charge tau late: e^{-p(T - tau)} / (z - e^{-pT})")
    period, rate, tau = 5e-9, 1 / 3e-9, 1.5e-9
    system = discretise([[-rate]], [1.0], [1.0], period, tau)
    z = np.exp(2j * math.pi * np.array([1e6, 40e6, 90e6]) * period)
    expected = math.exp(-rate * (period - tau)) / (z - math.exp(-rate * period))
    assert np.allclose(system(z), expected, rtol=1e-12)
    with pytest.raises(ModelError):
        discretise([[-rate]], [1.0], [1.0], period, -1e-12)


@pytest.mark.parametrize("latency", [0.0, 0.6e-9, 1.1e-9, 6.1e-9])
def test_settling_follows_the_sampled_loop(built, latency):
    print(f"1 ps start lag, {latency * 1e9:.1f} ns latency: settle() against the step response of 1/(1 + L)")
    model = LoopModel(replace(built, latency=latency))
    cycles, lag = 150, 1e-12
    lags, _ = model.settle(cycles, lag, 0.0)
    response = control.step_response(control.feedback(1, model.sampled()), T=np.arange(cycles) * model.t_ref)
    expected = lag * np.squeeze(response.outputs)
    assert expected.min() < -0.15 * lag
    assert np.max(np.abs(lags - expected)) < 2e-5 * lag


# margins for review
def test_summary_gives_both_margins(built):
    model = LoopModel(replace(built, latency=0.6e-9))
    line = model.summary()
    print(line)
    margins = model.margins()
    assert "600 ps" in line and "sampled" in line and "unsampled" in line
    assert f"{margins.sampled_margin:.2f} deg" in line and f"{margins.unsampled_margin:.2f} deg" in line
    assert margins.latency == 0.6e-9


def test_spread_of_model_cases_in_either_order(built):
    print("worst margin and farthest crossover over K_vco and latency, cases in both orders")
    cases = []
    for kvco, latency in ((450e6, 0.0), (620e6, 1.1e-9), (800e6, 0.6e-9)):
        model = LoopModel(replace(built, kvco=kvco, latency=latency))
        cases.append((f"{kvco / 1e6:.0f} MHz/V {latency * 1e9:.1f} ns", model.phase_margin(), model.crossover()))
    forward, backward = spread(cases), spread(cases[::-1])
    assert forward == backward
    assert forward.margin == min(case[1] for case in cases)


# garbled latency and loops without one crossing
@pytest.mark.parametrize("latency", [float("nan"), -1e-12, float("inf"), "garbled", None])
def test_bad_latency_raises(built, latency):
    with pytest.raises(ModelError):
        LoopModel(replace(built, latency=latency))


def test_crossing_above_half_the_reference_raises(built):
    print("a loop still above one at f_ref/2 has no margin")
    with pytest.raises(ModelError):
        LoopModel(replace(built, icp=0.5)).margins()
    with pytest.raises(ModelError):
        LoopModel(built).open_loop(150e6)


def test_loop_margin_needs_one_crossing():
    print("a gain below one everywhere, and one that crosses three times")
    with pytest.raises(ModelError):
        loop_margin(control.tf([0.1], [1, -0.5], dt=5e-9))
    omega = 2 * math.pi * 1e6
    resonant = control.tf([omega], [1, 0]) * control.tf([100 * omega ** 2], [1, 0.2 * omega, 100 * omega ** 2])
    with pytest.raises(ModelError):
        loop_margin(resonant, 100e6)
    with pytest.raises(ModelError):
        loop_margin(control.tf([omega], [1, 0]), 100e6, delay=float("nan"))


def test_charge_curve_settle(built):
    print("a detector that gives I_cp times the lag settles as the plain pump does")
    late = replace(built, latency=1.2e-9)
    model = LoopModel(late)
    plain, _ = model.settle(120, 0.5e-9, -620e6 * 0.010)
    linear, _ = model.settle(120, 0.5e-9, -620e6 * 0.010, charge=lambda lag: built.icp * lag)
    assert np.max(np.abs(linear - plain)) < 1e-15

    print("a detector with extra gain near lock settles faster near lock only")
    boosted, _ = model.settle(120, 0.5e-9, -620e6 * 0.010,
                              charge=lambda lag: built.icp * (lag + 0.5 * np.clip(lag, -40e-12, 40e-12)))
    assert abs(boosted[1] - plain[1]) < 0.05 * abs(plain[0] - plain[1])
    assert np.max(np.abs(boosted[60:])) <= np.max(np.abs(plain[60:]))

    print("a lag past the latency, and a charge that is not a number, fail")
    with pytest.raises(ModelError):
        LoopModel(replace(built, latency=0.2e-9)).settle(5, 0.5e-9, 0.0, charge=lambda lag: built.icp * lag)
    with pytest.raises(ModelError):
        model.settle(5, 0.5e-9, 0.0, charge=lambda lag: float("nan"))
