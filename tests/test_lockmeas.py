import numpy as np
import pytest

from kahti.lockmeas import (correction_ok, cycle_count, cycle_points, first_move, harmonic_amplitude, largest_gap,
                             lock_error, mean_power, offset_and_residual, phase_errors, pump_reach, settled_levels, stage_delay,
                             zero_charge_lag, charge_latency, lock_point_gain,
                             window_drift, flag_delay, nearest_gap)
from kahti.waves import WaveformError

PERIOD = 5e-9


def settling_edges(start_error, cycles=60):
    ref = PERIOD * np.arange(1, cycles + 1)
    error = start_error * np.exp(-np.arange(cycles) / 8.0)
    return ref, ref + error


def test_phase_error_sign_and_size():
    ref, fb = settling_edges(0.5e-9)
    times, error = phase_errors(ref, fb)
    assert error[0] == pytest.approx(0.5e-9)
    _, leading = phase_errors(ref, ref - 0.2e-9)
    assert np.all(leading < 0)


def test_lock_error_picks_the_largest_of_the_last_cycles():
    ref = PERIOD * np.arange(1, 41)
    for spike in (25, 35):
        fb = ref + 1e-12
        fb[spike] += 30e-12
        fb[spike + 2] -= 12e-12
        assert lock_error(ref, fb, 20) == pytest.approx(31e-12)
    fb = ref + 1e-12
    fb[5] += 400e-12
    assert lock_error(ref, fb, 20) == pytest.approx(1e-12)


def test_lock_error_of_a_settling_loop():
    ref, fb = settling_edges(0.5e-9, 60)
    assert lock_error(ref, fb, 20) == pytest.approx(0.5e-9 * np.exp(-40 / 8.0))


def test_lock_error_needs_enough_edges():
    ref = PERIOD * np.arange(1, 10)
    with pytest.raises(WaveformError):
        lock_error(ref, ref, 20)
    ref = PERIOD * np.arange(1, 41)
    with pytest.raises(WaveformError):
        lock_error(ref, ref[:10], 20)
    with pytest.raises(WaveformError):
        lock_error(ref[::-1], ref, 20)


def test_cycle_count():
    ref = PERIOD * np.arange(0, 12)
    vco = np.arange(-5, 12 * 32 + 5) * PERIOD / 32 + 1e-13
    assert cycle_count(vco, ref, 10) == (320, 0)
    assert cycle_count(vco[::2], ref, 10) == (160, 160)
    fast = np.arange(-5, 12 * 33) * PERIOD / 33 + 1e-13
    assert cycle_count(fast, ref, 10) == (330, 10)
    with pytest.raises(WaveformError):
        cycle_count(vco[:100], ref, 10)


def test_mean_power():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 20e-3)
    assert mean_power(time, current, 1.2, 6e-9, 10e-9) == pytest.approx(24e-3)
    assert mean_power(time, current, 1.2, 0.0, 4e-9) == pytest.approx(12e-3)
    with pytest.raises(WaveformError):
        mean_power(time, current, 1.2, 5e-9, 11e-9)
    with pytest.raises(WaveformError):
        mean_power(time, current * np.nan, 1.2, 1e-9, 2e-9)


def test_correction_sign():
    time = np.linspace(0, 10e-9, 101)
    rising = 0.6 + 1e6 * time
    assert first_move(time, rising, (0, 2e-9), (4e-9, 6e-9)) == 1
    assert first_move(time, rising[::-1], (0, 2e-9), (4e-9, 6e-9)) == -1
    ripple = rising + 0.2 * np.sin(2 * np.pi * time / 1e-9 + 1.0)
    assert first_move(time, ripple, (0, 2e-9), (4e-9, 6e-9)) == 1
    with pytest.raises(WaveformError):
        first_move(time, rising, (0, 2e-9), (9e-9, 11e-9))
    assert correction_ok(0.5e-9, 450e6, 1) == 1
    assert correction_ok(0.5e-9, 450e6, -1) == 0
    assert correction_ok(0.5e-9, -450e6, -1) == 1
    assert correction_ok(-0.5e-9, 450e6, -1) == 1
    with pytest.raises(ValueError):
        correction_ok(0.0, 450e6, 1)


def test_stage_delay():
    clock = np.arange(0, 40) * 78e-12
    output = clock[1::2] + 30e-12
    assert stage_delay(clock, output) == pytest.approx(30e-12)
    assert stage_delay(clock, clock[::4] + 50e-12) == pytest.approx(50e-12)
    with pytest.raises(WaveformError):
        stage_delay(clock, clock[:1] - 1e-9)


# offset, residual and drift over the last cycles
def test_offset_and_residual():
    ref = PERIOD * np.arange(1, 41)
    fb = ref + 30e-12
    fb[-5] += 4e-12
    fb[-9] -= 2e-12
    mean, residual = offset_and_residual(ref, fb, 20)
    assert mean == pytest.approx(30.1e-12, abs=1e-16)
    assert residual == pytest.approx(3.9e-12, abs=1e-16)
    mean, _ = offset_and_residual(ref, ref - 25e-12, 20)
    assert mean == pytest.approx(-25e-12)
    with pytest.raises(WaveformError):
        offset_and_residual(ref, ref[:5], 20)


