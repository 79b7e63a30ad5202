import numpy as np
import pytest

from kahti.lockmeas import correction_ok, cycle_count, first_move, lock_error, mean_power, phase_errors, stage_delay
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
