"""Tests of the tuning-curve measurements."""

from pathlib import Path

import numpy as np
import pytest

from kahti import tuning, waves

CASES = Path(__file__).parent / "cases"
V_MID = 0.6
VTUNE = np.linspace(0.3, 0.9, 7)


def line(f_mid, slope):
    """A straight tuning curve through f_mid at V_MID."""
    return VTUNE, f_mid + slope * (VTUNE - V_MID)


def sine_tank(frequency, amplitude, time):
    return 0.6 + amplitude / 2 * np.sin(2 * np.pi * frequency * time), \
        0.6 - amplitude / 2 * np.sin(2 * np.pi * frequency * time)


# oscillation and swing
def test_oscillation_known_tank():
    time = np.arange(0, 4e-9, 2.5e-12)
    plus, minus = sine_tank(6.4e9, 0.8, time)
    frequency, amplitude = tuning.oscillation(time, plus, minus, 1e-9)
    print(f"frequency {frequency:.6g} Hz, amplitude {amplitude:.4g} V")
    assert frequency == pytest.approx(6.4e9, rel=1e-3)
    assert amplitude == pytest.approx(0.8, rel=1e-2)


def test_oscillation_dead_tank_fails():
    time = np.arange(0, 4e-9, 2.5e-12)
    plus, minus = sine_tank(6.4e9, 0.01, time)
    with pytest.raises(tuning.TuningError):
        tuning.oscillation(time, plus, minus, 1e-9)


def test_oscillation_garbled_input_fails():
    time = np.arange(0, 4e-9, 2.5e-12)
    plus, minus = sine_tank(6.4e9, 0.8, time)
    plus[100] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.oscillation(time, plus, minus, 1e-9)
    with pytest.raises(tuning.TuningError):
        tuning.oscillation(time, plus[:-3], minus, 1e-9)
    with pytest.raises(tuning.TuningError):
        tuning.oscillation(time, plus, minus, 5e-9)


def test_swing_is_differential_peak_to_peak():
    time = np.arange(0, 4e-9, 2.5e-12)
    plus, minus = sine_tank(6.4e9, 0.35, time)
    swing = tuning.swing_pp(time, plus, minus, 1e-9)
    print(f"swing {swing:.4g} V")
    assert swing == pytest.approx(0.7, rel=1e-2)


def test_swing_garbled_input_fails():
    time = np.arange(0, 4e-9, 2.5e-12)
    plus, minus = sine_tank(6.4e9, 0.35, time)
    plus[-1] = np.inf
    with pytest.raises(tuning.TuningError):
        tuning.swing_pp(time, plus, minus, 1e-9)


def test_oscillation_from_wrdata_case():
    data = waves.read_wrdata(CASES / "tuning_tank.dat", ["outp", "outn"])
    time, plus = data["outp"]
    frequency, amplitude = tuning.oscillation(time, plus, data["outn"][1], 1e-9)
    print(f"case frequency {frequency:.6g} Hz, amplitude {amplitude:.4g} V")
    assert frequency == pytest.approx(6.25e9, rel=1e-3)
    assert amplitude == pytest.approx(0.9, rel=2e-2)


def test_garbled_wrdata_case_fails():
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(CASES / "tuning_garbled.dat", ["outp", "outn"])


# curves: fine range, slope, overlap
def test_fine_range_and_slope_of_a_line():
    vtune, frequency = line(6.4e9, 450e6)
    fine = tuning.fine_range_pct(vtune, frequency, V_MID)
    slope = tuning.slope_at(vtune, frequency, V_MID)
    print(f"fine range {fine:.4g} %, slope {slope:.4g} Hz/V")
    assert fine == pytest.approx(100 * 270e6 / 6.4e9, rel=1e-6)
    assert slope == pytest.approx(450e6, rel=1e-6)
    assert tuning.slope_at(*line(6.4e9, -450e6), V_MID) == pytest.approx(-450e6, rel=1e-6)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(tuning.TuningError):
        tuning.frequency_at(*line(6.4e9, 450e6), 1.0)


def test_overlap_known_answer():
    # steps of 110 MHz, fine range 270 MHz: overlap 160 MHz, 145 % of a step
    curves = [line(6.4e9 - 110e6 * band, 450e6) for band in range(3)]
    overlap = tuning.overlap_pct(curves, V_MID)
    print(f"overlap {overlap:.4g} %")
    assert overlap == pytest.approx(100 * 160 / 110, rel=1e-6)


def test_overlap_picks_the_worst_pair_in_either_order():
    wide = [line(6.5e9, 450e6), line(6.39e9, 450e6), line(6.2e9, 450e6)]
    narrow = [line(6.5e9, 450e6), line(6.31e9, 450e6), line(6.2e9, 450e6)]
    # a 190 MHz step gives (270 - 190) / 190, the smaller share, wherever it sits
    worst_last = tuning.overlap_pct(wide, V_MID)
    worst_first = tuning.overlap_pct(narrow, V_MID)
    print(f"worst last {worst_last:.4g} %, worst first {worst_first:.4g} %")
    assert worst_last == pytest.approx(100 * 80 / 190, rel=1e-6)
    assert worst_first == pytest.approx(100 * 80 / 190, rel=1e-6)


def test_gap_between_bands_is_negative():
    curves = [line(6.6e9, 450e6), line(6.2e9, 450e6)]
    assert tuning.overlap_pct(curves, V_MID) == pytest.approx(100 * (270 - 400) / 400, rel=1e-6)


