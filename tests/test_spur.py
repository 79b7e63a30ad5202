"""Reference spur measurement."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kahti import spur
from kahti.waves import WaveformError

CASES = Path(__file__).parent / "cases"
F_REF = 200e6


def sine(amplitude, cycles=6, points=200, drift=0.0, harmonic=0.0):
    time = np.arange(cycles * points) / (points * F_REF)
    value = (0.6 + amplitude * np.sin(2 * np.pi * F_REF * time + 0.3)
             + harmonic * np.cos(4 * np.pi * F_REF * time) + drift * time)
    return time, value


def test_amplitude_of_a_known_sine():
    print("sine of 300 uV with a drift and a second harmonic")
    time, value = sine(300e-6, drift=-2e3, harmonic=150e-6)
    assert spur.fourier_amplitude(time, value, F_REF) == pytest.approx(300e-6, rel=0.01)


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
    print("a fall of 2e3 V/s over three periods between cycle means is -30 uV")
    time, value = sine(100e-6, drift=-2e3)
    assert spur.drift(time, value, F_REF) == pytest.approx(-2e3 * 3 / F_REF, rel=0.01)
    time, value = sine(100e-6, drift=2e3)
    assert spur.drift(time, value, F_REF) == pytest.approx(2e3 * 3 / F_REF, rel=0.01)


def test_worst_in_both_orders():
    print("worst case picked whichever order the cases come in")
    assert spur.worst({"lo": -60.0, "mid": -55.0, "hi": -50.0}) == ("hi", -50.0)
    assert spur.worst({"hi": -60.0, "mid": -55.0, "lo": -50.0}) == ("lo", -50.0)


def test_mismatch_is_symmetric():
    print("mismatch of 190 and 210 uA is 10 % whichever leads")
    assert spur.mismatch_pct(190.0, 210.0) == pytest.approx(10.0)
    assert spur.mismatch_pct(210.0, 190.0) == pytest.approx(10.0)


def test_report_on_the_case_files(tmp_path, capsys):
    print("bench files with 200, 500 and 100 uV of ripple")
    for name in ("ripple", "static", "kvco"):
        shutil.copy(CASES / f"spur_{name}.txt", tmp_path / f"{name}.txt")
    value = spur.report(tmp_path, F_REF)
    text = capsys.readouterr().out
    assert value == pytest.approx(spur.spur_dbc(450e6, 500e-6, F_REF), abs=0.1)
    assert "worst spur at the mid tuning voltage" in text
    assert "mismatch_pct = 1.10" in text
    # 2 uA net for 5 ns is 10 fC, or 50.44 ps at 198.25 uA
    assert "abs_phase_error_ps = 50.44" in text


def test_missing_file_fails(tmp_path):
    print("missing ripple file")
    shutil.copy(CASES / "spur_static.txt", tmp_path / "static.txt")
    shutil.copy(CASES / "spur_kvco.txt", tmp_path / "kvco.txt")
    with pytest.raises(WaveformError):
        spur.report(tmp_path, F_REF)


def test_garbled_file_fails(tmp_path):
    print("garbled ripple file")
    shutil.copy(CASES / "spur_garbled.txt", tmp_path / "ripple.txt")
    shutil.copy(CASES / "spur_static.txt", tmp_path / "static.txt")
    shutil.copy(CASES / "spur_kvco.txt", tmp_path / "kvco.txt")
    with pytest.raises(WaveformError):
        spur.report(tmp_path, F_REF)


def test_flat_or_short_record_fails():
    print("flat ripple and a record shorter than the window")
    time, value = sine(0.0)
    with pytest.raises(ValueError):
        spur.spur_dbc(450e6, spur.fourier_amplitude(time, value, F_REF), F_REF)
    time, value = sine(1e-4, cycles=2)
    with pytest.raises(WaveformError):
        spur.fourier_amplitude(time, value, F_REF, cycles=4)
