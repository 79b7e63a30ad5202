"""Large-signal settling model against the linear one."""

from dataclasses import fields, replace

import numpy as np
import pytest

from kahti.phasemodel import LoopModel, LoopParams
from kahti.stepmodel import StepModel, StepModelError, StepParams

F_OUT = 6.4e9
KVCO = 620e6
ICP = 150e-6
LOCK = 0.6


def linear_params(**changes):
    params = LoopParams(icp=ICP, r=9.4e3, c1=18.9e-12, c2=0.6e-12, r3=2e3, c3=0.45e-12,
                        r_sense=50e3, c_sense=1e-12, kvco=KVCO)
    return replace(params, **changes)


def step_params(linear, up=None, dn=None, **changes):
    """The same loop with a flat pump and a straight tuning curve through the lock point."""
    voltage = np.linspace(0.0, 1.2, 13)
    vtune = np.linspace(0.2, 1.0, 9)
    params = StepParams(
        pump_voltage=voltage, pump_up=np.full(voltage.size, ICP) if up is None else up(voltage),
        pump_dn=np.full(voltage.size, ICP) if dn is None else dn(voltage),
        r=linear.r, c1=linear.c1, c2=linear.c2, r3=linear.r3, c3=linear.c3,
        r_sense=linear.r_sense, c_sense=linear.c_sense,
        tuning_vtune=vtune, tuning_frequency=F_OUT + linear.kvco * (vtune - LOCK),
        fast_share=linear.kvco_fast / linear.kvco if linear.vco_tau else 1.0, vco_tau=linear.vco_tau)
    return replace(params, **changes)


# small steps against the linear model
@pytest.mark.parametrize("lag, error", [(0.3e-9, -8e6), (-0.25e-9, 5e6), (0.05e-9, 12e6)])
def test_small_step_matches_linear_model(lag, error):
    print(f"start {lag * 1e12:+.0f} ps and {error / 1e6:+.0f} MHz, flat pump, straight curve")
    linear = linear_params()
    expected, _ = LoopModel(linear).settle(80, lag, error)
    result = StepModel(step_params(linear)).settle(80, lag, error)
    assert np.max(np.abs(result.lags - expected)) < 0.02e-12


def test_slow_share_matches_linear_model():
    print("60 % of K_vco at once, the rest in 40 ns")
    linear = linear_params(kvco_fast=0.6 * KVCO, vco_tau=40e-9)
    expected, _ = LoopModel(linear).settle(80, 0.2e-9, -6e6)
    result = StepModel(step_params(linear)).settle(80, 0.2e-9, -6e6)
    assert np.max(np.abs(result.lags - expected)) < 0.02e-12


def test_reset_overlap_and_offset_match_linear_model():
    print("100 ps of reset with DN 10 % strong, and a 20 ps detector offset")
    linear = linear_params()
    expected, _ = LoopModel(linear).settle(80, 0.2e-9, -6e6, reset=100e-12, icp_dn=1.1 * ICP, offset=20e-12)
    step = step_params(linear, dn=lambda voltage: np.full(voltage.size, 1.1 * ICP), reset=100e-12)
    result = StepModel(step).settle(80, 0.2e-9, -6e6, offset=20e-12)
    assert np.max(np.abs(result.lags - expected)) < 0.02e-12
    print("the loop settles where the reset overlap's charge is cancelled")
    settled = StepModel(step).settle(300, 0.2e-9, -6e6, offset=20e-12)
    assert settled.lags[-1] == pytest.approx(20e-12 + 100e-12 * 0.1, abs=0.2e-12)


def test_latency_matches_linear_model():
    if "latency" not in {field.name for field in fields(LoopParams)}:
        pytest.fail("LoopParams has no latency field to compare with")
    print("400 ps from the detector to the pump")
    linear = linear_params(latency=400e-12)
    expected, _ = LoopModel(linear).settle(80, 0.3e-9, -8e6)
    result = StepModel(step_params(linear, latency=400e-12)).settle(80, 0.3e-9, -8e6)
    assert np.max(np.abs(result.lags - expected)) < 0.02e-12


def test_straight_varactor_charge_is_a_fixed_c3():
    linear = linear_params()
    vtune = np.linspace(0.2, 1.0, 9)
    step = step_params(linear, c3=8e-15, varactor_charge=(linear.c3 - 8e-15) * vtune)
    expected, _ = LoopModel(linear).settle(60, 0.2e-9, -6e6)
    result = StepModel(step).settle(60, 0.2e-9, -6e6)
    assert np.max(np.abs(result.lags - expected)) < 0.02e-12


def test_pulse_table_of_the_dc_charges_changes_nothing():
    linear = linear_params()
    lags = np.linspace(-1.5e-9, 1.5e-9, 7)
    table = step_params(linear, pulse_vout=np.array([0.4, 0.8]), pulse_lags=lags,
                        pulse_charges=np.vstack([ICP * lags, ICP * lags]))
    plain = StepModel(step_params(linear)).settle(60, 0.3e-9, -8e6)
    result = StepModel(table).settle(60, 0.3e-9, -8e6)
    assert np.max(np.abs(result.lags - plain.lags)) < 0.01e-12


