"""Tests of the behavioural plant."""

import dataclasses
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from kahti import logicsim
from kahti.plant import Plant, PlantError, PlantParams

VDD = 1.2
ICP = 150e-6

# Each source falls to half its current 50 mV from its rail (v_low, v_high) and to none at it.
VOLTS = np.linspace(0.0, VDD, 121)
UP = ICP * np.tanh((VDD - VOLTS) / 0.091)
DN = ICP * np.tanh(VOLTS / 0.091)

PARAMS = PlantParams(
    band_hz=(6.695e9, 6.590e9, 6.487e9, 6.384e9, 6.295e9, 6.207e9, 6.120e9, 6.034e9),
    kvco_hz_per_v=616e6, v_mid=0.6, v_low=0.05, v_high=1.15, icp=ICP,
    pump_voltage=VOLTS, pump_up=UP, pump_dn=DN, r=9.4e3, c1=18.9e-12, c2=0.16e-12,
    r3=2.0e3, c3=0.76e-12, r_sense=500e3, c_sense=0.1e-12, hold_tau=280e-9,
    div_delay=631e-12, log_delay=139e-12, mon_delay=304e-12, static_offset=25.8e-12)

# fixed current up to 10 mV from the rails, with the varactors and the sense branch made negligible
LUMPED = dataclasses.replace(
    PARAMS, pump_voltage=(0.0, 0.01, VDD - 0.01, VDD), pump_up=(ICP, ICP, ICP, 0.0), pump_dn=(0.0, ICP, ICP, ICP),
    c2=1.0e-12, r3=1.0e3, c3=1e-18, c_sense=1e-18)


def run(plant, until):
    """Every edge up to `until`, as (time, clock, level)."""
    edges = []
    while (edge := plant.next_edge(until=until)) is not None:
        edges.append(edge)
    return edges


def rising(edges, clock):
    return np.array([edge.time for edge in edges if edge.clock == clock and edge.level == 1])


def frequency(times):
    return (times.size - 1) / (times[-1] - times[0])


def closed(params, band, until, **options):
    plant = Plant(params, **options)
    plant.set_controls(band, 0, 1)
    plant.trace()
    run(plant, until)
    return plant


def test_open_loop_clocks():
    print("clk_mon and clk_log with hold asserted, band 3 and band 3 moved by 1 %")
    edges = run(Plant(PARAMS), 2e-6)
    assert frequency(rising(edges, "clk_mon")) == pytest.approx(PARAMS.band_hz[3] / 128, rel=1e-9)
    assert frequency(rising(edges, "clk_log")) == pytest.approx(100e6, rel=1e-9)
    plant = Plant(PARAMS)
    plant.ramp_offset(0.01 * PARAMS.band_hz[3])
    assert frequency(rising(run(plant, 2e-6), "clk_mon")) == pytest.approx(1.01 * PARAMS.band_hz[3] / 128, rel=1e-9)


def test_clock_delays_and_divider_phases():
    print("clk_log after the reference, clk_mon after fb falling edges, four power-up phases")
    plant = Plant(PARAMS, ref_delay=1e-9)
    plant.trace()
    edges = run(plant, 200e-9)
    log_edges = np.array([edge.time for edge in edges if edge.clock == "clk_log"])
    assert log_edges[0] == pytest.approx(1e-9 + PARAMS.log_delay, abs=1e-15)
    assert np.allclose(np.diff(log_edges), 5e-9, atol=1e-15)
    falls = np.array([time for time, level in plant.fb_edges if level == 0])
    mon = np.array([edge.time for edge in edges if edge.clock == "clk_mon"])
    assert np.allclose(mon, falls[1::2][:mon.size] + PARAMS.mon_delay, atol=1e-15)
    firsts = []
    for phase in range(4):
        plant = Plant(PARAMS, mon_phase=phase)
        firsts.append(rising(run(plant, 100e-9), "clk_mon")[0])
    steps = np.diff(sorted(firsts))
    assert np.allclose(steps, 32 / PARAMS.band_hz[3], rtol=1e-6)
    assert Plant(PARAMS, log_phase=1).next_edge().level == 0


