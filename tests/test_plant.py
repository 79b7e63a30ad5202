"""Tests of the behavioural plant."""

import dataclasses
import math

import numpy as np
import pytest

from kahti.plant import Plant, PlantError, PlantParams

PARAMS = PlantParams(
    band_hz=(6.695e9, 6.590e9, 6.487e9, 6.384e9, 6.295e9, 6.207e9, 6.120e9, 6.034e9),
    kvco_hz_per_v=616e6, v_mid=0.6, v_low=0.05, v_high=1.15, icp=150e-6, r=9.4e3, c1=18.9e-12,
    c2=1.0e-12, hold_tau=280e-9, div_delay=631e-12, log_delay=139e-12, mon_delay=304e-12,
    static_offset=25.8e-12)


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


def test_filter_step_response():
    print("one reference edge with the VCO stopped: UP stays on into R, C1 and C2")
    plant = Plant(PARAMS, vco_running=False, ref_delay=1e-9, vtune=PARAMS.v_low)
    plant.set_controls(3, 0, 1)
    plant.stop_reference(1.5e-9)
    c_total = PARAMS.c1 + PARAMS.c2
    tau = PARAMS.r * PARAMS.c1 * PARAMS.c2 / c_total
    for elapsed in (2e-9, 10e-9):
        run(plant, 1e-9 + elapsed)
        expected = (PARAMS.v_low + PARAMS.icp * elapsed / c_total
                    + PARAMS.icp * PARAMS.r * (PARAMS.c1 / c_total) ** 2 * (1 - math.exp(-elapsed / tau)))
        assert plant.vtune == pytest.approx(expected, rel=1e-9)
    run(plant, 40e-9)
    assert plant.vtune == pytest.approx(PARAMS.v_high, abs=1e-12)


def test_hold_time_constant():
    print("hold from the low rail: vtune reaches v_mid with hold_tau")
    plant = Plant(PARAMS, vtune=PARAMS.v_low)
    run(plant, PARAMS.hold_tau)
    expected = PARAMS.v_mid + (PARAMS.v_low - PARAMS.v_mid) * math.exp(-1)
    assert plant.vtune == pytest.approx(expected, rel=1e-9)


def test_rails():
    print("out of reach both ways: vtune stops on the rail that the error points to")
    slow = closed(PARAMS, 7, 3e-6)
    assert slow.vtune == pytest.approx(PARAMS.v_high, abs=1e-9)
    assert slow.frequency() == pytest.approx(PARAMS.band_hz[7] + PARAMS.kvco_hz_per_v * 0.55, rel=1e-9)
    fast = closed(dataclasses.replace(PARAMS, band_hz=tuple(1.1 * f for f in PARAMS.band_hz)), 0, 3e-6)
    assert fast.vtune == pytest.approx(PARAMS.v_low, abs=1e-9)
    assert slow.rail_times and fast.rail_times


def test_stopped_reference():
    print("reference stopped in lock: DN stays on and vtune falls to the low rail unless the pump is off")
    plant = closed(PARAMS, 3, 3e-6)
    plant.stop_reference(plant.t)
    run(plant, plant.t + 50e-9)
    assert plant.vtune == pytest.approx(PARAMS.v_low, abs=1e-9)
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
