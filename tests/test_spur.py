"""Reference spur, pump current and static phase error measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from kahti import spur
from kahti.waves import WaveformError

CASES = Path(__file__).parent / "cases"
F_REF = 200e6
T_REF = 1 / F_REF
VDD = 1.2


def sine(amplitude, cycles=6, points=200, drift=0.0, harmonic=0.0):
    time = np.arange(cycles * points) / (points * F_REF)
    value = (0.6 + amplitude * np.sin(2 * np.pi * F_REF * time + 0.3)
             + harmonic * np.cos(4 * np.pi * F_REF * time) + drift * time)
    return time, value


def clock(time, delay, width=2.5e-9, edge=50e-12):
    """Square wave of period T_REF whose rising edge crosses mid-supply at `delay` in each period."""
    phase = np.mod(time - delay + edge / 2, T_REF)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return VDD * (rise - fall)


def pump(time, up_start, up_width, dn_start, dn_width, up=150e-6, down=150e-6):
    """Pump current of one UP and one DN pulse in each period."""
    phase = np.mod(time, T_REF)
    current = np.where((phase >= up_start) & (phase < up_start + up_width), up, 0.0)
    return current - np.where((phase >= dn_start) & (phase < dn_start + dn_width), down, 0.0)


def test_amplitude_of_a_known_sine():
    print("sine of 300 uV with a drift and a second harmonic")
    time, value = sine(300e-6, drift=-2e3, harmonic=150e-6)
    assert spur.fourier_amplitude(time, value, F_REF) == pytest.approx(300e-6, rel=0.01)


def test_amplitude_on_uneven_steps():
    print("sine of 300 uV sampled at uneven steps, as ngspice writes them")
    rng = np.random.default_rng(1)
    time = np.cumsum(rng.uniform(1e-12, 9e-12, 6000))
    value = 0.6 + 300e-6 * np.sin(2 * np.pi * F_REF * time)
    assert spur.fourier_amplitude(time, value, F_REF) == pytest.approx(300e-6, rel=0.01)


def test_amplitude_ignores_the_oscillator_harmonic():
    print("300 uV at 200 MHz under 75 mV at 12.83 GHz, as on vtune beside the running oscillator")
    time = np.arange(0, 6 * T_REF, 2e-12)
    value = 0.6 + 300e-6 * np.sin(2 * np.pi * F_REF * time) + 75e-3 * np.sin(2 * np.pi * 12.83e9 * time)
    assert spur.fourier_amplitude(time, value, F_REF) == pytest.approx(300e-6, rel=0.02)
    assert spur.fourier_amplitude(time, value, F_REF, smoothing=()) != pytest.approx(300e-6, rel=0.02)


def test_amplitude_ignores_the_wrong_frequency():
    print("sine at twice the reference frequency only")
    time = np.arange(1200) / (200 * F_REF)
    value = 1e-3 * np.sin(4 * np.pi * F_REF * time)
    assert spur.fourier_amplitude(time, value, F_REF) < 1e-6


def test_spur_of_a_known_ripple():
    print("1 mV at 450 MHz/V and 200 MHz gives -58.98 dBc")
    time, value = sine(1e-3)
    amplitude = spur.fourier_amplitude(time, value, F_REF)
    assert spur.spur_dbc(450e6, amplitude, F_REF) == pytest.approx(20 * math.log10(1.125e-3), abs=0.05)
    # twice the ripple is 6 dB more
    assert spur.spur_dbc(450e6, 2 * amplitude, F_REF) - spur.spur_dbc(450e6, amplitude, F_REF) == pytest.approx(6.02, abs=0.01)


def test_drift_sign_and_size():
    print("a fall of 2e3 V/s over three periods between period means is -30 uV")
    time, value = sine(100e-6, drift=-2e3)
    assert spur.drift(time, value, F_REF) == pytest.approx(-2e3 * 3 / F_REF, rel=0.01)
    time, value = sine(100e-6, drift=2e3)
    assert spur.drift(time, value, F_REF) == pytest.approx(2e3 * 3 / F_REF, rel=0.01)


def test_worst_in_both_orders():
    print("worst case picked whichever order the cases come in")
    assert spur.worst({"lo": -60.0, "mid": -55.0, "hi": -50.0}) == ("hi", -50.0)
    assert spur.worst({"hi": -60.0, "mid": -55.0, "lo": -50.0}) == ("lo", -50.0)


def test_kvco_slope_and_sign():
    print("6.400 and 6.430 GHz 50 mV apart is 600 MHz/V; a falling pair fails")
    assert spur.slope(6.400e9, 6.430e9, 0.05) == pytest.approx(600e6)
    with pytest.raises(ValueError):
        spur.slope(6.430e9, 6.400e9, 0.05)


def test_mismatch_is_symmetric():
    print("mismatch of 190 and 210 uA is 10 % whichever leads")
    assert spur.mismatch_pct(190.0, 210.0) == pytest.approx(10.0)
    assert spur.mismatch_pct(210.0, 190.0) == pytest.approx(10.0)


def test_worst_mismatch_over_the_sweep():
    print("UP falling from 152 to 140 uA against a flat 150 uA DN, either way round and in either sweep order")
    up = np.linspace(152e-6, 140e-6, 7)
    down = np.full(7, 150e-6)
    expected = 100 * 10 / 145
    assert spur.worst_mismatch_pct(up, down) == pytest.approx(expected)
    assert spur.worst_mismatch_pct(down, up) == pytest.approx(expected)
    assert spur.worst_mismatch_pct(up[::-1], down[::-1]) == pytest.approx(expected)


def test_static_sweep_file():
    print("DC sweep case: UP 152 to 146 uA and DN 148 to 151 uA from 0.3 to 0.9 V")
    voltage, up, down = spur.read_static(CASES / "spur_static.txt")
    ends = spur.window_currents(voltage, up, down, 0.3, 0.6, 0.9)
    assert ends["up_lo"] == pytest.approx(152e-6)
    assert ends["dn_lo"] == pytest.approx(148e-6)
    assert ends["up_mid"] == pytest.approx(149e-6)
    assert ends["dn_hi"] == pytest.approx(151e-6)
    assert spur.worst_mismatch_pct(up, down) == pytest.approx(100 * 5 / 148.5)


def test_window_outside_the_sweep_fails():
    print("window end beyond the swept voltages")
    voltage, up, down = spur.read_static(CASES / "spur_static.txt")
    with pytest.raises(ValueError):
        spur.window_currents(voltage, up, down, 0.2, 0.6, 0.9)


def test_static_file_faults(tmp_path):
    print("missing, garbled and wrong-signed sweep files")
    with pytest.raises(WaveformError):
        spur.read_static(tmp_path / "static.txt")
    with pytest.raises(WaveformError):
        spur.read_static(CASES / "spur_garbled.txt")
    flipped = tmp_path / "flipped.txt"
    rows = np.loadtxt(CASES / "spur_static.txt")
    rows[:, 2] *= -1
    np.savetxt(flipped, rows)
    with pytest.raises(WaveformError):
        spur.read_static(flipped)


def test_net_charge_of_known_pulses():
    print("UP 150 uA for 120 ps and DN 150 uA for 100 ps each period is 3 fC")
    time = np.arange(0, 6 * T_REF, 1e-12)
    current = pump(time, 1.0e-9, 120e-12, 1.0e-9, 100e-12)
    assert spur.net_charge(time, current, 4, F_REF) == pytest.approx(3e-15, rel=0.01)
    current = pump(time, 1.0e-9, 100e-12, 1.0e-9, 120e-12)
    assert spur.net_charge(time, current, 4, F_REF) == pytest.approx(-3e-15, rel=0.01)


def test_edge_charge_of_known_placement():
    print("fb placed 10 ps late with 120 ps of UP and 100 ps of DN a period: +10 ps and 3 fC")
    time = np.arange(0, 8 * T_REF, 1e-12)
    current = pump(time, 1.3e-9, 120e-12, 1.3e-9, 100e-12)
    lag, charge = spur.edge_charge(time, clock(time, 1.0e-9), clock(time, 1.01e-9), current, VDD, 3, 2)
    assert lag == pytest.approx(10e-12, abs=0.2e-12)
    assert charge == pytest.approx(3e-15, rel=0.02)
    lag, charge = spur.edge_charge(time, clock(time, 1.0e-9), clock(time, 0.99e-9), -current, VDD, 3, 2)
    assert lag == pytest.approx(-10e-12, abs=0.2e-12)
    assert charge == pytest.approx(-3e-15, rel=0.02)


def test_zero_charge_lag_in_both_orders():
    print("+2.73 fC at -4.5 ps and -1.58 fC at -24.4 ps cross zero at -17.1 ps with 217 uA of gain")
    for first, second in (((-4.5e-12, 2.73e-15), (-24.4e-12, -1.58e-15)), ((-24.4e-12, -1.58e-15), (-4.5e-12, 2.73e-15))):
        lag, gain = spur.zero_charge_lag(first, second)
        assert gain == pytest.approx(4.31e-15 / 19.9e-12, rel=1e-3)
        assert lag == pytest.approx(-4.5e-12 - 2.73e-15 / gain, abs=0.01e-12)
        assert lag == pytest.approx(-17.1e-12, abs=0.1e-12)


def test_zero_charge_lag_refuses_swapped_pump():
    print("charge falling as fb lags, and two equal lags")
    with pytest.raises(ValueError):
        spur.zero_charge_lag((-5e-12, -1e-15), (-25e-12, 2e-15))
    with pytest.raises(ValueError):
        spur.zero_charge_lag((-5e-12, 1e-15), (-5e-12, 2e-15))


def test_edge_charge_needs_edges():
    print("a dead fb clock and too few reference edges")
    time = np.arange(0, 8 * T_REF, 1e-12)
    ref = clock(time, 1.0e-9)
    current = pump(time, 1.3e-9, 110e-12, 1.3e-9, 100e-12)
    with pytest.raises(WaveformError):
        spur.edge_charge(time, ref, np.zeros_like(time), current, VDD, 3, 2)
    with pytest.raises(WaveformError):
        spur.edge_charge(time, ref, ref, current, VDD, 6, 2)


def test_reset_pulse_in_both_orders():
    print("UP 1.00 to 1.30 ns and DN 1.20 to 1.30 ns overlap by 100 ps, and the same with DN first")
    time = np.arange(0, 3 * T_REF, 1e-12)
    early = clock(time, 1.0e-9, 300e-12, 2e-12)
    late = clock(time, 1.2e-9, 100e-12, 2e-12)
    widths = spur.pulses(time, early, late, 0.5 * VDD)
    assert widths["overlap"] == pytest.approx(100e-12, abs=2e-12)
    assert widths["up"] == pytest.approx(300e-12, abs=2e-12)
    assert widths["dn"] == pytest.approx(100e-12, abs=2e-12)
    widths = spur.pulses(time, late, early, 0.5 * VDD)
    assert widths["overlap"] == pytest.approx(100e-12, abs=2e-12)
    assert widths["up"] == pytest.approx(100e-12, abs=2e-12)
    assert widths["dn"] == pytest.approx(300e-12, abs=2e-12)


def test_reset_pulse_without_dn_fails():
    print("UP pulses and a DN held low")
    time = np.arange(0, 3 * T_REF, 1e-12)
    with pytest.raises(WaveformError):
        spur.pulses(time, clock(time, 1.0e-9, 300e-12), np.zeros_like(time), 0.5 * VDD)


def test_lock_file():
    print("near-lock case file: 2 fC net a period, fb 5 ps late and 400 uV of ripple")
    waves = spur.read_lock(CASES / "spur_lock.txt")
    time, ref = waves["ref"]
    lag, charge = spur.edge_charge(time, ref, waves["fb"][1], waves["iprobe"][1], VDD, 1, 1)
    assert charge == pytest.approx(2e-15, rel=0.02)
    assert lag == pytest.approx(5e-12, abs=0.5e-12)
    assert spur.net_charge(time, waves["iprobe"][1], 2, F_REF) == pytest.approx(2e-15, rel=0.02)
    assert spur.fourier_amplitude(time, waves["vtune"][1], F_REF, 2) == pytest.approx(400e-6, rel=0.02)
    widths = spur.pulses(time, waves["up"][1], waves["dn"][1], 0.5 * VDD)
    assert widths["overlap"] == pytest.approx(100e-12, abs=2e-12)


def test_lock_file_faults(tmp_path):
    print("missing and garbled near-lock files")
    with pytest.raises(WaveformError):
        spur.read_lock(tmp_path / "lock_mid.txt")
    with pytest.raises(WaveformError):
        spur.read_lock(CASES / "spur_garbled.txt")
    short = tmp_path / "short.txt"
    rows = np.loadtxt(CASES / "spur_lock.txt")
    np.savetxt(short, rows[:, :5])
    with pytest.raises(WaveformError):
        spur.read_lock(short)


def test_flat_or_short_record_fails():
    print("flat ripple and a record shorter than the window")
    time, value = sine(0.0)
    with pytest.raises(ValueError):
        spur.spur_dbc(450e6, spur.fourier_amplitude(time, value, F_REF), F_REF)
    time, value = sine(1e-4, cycles=2)
    with pytest.raises(WaveformError):
        spur.fourier_amplitude(time, value, F_REF, cycles=4)


def test_charge_curve_of_a_bent_detector():
    lags = np.arange(-120e-12, 121e-12, 10e-12)
    charges = 250e-6 * (lags - 5e-12) + 100e-6 * 20e-12 * np.tanh((lags - 5e-12) / 20e-12)
    curve = spur.ChargeCurve(lags[::-1], charges[::-1])
    assert curve.lock_lag() == pytest.approx(5e-12, abs=0.1e-12)
    assert curve.slope(5e-12, 10e-12) == pytest.approx(250e-6 + 100e-6 * math.tanh(0.5) / 0.5, rel=0.02)
    assert curve.slope(85e-12, 10e-12) == pytest.approx(250e-6, rel=0.01)
    low, high = curve.end_slopes()
    assert low == pytest.approx(250e-6, rel=0.01) and high == pytest.approx(250e-6, rel=0.01)


def test_charge_curve_refuses_what_it_cannot_judge():
    lags = np.arange(-40e-12, 41e-12, 10e-12)
    curve = spur.ChargeCurve(lags, 250e-6 * lags)
    with pytest.raises(WaveformError, match="not inside"):
        curve.slope(35e-12, 10e-12)
    with pytest.raises(WaveformError, match="crosses zero"):
        spur.ChargeCurve(lags, 250e-6 * (np.abs(lags) - 15e-12)).lock_lag()
    with pytest.raises(WaveformError, match="four or more"):
        spur.ChargeCurve(lags[:3], lags[:3])