def test_lock_point_and_static_offset():
    print("closed loop: vtune at the lock point, fb ahead of the reference by the static offset")
    plant = closed(PARAMS, 3, 6e-6)
    assert plant.vtune == pytest.approx(PARAMS.v_mid + (6.4e9 - PARAMS.band_hz[3]) / PARAMS.kvco_hz_per_v, abs=1e-4)
    rises = np.array([time for time, level in plant.fb_edges if level == 1])
    ref = np.array(plant.ref_edges[-40:])
    nearest = rises[np.abs(rises[:, None] - ref[None, :]).argmin(axis=0)]
    assert np.mean(nearest - ref) == pytest.approx(-PARAMS.static_offset, abs=0.5e-12)
    behind = closed(dataclasses.replace(PARAMS, static_offset=-20e-12), 3, 6e-6)
    rises = np.array([time for time, level in behind.fb_edges if level == 1])
    ref = np.array(behind.ref_edges[-40:])
    nearest = rises[np.abs(rises[:, None] - ref[None, :]).argmin(axis=0)]
    assert np.mean(nearest - ref) == pytest.approx(20e-12, abs=0.5e-12)
    fast = closed(PARAMS, 2, 6e-6)
    assert fast.vtune < PARAMS.v_mid < plant.vtune
    assert fast.frequency() == pytest.approx(6.4e9, rel=1e-7)


def test_acquisition_with_cycle_slips():
    print("band 0 from v_mid: 4.6 % fast, the PFD slips cycles and the loop still locks")
    plant = closed(PARAMS, 0, 8e-6)
    assert plant.frequency() == pytest.approx(6.4e9, rel=1e-7)
    assert PARAMS.v_low < plant.vtune < PARAMS.v_mid


def lumped(params):
    """Total capacitance, the split's time constant and its final value per amp, with C3 and the sense capacitor on C2."""
    c2 = params.c2 + params.c3 + params.c_sense
    c_total = params.c1 + c2
    return c_total, params.r * params.c1 * c2 / c_total, params.r * (params.c1 / c_total) ** 2


def lumped_vtune(params, elapsed):
    """vtune moved by a fixed UP current over `elapsed`."""
    c_total, tau, drive = lumped(params)
    return params.icp * (elapsed / c_total + drive * -math.expm1(-elapsed / tau))


def lumped_vtune_integral(params, elapsed):
    c_total, tau, drive = lumped(params)
    return params.icp * (elapsed ** 2 / (2 * c_total) + drive * (elapsed + tau * math.expm1(-elapsed / tau)))


def charge(plant):
    p = plant.p
    return sum(c * v for c, v in zip((p.c2, p.c1, p.c_sense, p.c3), plant.nodes))


def test_flat_pump_matches_the_lumped_filter():
    print("flat pump, negligible R3, C3 and sense branch: vtune and the charge as the lumped closed form")
    plant = Plant(LUMPED, vco_running=False, ref_delay=1e-9, vtune=LUMPED.v_low)
    plant.set_controls(3, 0, 1)
    plant.stop_reference(1.5e-9)
    before = charge(plant)
    for elapsed in (2e-9, 10e-9):
        run(plant, 1e-9 + elapsed)
        assert plant.vtune == pytest.approx(LUMPED.v_low + lumped_vtune(LUMPED, elapsed), rel=1e-6)
        assert charge(plant) - before == pytest.approx(LUMPED.icp * elapsed, rel=1e-8)


def test_fb_edges_on_a_moving_vtune():
    print("fb edges while UP moves vtune, against the closed-form phase: within 1 fs")
    params = dataclasses.replace(LUMPED, div_delay=0.0)
    plant = Plant(params, ref_delay=1e-9)
    plant.set_controls(3, 0, 1)
    plant.stop_reference(1.5e-9)
    plant.trace()
    run(plant, 6e-9)

    def cycles(t):
        moved = lumped_vtune_integral(params, t - 1e-9) if t > 1e-9 else 0.0
        return params.band_hz[3] * t + params.kvco_hz_per_v * moved

    # the falling and the rising edge, after which the PFD ends the UP pulse
    edges = [time for time, _ in plant.fb_edges]
    assert len(edges) == 2
    for count, time in enumerate(edges, 1):
        expected = brentq(lambda t: cycles(t) - count * params.divide / 2, 0.0, 10e-9, xtol=1e-24)
        assert abs(time - expected) < 1e-15


