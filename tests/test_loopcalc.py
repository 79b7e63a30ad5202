"""Loop numbers against hand-worked answers."""

import math

import numpy as np
import pytest

from kahti import loopcalc
from kahti.loopcalc import LoopError


@pytest.fixture(scope="module")
def design():
    print("designing the 4 MHz loop at R = 9.4 kOhm")
    return loopcalc.design_loop(resistance=9.4e3)


# check the architecture's filter
def test_current_times_resistance():
    product = loopcalc.current_times_resistance(4e6, 450e6, 32, 20)
    assert product == pytest.approx(1.881, abs=0.005)


def test_filter_values(design):
    assert design.current == pytest.approx(200e-6, rel=0.005)
    assert design.c1 == pytest.approx(18.9e-12, rel=0.01)
    assert design.c2 == pytest.approx(1.0e-12, rel=0.01)
    assert design.c1 / design.c2 == pytest.approx(19.0, rel=1e-9)


def test_current_gives_same_filter(design):
    from_current = loopcalc.design_loop(current=design.current)
    assert from_current.resistance == pytest.approx(9.4e3, rel=1e-9)
    assert from_current.c1 == pytest.approx(design.c1, rel=1e-9)


def test_closed_form_angles():
    assert loopcalc.peak_phase_margin(20) == pytest.approx(64.8, abs=0.05)
    assert loopcalc.sampling_delay_cost(4e6, 200e6) == pytest.approx(3.6, abs=0.01)
    assert loopcalc.margin_at_crossover_scale(1.0) == pytest.approx(61.2, abs=0.05)
    assert loopcalc.margin_at_crossover_scale(0.7) == pytest.approx(60.9, abs=0.05)
    assert loopcalc.margin_at_crossover_scale(1.3) == pytest.approx(59.35, abs=0.05)


# check the numeric solver against the closed form
def test_numeric_margins_match_closed_form(design):
    margins = loopcalc.design_margins(design)
    assert margins.unity_gain_frequency == pytest.approx(4e6, rel=1e-6)
    assert margins.phase_margin == pytest.approx(64.79 - 3.60, abs=0.02)


def test_delay_is_half_a_reference_period(design):
    gain = loopcalc.open_loop_gain(4e6, design.current, design.resistance, design.c1,
                                   design.c2, design.kvco, design.divide, 200e6)
    slower = loopcalc.open_loop_gain(4e6, design.current, design.resistance, design.c1,
                                     design.c2, design.kvco, design.divide, 100e6)
    extra = math.degrees(math.remainder(math.atan2(gain.imag, gain.real)
                                        - math.atan2(slower.imag, slower.real), 2 * math.pi))
    assert extra == pytest.approx(3.6, abs=0.01)
    assert abs(gain) == pytest.approx(1.0, rel=1e-6)


def test_long_delay_gives_negative_margin(design):
    margins = loopcalc.loop_margins(design.current, design.resistance, design.c1, design.c2,
                                    design.kvco, design.divide, 10e6)
    assert margins.unity_gain_frequency == pytest.approx(4e6, rel=1e-6)
    assert margins.phase_margin == pytest.approx(64.79 - 72.0, abs=0.05)


def test_gain_scales_bandwidth(design):
    low = loopcalc.design_margins(design, kvco_factor=0.8)
    high = loopcalc.design_margins(design, kvco_factor=1.2)
    assert 3.0e6 < low.unity_gain_frequency < 3.4e6
    assert 4.6e6 < high.unity_gain_frequency < 5.0e6


# pick the worst whatever the order of the factors
@pytest.mark.parametrize("kvco_factors", [(0.8, 1.2), (1.2, 0.8)])
@pytest.mark.parametrize("product_factors", [(0.95, 1.05), (1.05, 0.95)])
def test_spread_is_order_free(design, kvco_factors, product_factors):
    spread = loopcalc.margin_spread(design, kvco_factors, product_factors)
    corner_low = loopcalc.design_margins(design, 0.8, 0.95)
    corner_high = loopcalc.design_margins(design, 1.2, 1.05)
    assert spread.lowest_bandwidth == pytest.approx(corner_low.unity_gain_frequency, rel=1e-9)
    assert spread.highest_bandwidth == pytest.approx(corner_high.unity_gain_frequency, rel=1e-9)
    assert spread.worst_margin == pytest.approx(
        min(corner_low.phase_margin, corner_high.phase_margin), abs=1e-9)
    assert 59.0 < spread.worst_margin < 61.0