def test_bands_in_the_wrong_order_give_a_negative_overlap():
    curves = [line(6.2e9, 450e6), line(6.4e9, 450e6)]
    assert tuning.overlap_pct(curves, V_MID) == pytest.approx(100 * (6.535e9 - 6.065e9) / -200e6, rel=1e-6)
    reordered = [line(6.5e9, 450e6), line(6.39e9, 450e6), line(6.45e9, 450e6)]
    assert tuning.overlap_pct(reordered, V_MID) < 0
    with pytest.raises(tuning.TuningError):
        tuning.overlap_pct([line(6.4e9, 450e6), line(6.4e9, 450e6)], V_MID)


def test_garbled_curves_fail():
    vtune, frequency = line(6.4e9, 450e6)
    with pytest.raises(tuning.TuningError):
        tuning.fine_range_pct(vtune[::-1], frequency, V_MID)
    with pytest.raises(tuning.TuningError):
        tuning.fine_range_pct(vtune[:2], frequency[:2], V_MID)
    broken = frequency.copy()
    broken[3] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.fine_range_pct(vtune, broken, V_MID)
    with pytest.raises(tuning.TuningError):
        tuning.overlap_pct([line(6.4e9, 450e6)], V_MID)


# residual and K_vco over the lock range
def test_residual_is_half_step_and_one_count():
    assert tuning.residual_pct(1.75) == pytest.approx(0.875 + 100 / 256)
    with pytest.raises(tuning.TuningError):
        tuning.residual_pct(-1.75)


def test_kvco_range_of_a_bent_curve():
    # f = f0 + a (v - 0.6) - b (v - 0.6)^2, so K = a - 2 b (v - 0.6)
    vtune = np.linspace(0.3, 0.9, 25)
    frequency = 6.4e9 + 500e6 * (vtune - 0.6) - 400e6 * (vtune - 0.6) ** 2
    low, high = tuning.kvco_range(vtune, frequency, 6.4e9 - 50e6, 6.4e9 + 50e6)
    # the range spans v = 0.6 - 0.0931 to 0.6 + 0.1096
    print(f"K from {low:.4g} to {high:.4g} Hz/V")
    assert low == pytest.approx(500e6 - 800e6 * 0.1096, rel=0.01)
    assert high == pytest.approx(500e6 + 800e6 * 0.0931, rel=0.01)


def test_kvco_range_is_a_magnitude():
    vtune, frequency = line(6.4e9, -450e6)
    low, high = tuning.kvco_range(vtune, frequency, 6.35e9, 6.45e9)
    assert low == pytest.approx(450e6, rel=1e-3)
    assert high == pytest.approx(450e6, rel=1e-3)


def test_kvco_range_beyond_the_curve_fails():
    vtune, frequency = line(6.4e9, 450e6)
    with pytest.raises(tuning.TuningError):
        tuning.kvco_range(vtune, frequency, 6.2e9, 6.45e9)
    with pytest.raises(tuning.TuningError):
        tuning.kvco_range(vtune, frequency, 6.45e9, 6.35e9)


# band search
def test_search_keeps_the_largest_code_above_threshold():
    # mid-window frequencies fall 1.75 % a band from 6.8 GHz
    middles = 6.8e9 / 1.0175 ** np.arange(8)
    code = tuning.search_band(middles, 6.4e9)
    print(f"search code {code}, {middles[code] / 1e9:.4f} GHz")
    assert code == 3
    assert middles[code] >= 6.4e9 * 254 / 256
    assert middles[code + 1] < 6.4e9 * 254 / 256


def test_search_at_the_ends():
    assert tuning.search_band(np.full(8, 7.5e9) / 1.01 ** np.arange(8), 6.4e9) == 7
    assert tuning.search_band(np.full(8, 5.5e9) / 1.01 ** np.arange(8), 6.4e9) == 0


def test_search_garbled_input_fails():
    with pytest.raises(tuning.TuningError):
        tuning.search_band(np.ones(6) * 6.4e9, 6.4e9)
    with pytest.raises(tuning.TuningError):
        tuning.search_band(np.array([6.4e9, np.nan]), 6.4e9)


# drift: tuning voltage for a frequency, headroom in the window
def test_vtune_for_a_rising_and_a_falling_line():
    assert tuning.vtune_for(*line(6.4e9, 450e6), 6.5e9) == pytest.approx(0.6 + 1 / 4.5, rel=1e-4)
    assert tuning.vtune_for(*line(6.4e9, -450e6), 6.5e9) == pytest.approx(0.6 - 1 / 4.5, rel=1e-4)


def test_vtune_beyond_the_curve_is_extrapolated():
    vtune = tuning.vtune_for(*line(6.4e9, 450e6), 6.6e9)
    print(f"extrapolated vtune {vtune:.4g} V")
    assert vtune == pytest.approx(0.6 + 2 / 4.5, rel=1e-4)
    assert tuning.vtune_for(*line(6.4e9, 450e6), 6.2e9) == pytest.approx(0.6 - 2 / 4.5, rel=1e-4)


def test_vtune_for_a_folded_curve_fails():
    vtune, frequency = line(6.4e9, 450e6)
    frequency[4] = frequency[2]
    with pytest.raises(tuning.TuningError):
        tuning.vtune_for(vtune, frequency, 6.4e9)


def test_headroom_takes_the_nearer_end_either_side():
    assert tuning.headroom(0.35, 0.3, 0.9) == pytest.approx(0.05)
    assert tuning.headroom(0.8, 0.3, 0.9) == pytest.approx(0.1)
    assert tuning.headroom(1.044, 0.3, 0.9) == pytest.approx(-0.144)
    with pytest.raises(tuning.TuningError):
        tuning.headroom(0.6, 0.9, 0.3)
    with pytest.raises(tuning.TuningError):
        tuning.headroom(float("nan"), 0.3, 0.9)