def test_pulse_table_short_of_the_dc_charge_is_an_offset():
    print("every pairing 20 ps of pump current short settles like a 20 ps detector offset")
    linear = linear_params()
    lags = np.linspace(-1.5e-9, 1.5e-9, 7)
    table = step_params(linear, pulse_vout=np.array([0.6]), pulse_lags=lags,
                        pulse_charges=np.array([ICP * (lags - 20e-12)]))
    expected, _ = LoopModel(linear).settle(80, 0.3e-9, -8e6, offset=20e-12)
    result = StepModel(table).settle(80, 0.3e-9, -8e6)
    assert np.max(np.abs(result.lags - expected)) < 0.5e-12
    assert result.lags[-1] == pytest.approx(expected[-1], abs=0.1e-12)


# large-signal behaviour
def test_start_vtune_moves_the_curve():
    linear = linear_params()
    model = StepModel(step_params(linear))
    plain = model.settle(40, 0.2e-9, -6e6)
    moved = model.settle(40, 0.2e-9, -6e6, vtune=plain.vtune[0])
    assert np.max(np.abs(plain.lags - moved.lags)) < 1e-15
    print("a start 0.1 V higher with the same frequency error settles 0.1 V higher")
    higher = model.settle(40, 0.2e-9, -6e6, vtune=plain.vtune[0] + 0.1)
    assert higher.vtune[-1] - plain.vtune[-1] == pytest.approx(0.1, abs=1e-4)


def test_falling_up_source_lengthens_the_lag():
    print("an up source that gives out from 0.5 to 0.7 V on a 90 MHz step from 0.4 V")
    linear = linear_params()
    flat = StepModel(step_params(linear)).settle(60, 0.0, -90e6, vtune=0.4)
    falling = StepModel(step_params(linear, up=lambda v: ICP * np.clip((0.7 - v) / 0.2, 0.0, 1.0)))
    limited = falling.settle(60, 0.0, -90e6, vtune=0.4)
    assert flat.pump_high.max() > 0.6
    assert limited.lags.max() > flat.lags.max() + 20e-12


def test_large_step_on_straight_curves_matches_linear_model():
    print("a 90 MHz step with a flat pump and a straight curve is still the linear loop")
    linear = linear_params()
    expected, _ = LoopModel(linear).settle(60, 0.0, -90e6)
    result = StepModel(step_params(linear)).settle(60, 0.0, -90e6)
    assert np.max(np.abs(result.lags - expected)) < 0.1e-12


def test_equaliser_rings_at_its_period():
    print("an equaliser with a 170 ns period and 0.2 damping on a 90 MHz step")
    linear = linear_params()
    plain = StepModel(step_params(linear)).settle(160, 0.0, -90e6, vtune=0.4)
    ringing = StepModel(step_params(linear, equaliser_gain=1e-11, equaliser_period=170e-9, equaliser_damping=0.2))
    gap = np.diff(ringing.settle(160, 0.0, -90e6, vtune=0.4).lags - plain.lags)
    crossings = np.nonzero(np.diff(np.sign(gap[10:])))[0]
    spacing = np.diff(crossings) * 5e-9
    assert crossings.size >= 3
    assert np.median(spacing) == pytest.approx(85e-9, rel=0.25)


# garbled inputs
def test_garbled_curves_fail():
    linear = linear_params()
    good = step_params(linear)
    bad = [
        {"pump_up": np.full(12, ICP)},
        {"pump_voltage": np.linspace(1.2, 0.0, 13)},
        {"pump_dn": np.where(np.arange(13) == 4, np.nan, ICP)},
        {"pump_up": np.zeros(13)},
        {"tuning_frequency": F_OUT - KVCO * (np.linspace(0.2, 1.0, 9) - LOCK)},
        {"tuning_vtune": np.array([0.5])},
        {"tuning_frequency": "fast"},
        {"varactor_charge": np.linspace(1e-13, 0.0, 9)},
        {"r": 0.0},
        {"c2": float("inf")},
        {"latency": -1e-12},
        {"reset": "short"},
        {"fast_share": 0.0, "vco_tau": 40e-9},
        {"fast_share": "quick", "vco_tau": 40e-9},
        {"divide": 32.5},
        {"pulse_vout": np.array([0.6]), "pulse_lags": np.array([0.0, 1e-9]), "pulse_charges": np.zeros((2, 2))},
        {"pulse_vout": np.array([0.6]), "pulse_lags": np.array([1e-9, 0.0]), "pulse_charges": np.zeros((1, 2))},
        {"pulse_vout": np.array([0.6]), "pulse_lags": np.array([0.0, 1e-9]), "pulse_charges": np.array([[0.0, np.nan]])},
        {"equaliser_gain": 1e-11, "equaliser_period": 0.0, "equaliser_damping": 0.2},
        {"equaliser_gain": "large"},
    ]
    for change in bad:
        with pytest.raises(StepModelError):
            StepModel(replace(good, **change))
    print(f"{len(bad)} garbled parameter sets refused")


def test_garbled_starts_fail():
    model = StepModel(step_params(linear_params()))
    for cycles, lag, error, vtune in ((0, 0.1e-9, 0.0, None), (10, float("nan"), 0.0, None),
                                      (10, 3e-9, 0.0, None), (10, 0.1e-9, None, None),
                                      (10, 0.1e-9, 0.0, float("inf"))):
        with pytest.raises(StepModelError):
            model.settle(cycles, lag, error, vtune=vtune)


def test_cycle_slip_fails():
    print("a 400 MHz step with a tenth of the pump slips")
    linear = linear_params()
    weak = step_params(linear, pump_up=np.full(13, ICP / 10), pump_dn=np.full(13, ICP / 10))
    with pytest.raises(StepModelError, match="slip"):
        StepModel(weak).settle(60, 0.0, -400e6)