def test_pump_stops_where_its_curve_ends():
    print("UP falls to nothing between 1.0 and 1.1 V: vtune creeps up to 1.1 V and no further")
    params = dataclasses.replace(PARAMS, pump_voltage=(0.0, 1.0, 1.1, VDD), pump_up=(ICP, ICP, 0.0, 0.0),
                                 pump_dn=(0.0, ICP, ICP, ICP), v_high=1.05)
    plant = Plant(params, vco_running=False, ref_delay=1e-9, vtune=params.v_mid)
    plant.set_controls(3, 0, 1)
    plant.stop_reference(1.5e-9)
    highest = 0.0
    for step in range(1, 201):
        run(plant, step * 10e-9)
        highest = max(highest, plant.vtune, plant.pump_node)
    assert highest < 1.1
    assert plant.vtune > 1.09
    assert plant.rail_times and 1e-9 < plant.rail_times[0] < 2e-6


def test_vtune_trails_the_pump_node():
    print("R and the sense branch open: on a steady ramp vtune is R3*C3 behind the pump node")
    params = dataclasses.replace(PARAMS, pump_voltage=LUMPED.pump_voltage, pump_up=LUMPED.pump_up,
                                 pump_dn=LUMPED.pump_dn, r=1e12, r_sense=1e12)
    plant = Plant(params, vco_running=False, ref_delay=1e-9, vtune=params.v_low)
    plant.set_controls(3, 0, 1)
    plant.stop_reference(1.5e-9)
    c_series = params.c2 * params.c3 / (params.c2 + params.c3)
    tau = params.r3 * c_series
    for elapsed in (0.2e-9, 1e-9, 5e-9):
        run(plant, 1e-9 + elapsed)
        split = params.icp * tau / params.c2 * -math.expm1(-elapsed / tau)
        assert plant.pump_node - plant.vtune == pytest.approx(split, rel=1e-6)
    slope = params.icp / (params.c2 + params.c3)
    assert (plant.pump_node - plant.vtune) / slope == pytest.approx(params.r3 * params.c3, rel=1e-6)
    plant.vco_on = True
    expected = params.band_hz[3] + params.kvco_hz_per_v * (plant.vtune - params.v_mid)
    assert plant.frequency() == pytest.approx(expected, rel=1e-12)


def test_compliance_against_an_ode_solver():
    print("UP held on for 30 ns into the filter: the pump node runs into the curve's knee, as solve_ivp has it")
    plant = Plant(PARAMS, vco_running=False, ref_delay=1e-9, vtune=PARAMS.v_mid)
    plant.set_controls(3, 0, 1)
    plant.stop_reference(1.5e-9)
    times = np.arange(1, 31) * 1e-9
    found = []
    for time in times:
        run(plant, 1e-9 + time)
        found.append(plant.nodes)
    p = PARAMS
    caps = np.array([p.c2, p.c1, p.c_sense, p.c3])

    def slope(_, v):
        into = [(v[1] - v[0]) / p.r + (v[2] - v[0]) / p.r_sense + (v[3] - v[0]) / p.r3 + np.interp(v[0], VOLTS, UP),
                (v[0] - v[1]) / p.r, (v[0] - v[2]) / p.r_sense, (v[0] - v[3]) / p.r3]
        return np.array(into) / caps

    reference = solve_ivp(slope, (0.0, times[-1]), [p.v_mid] * 4, method="Radau", t_eval=times,
                          rtol=1e-10, atol=1e-12, max_step=0.05e-9)
    assert reference.success
    found = np.array(found)
    assert found[-1, 0] > p.v_high
    assert np.max(np.abs(found - reference.y.T)) < 1e-3


def test_hold_time_constant():
    print("hold from v_low: vtune reaches v_mid with hold_tau")
    plant = Plant(PARAMS, vtune=PARAMS.v_low)
    run(plant, PARAMS.hold_tau)
    expected = PARAMS.v_mid + (PARAMS.v_low - PARAMS.v_mid) * math.exp(-1)
    assert plant.vtune == pytest.approx(expected, rel=1e-9)


def test_rails():
    print("out of reach both ways: vtune creeps past the pump's reach towards the rail the error points to")
    slow = closed(PARAMS, 7, 3e-6)
    assert PARAMS.v_high < slow.vtune < VDD
    assert slow.frequency() == pytest.approx(PARAMS.band_hz[7] + PARAMS.kvco_hz_per_v * (slow.vtune - PARAMS.v_mid), rel=1e-12)
    fast = closed(dataclasses.replace(PARAMS, band_hz=tuple(1.1 * f for f in PARAMS.band_hz)), 0, 3e-6)
    assert 0 < fast.vtune < PARAMS.v_low
    assert slow.rail_times and fast.rail_times