# reject meaningless loops
@pytest.mark.parametrize("current", [0.0, -200e-6, float("nan"), "garbled", None])
def test_bad_current_raises(current):
    with pytest.raises(LoopError):
        loopcalc.loop_margins(current, 9.4e3, 18.9e-12, 1e-12, 450e6, 32, 200e6)


@pytest.mark.parametrize("b", [1.0, 0.5, -20.0, 0.0])
def test_bad_cap_ratio_raises(b):
    with pytest.raises(LoopError):
        loopcalc.design_loop(b=b, resistance=9.4e3)
    with pytest.raises(LoopError):
        loopcalc.peak_phase_margin(b)


def test_design_needs_one_of_r_and_current():
    with pytest.raises(LoopError):
        loopcalc.design_loop()
    with pytest.raises(LoopError):
        loopcalc.design_loop(resistance=9.4e3, current=200e-6)
    with pytest.raises(LoopError):
        loopcalc.design_loop(current=-200e-6)


def test_no_crossover_raises():
    with pytest.raises(LoopError):
        loopcalc.loop_margins(1e-15, 1.0, 1e-3, 1e-4, 1.0, 32, 200e6)


def test_empty_factor_list_raises(design):
    with pytest.raises(LoopError):
        loopcalc.margin_spread(design, kvco_factors=())


# settle from a start off lock
def test_settling_conserves_charge(design):
    print("settling from a 0.5 ns lag with the VCO 9 MHz slow")
    times = np.linspace(0.0, 3e-6, 3001)
    run = loopcalc.averaged_settling(design, times, 0.5e-9, -9e6)
    assert run.vtune_change[-1] == pytest.approx(0.020, abs=0.2e-3)
    assert abs(run.phase_error[-1]) < 0.1e-12
    charge = design.current * design.reference_frequency * np.trapezoid(run.phase_error, times)
    assert charge == pytest.approx((design.c1 + design.c2) * 0.020, rel=0.01)


def test_settling_drift_sign_and_rate(design):
    times = np.linspace(0.0, 1e-9, 11)
    run = loopcalc.averaged_settling(design, times, 0.0, -9e6)
    assert run.phase_error[-1] == pytest.approx(9e6 / 6.4e9 * 1e-9, rel=0.02)
    leading = loopcalc.averaged_settling(design, times, 0.0, 9e6)
    assert leading.phase_error[-1] == pytest.approx(-run.phase_error[-1], rel=0.02)


def test_settling_first_move_follows_lag(design):
    times = np.linspace(0.0, 1e-9, 11)
    lagging = loopcalc.averaged_settling(design, times, 0.5e-9, 0.0)
    leading = loopcalc.averaged_settling(design, times, -0.5e-9, 0.0)
    assert lagging.vtune_change[-1] > 0.0 > leading.vtune_change[-1]


def test_settling_time_shape(design):
    times = 1e-9 + np.arange(140) / 200e6
    run = loopcalc.averaged_settling(design, np.concatenate(([0.0], times)), 0.5e-9, -9e6)
    late = np.abs(run.phase_error[1:]) > 50e-12
    assert 60e-9 < times[np.nonzero(late)[0][-1]] < 80e-9
    assert -47e-12 < run.phase_error.min() < -39e-12


@pytest.mark.parametrize("times", [[], [0.0], [0.0, 0.0], [1e-9, 0.0], [-1e-9, 1e-9],
                                   [0.0, float("nan")]])
def test_settling_bad_times_raise(design, times):
    with pytest.raises(LoopError):
        loopcalc.averaged_settling(design, times, 0.5e-9, 0.0)