def test_window_drift_sign_and_size():
    ref = PERIOD * np.arange(0, 41)
    time = np.linspace(0, 200e-9, 20001)
    ripple = 0.05 * np.sin(2 * np.pi * 12.8e9 * time)
    rising = 0.6 + 1e4 * time + ripple
    print("1e4 V/s between period means 19 periods of 5 ns apart is 0.95 mV")
    assert window_drift(time, rising, ref, 20) == pytest.approx(0.95e-3, rel=0.01)
    assert window_drift(time, 1.2 - rising, ref, 20) == pytest.approx(-0.95e-3, rel=0.01)
    with pytest.raises(WaveformError):
        window_drift(time, rising, ref[:10], 20)


def test_harmonic_amplitude():
    time = np.arange(0, 4e-9, 3.125e-12)
    value = 0.6 + 2e5 * time + 0.075 * np.sin(2 * np.pi * 12.8e9 * time + 0.4) + 0.02 * np.sin(2 * np.pi * 6.4e9 * time)
    print("a 2.5 ns window holds whole periods of both")
    assert harmonic_amplitude(time, value, 12.8e9, 0.5e-9, 3.0e-9) == pytest.approx(0.075, rel=0.01)
    assert harmonic_amplitude(time, value, 6.4e9, 0.5e-9, 3.0e-9) == pytest.approx(0.02, rel=0.01)
    with pytest.raises(WaveformError):
        harmonic_amplitude(time, value, 12.8e9, 0.5e-9, 5e-9)
    with pytest.raises(WaveformError):
        harmonic_amplitude(time[::20], value[::20], 12.8e9, 0.5e-9, 3.5e-9)


# oscillator cycles and staircases
def oscillator(frequency_of, vtune_of, stop, step=3.125e-12, current_of=None):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * np.cumsum(frequency_of(time)) * step
    ripple = 0.08 * np.sin(2 * phase)
    vtune = vtune_of(time) + ripple
    current = None if current_of is None else current_of(time) + 3e-3 * np.cos(2 * phase)
    return time, np.sin(phase), vtune, current


def test_cycle_points_of_a_known_oscillator():
    print("6.4 GHz with 80 mV of ripple at twice the frequency on a 0.55 V vtune")
    time, output, vtune, current = oscillator(lambda t: np.full(t.shape, 6.4e9), lambda t: np.full(t.shape, 0.55),
                                              5e-9, current_of=lambda t: np.full(t.shape, 2e-6))
    middles, frequency, levels, charge = cycle_points(time, output, vtune, current)
    assert np.allclose(frequency, 6.4e9, rtol=2e-4)
    assert np.allclose(levels, 0.55, atol=1e-3)
    assert np.allclose(np.diff(charge) / np.diff(middles), 2e-6, rtol=0.02)
    _, half, _, _ = cycle_points(time[::2], output[::2], vtune[::2])
    assert np.allclose(half, 6.4e9, rtol=1e-3)
    with pytest.raises(WaveformError):
        cycle_points(time, np.ones(time.size), vtune)
    with pytest.raises(WaveformError):
        cycle_points(time, output, vtune[:-3])


def test_settled_levels_of_a_known_staircase():
    print("levels 1, 3, 2 settling with 20 ns after a 30 % jump")
    steps = np.array([0.0, 60e-9, 90e-9, 120e-9])
    time = np.linspace(0, 120e-9, 12001)
    finals = [1.0, 3.0, 2.0]
    value = np.empty(time.size)
    start = 0.0
    for index, (begin, end) in enumerate(zip(steps[:-1], steps[1:])):
        inside = (time >= begin) & (time < end)
        settled = finals[index]
        value[inside] = settled + (start - settled) * 0.7 * np.exp(-(time[inside] - begin) / 20e-9)
        start = value[inside][-1]
    value[-1] = value[-2]
    settled, jumps, tau, _ = settled_levels(time, value, steps, skip=1e-9)
    assert tau == pytest.approx(20e-9, rel=0.01)
    assert settled == pytest.approx(finals, abs=1e-4)
    assert jumps[1] == pytest.approx(0.7 * (start_of(value, time, 60e-9) - 3.0), rel=0.01)
    print("a steady leakage is taken apart from the levels")
    leaky, _, _, slope = settled_levels(time, value + 2e6 * time, steps, skip=1e-9, tau=20e-9, drift=True)
    assert slope == pytest.approx(2e6, rel=1e-3)
    assert leaky == pytest.approx(finals, abs=1e-3)
    with pytest.raises(WaveformError):
        settled_levels(time, value, [0.0, 1e-9, 2e-9], skip=2e-9)
    with pytest.raises(WaveformError):
        settled_levels(time, value * np.nan, steps)


def start_of(value, time, moment):
    return value[np.searchsorted(time, moment) - 1]