def test_stopped_reference():
    print("reference stopped in lock: DN stays on and takes vtune below v_low unless the pump is off")
    plant = closed(PARAMS, 3, 3e-6)
    plant.stop_reference(plant.t)
    run(plant, plant.t + 50e-9)
    assert 0 < plant.vtune < PARAMS.v_low
    assert plant.rail_times
    held = closed(PARAMS, 3, 3e-6)
    locked = held.vtune
    held.set_controls(3, 0, 0)
    held.stop_reference(held.t)
    edges = run(held, held.t + 1e-6)
    assert held.vtune == pytest.approx(locked, abs=1e-6)
    assert not [edge for edge in edges if edge.clock == "clk_log"]
    assert rising(edges, "clk_mon").size > 40


def test_stopped_vco():
    print("VCO stopped: clk_log only; with the reference stopped too the plant refuses to run")
    plant = Plant(PARAMS, vco_running=False)
    edges = run(plant, 1e-6)
    assert not [edge for edge in edges if edge.clock == "clk_mon"]
    assert len(edges) == 200
    plant.stop_reference(plant.t)
    with pytest.raises(PlantError):
        plant.next_edge()


def test_offset_ramp_and_stuck_bit():
    print("a band offset ramped over 1 us, and a bank bit stuck high")
    plant = Plant(PARAMS)
    plant.ramp_offset(64e6, 1e-6)
    run(plant, 0.5e-6)
    assert plant.frequency() == pytest.approx(PARAMS.band_hz[3] + 32e6, rel=1e-9)
    run(plant, 1.5e-6)
    assert plant.frequency() == pytest.approx(PARAMS.band_hz[3] + 64e6, rel=1e-9)
    plant.stick_band_bit(2, 1)
    plant.set_controls(1, 1, 0)
    assert plant.physical_band == 5
    plant.stick_band_bit(0, 0)
    assert plant.physical_band == 4


def test_bad_parameters_and_controls():
    print("garbled parameters and controls must fail")
    for change in ({"band_hz": PARAMS.band_hz[:7]}, {"band_hz": PARAMS.band_hz[::-1]},
                   {"v_low": 0.7}, {"icp": -150e-6}, {"kvco_hz_per_v": math.nan}, {"divide": 31},
                   {"hold_tau": 0.0}, {"band_hz": ("6.4e9",) * 8}):
        with pytest.raises(ValueError):
            Plant(dataclasses.replace(PARAMS, **change))
    with pytest.raises(ValueError):
        Plant(PARAMS, mon_phase=4)
    with pytest.raises(ValueError):
        Plant(PARAMS, vtune=1.3)
    with pytest.raises(PlantError):
        Plant(PARAMS).set_controls(8, 1, 0)


def test_garbled_pump_curves_fail():
    print("pump curves that are missing, unsorted, negative, uneven, NaN, live at a rail or short of the window must fail")
    swapped = list(VOLTS)
    swapped[10], swapped[11] = swapped[11], swapped[10]
    negative = list(UP)
    negative[40] = -1e-6
    missing = list(DN)
    missing[60] = math.nan
    for change in ({"pump_voltage": swapped}, {"pump_up": negative}, {"pump_dn": DN[:-1]}, {"pump_dn": missing},
                   {"pump_up": UP + 1e-6}, {"pump_dn": DN + 1e-6}, {"pump_voltage": VOLTS + 0.1},
                   {"pump_up": ("150u",) * VOLTS.size}, {"pump_voltage": (0.6,), "pump_up": (0.0,), "pump_dn": (0.0,)},
                   {"pump_up": np.where(VOLTS > 0.5, 0.0, UP)}, {"pump_voltage": 1.2}):
        with pytest.raises(ValueError):
            Plant(dataclasses.replace(PARAMS, **change))
    with pytest.raises(ValueError, match="no value for pump_voltage, pump_up, pump_dn, r3"):
        Plant(dataclasses.replace(PARAMS, pump_voltage=None, pump_up=None, pump_dn=None, r3=None))
    for name in ("c1", "c2", "c3", "c_sense", "r3", "r_sense"):
        for value in (0.0, -1e-12):
            with pytest.raises(ValueError):
                Plant(dataclasses.replace(PARAMS, **{name: value}))


def test_parameters_survive_the_trip_to_the_simulator():
    print("the plant's parameters, curve included, through the JSON that the cocotb run reads")
    again = logicsim.params_from_text(logicsim.params_to_text(PARAMS))
    assert again == PARAMS
    assert again.pump_up == tuple(UP.tolist())
