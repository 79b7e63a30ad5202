"""Tests of the divider chain measurements."""

import numpy as np
import pytest

from kahti.divider import (DividerError, check_ratio, cycle_ratio, duty, edge_frequency, edges,
                           trace_delay)


def square(time, frequency, high=0.5, delay=0.0):
    """0/1 clock with the given duty, first rising edge at `delay`."""
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < high, 1.0, 0.0)


TIME = np.linspace(0, 100e-9, 200001)


def test_frequency_of_a_known_clock():
    print("frequency of a 200 MHz clock")
    value = square(TIME, 200e6)
    frequency = edge_frequency(edges(TIME, value, 0.5, "rise", 1e-9))
    assert frequency == pytest.approx(200e6, rel=1e-4)


def test_ratio_catches_a_missed_division():
    print("ratio of 6.4 GHz over 200 MHz and over 400 MHz")
    assert check_ratio(6.4e9, 200e6, 32) == pytest.approx(32)
    with pytest.raises(DividerError):
        check_ratio(6.4e9, 400e6, 32)
    with pytest.raises(DividerError):
        check_ratio(6.4e9, 100e6, 32)
    with pytest.raises(DividerError):
        check_ratio(6.4e9, 0.0, 32)


def test_cycle_ratio_counts_whole_cycles():
    print("cycle ratio of a divide-by-32 and of a divide-by-16 with drifting edges")
    vco = np.arange(0, 50e-9, 0.15625e-9)
    drift = np.linspace(0, 20e-12, vco[::32].size)
    assert cycle_ratio(vco, vco[::32] + 30e-12 + drift) == 32
    assert cycle_ratio(vco, vco[::16] + 30e-12) == 16
    with pytest.raises(DividerError):
        cycle_ratio(vco, vco[:1])
    with pytest.raises(DividerError):
        cycle_ratio(vco[:0], vco[::32])


def test_duty_of_unequal_clocks_in_both_orders():
    print("duty of a 40 % clock and of its complement")
    value = square(TIME, 1.6e9, high=0.4, delay=0.1e-9)
    assert duty(TIME, value, 0.5, 2e-9) == pytest.approx(0.4, abs=2e-3)
    assert duty(TIME, 1 - value, 0.5, 2e-9) == pytest.approx(0.6, abs=2e-3)


def test_trace_delay_follows_the_launching_edges():
    print("delay through two stages of known delay")
    vco = np.arange(0, 50e-9, 0.15625e-9)
    stage = vco[::2] + 40e-12
    output = stage[::4] + 300e-12
    assert trace_delay(output[-1], [stage, vco]) == pytest.approx(340e-12, abs=1e-15)

    # a stage slower than the other gives a different, not a swapped, answer
    stage = vco[::2] + 90e-12
    output = stage[::4] + 120e-12
    assert trace_delay(output[-1], [stage, vco]) == pytest.approx(210e-12, abs=1e-15)


def test_missing_or_garbled_input_fails():
    print("edges missing, flat waveform, no trigger, reversed edges")
    flat = np.zeros_like(TIME)
    with pytest.raises(DividerError):
        edge_frequency(edges(TIME, flat, 0.5, "rise"))
    with pytest.raises(DividerError):
        duty(TIME, flat, 0.5)
    with pytest.raises(DividerError):
        trace_delay(1e-9, [np.array([2e-9, 3e-9])])
    with pytest.raises(DividerError):
        edge_frequency(np.array([3e-9, 2e-9, 1e-9]))
    with pytest.raises(ValueError):
        edges(TIME[:1], flat[:1], 0.5)