def test_largest_gap_in_either_order():
    first = np.array([500e-12, 300e-12, 100e-12, -20e-12])
    second = np.array([500e-12, 260e-12, 110e-12, -25e-12])
    assert largest_gap(first, second, 0.5e-9) == pytest.approx(8.0)
    assert largest_gap(second, first, 0.5e-9) == pytest.approx(8.0)
    with pytest.raises(WaveformError):
        largest_gap(first, second[:3], 0.5e-9)
    with pytest.raises(WaveformError):
        largest_gap(first, second * np.nan, 0.5e-9)


def test_pump_reach_of_known_sources():
    print("UP falls off above 1.05 V and DN below 0.12 V")
    voltage = np.linspace(0.0, 1.2, 121)
    up = 150e-6 / (1 + np.exp((voltage - 1.05) / 0.01))
    dn = 150e-6 / (1 + np.exp((0.12 - voltage) / 0.01))
    low, high = pump_reach(voltage, up, dn)
    assert low == pytest.approx(0.11, abs=0.011)
    assert high == pytest.approx(1.05, abs=0.011)
    print("the mirrored sweep gives the mirrored reach")
    assert pump_reach(voltage, dn[::-1], up[::-1]) == pytest.approx((1.2 - high, 1.2 - low), abs=0.011)
    with pytest.raises(WaveformError):
        pump_reach(voltage, up, dn[:-1])
    with pytest.raises(WaveformError):
        pump_reach(voltage, up * np.nan, dn)


def test_zero_charge_lag():
    print("165 uA of gain with no net charge at -23.5 ps")
    lags = np.array([0.0, 0.0, 60e-12, 60e-12])
    charges = 165e-6 * (lags + 23.5e-12)
    offset, gain = zero_charge_lag(lags, charges)
    assert offset == pytest.approx(-23.5e-12, rel=1e-6)
    assert gain == pytest.approx(165e-6, rel=1e-6)
    offset, _ = zero_charge_lag(lags[::-1], 165e-6 * (lags[::-1] - 10e-12))
    assert offset == pytest.approx(10e-12, rel=1e-6)
    with pytest.raises(WaveformError):
        zero_charge_lag(lags, -charges)
    with pytest.raises(WaveformError):
        zero_charge_lag([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(WaveformError):
        zero_charge_lag(lags, charges[:3])


def test_charge_latency():
    print("a change of lag that arrives 480 ps after the ref edge")
    lags = np.array([-40e-12, 0.0, 40e-12])
    charges = 150e-6 * lags
    moments = charges * 480e-12 + 3e-24
    assert charge_latency(charges, moments) == pytest.approx(480e-12, rel=1e-9)
    with pytest.raises(WaveformError):
        charge_latency(charges, -moments)
    with pytest.raises(WaveformError):
        charge_latency([1e-15, 1e-15], [1e-24, 2e-24])
    with pytest.raises(WaveformError):
        charge_latency(charges, moments[:2])
    with pytest.raises(WaveformError):
        charge_latency(charges, moments * np.nan)


def test_lock_point_gain():
    print("a detector whose slope bends at zero lag: 280 uA below, 400 uA above, zero at +15 ps")
    lags = np.repeat([-40e-12, -20e-12, 0.0, 20e-12, 40e-12, 60e-12], 3)
    charges = np.where(lags < 0, 280e-6 * lags, 400e-6 * lags) - 6e-15
    offset, gain = lock_point_gain(lags, charges, 30e-12)
    assert offset == pytest.approx(15e-12, rel=1e-6)
    assert gain == pytest.approx(400e-6, rel=1e-6)
    print("the same placements in reverse order")
    assert lock_point_gain(lags[::-1], charges[::-1], 30e-12) == pytest.approx((offset, gain))
    print("no zero within the placements, and too narrow a span, fail")
    with pytest.raises(WaveformError):
        lock_point_gain(lags, charges + 1e-13, 30e-12)
    with pytest.raises(WaveformError):
        lock_point_gain(lags, charges, 5e-12)
    with pytest.raises(WaveformError):
        lock_point_gain(lags, charges * np.nan, 30e-12)


def test_flag_delay_from_the_last_reference_edge():
    ref = PERIOD * np.arange(1, 11)
    last, delay = flag_delay(ref, [2e-9, ref[-1] + 113e-9, ref[-1] + 200e-9])
    assert last == pytest.approx(ref[-1])
    assert delay == pytest.approx(113e-9)


def test_flag_delay_fails_without_a_later_flag():
    with pytest.raises(WaveformError):
        flag_delay(PERIOD * np.arange(1, 11), [1e-9])
    with pytest.raises(WaveformError):
        flag_delay([], [1e-9])


def test_nearest_gap_in_both_orders():
    log_edges = 5e-9 * np.arange(1, 20)
    mon_edges = log_edges[::2] + 2.5e-9
    assert nearest_gap(mon_edges, log_edges) == pytest.approx(2.5e-9)
    near = mon_edges.copy()
    near[3] = log_edges[6] + 0.1e-9
    assert nearest_gap(near, log_edges) == pytest.approx(0.1e-9)
    assert nearest_gap(log_edges, near) == pytest.approx(0.1e-9)
    with pytest.raises(WaveformError):
        nearest_gap([], log_edges)
