from pathlib import Path

import numpy as np
import pytest

from kahti.waves import WaveformError, crossings, frequency, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_crossings_of_a_ramp_pair():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, "fall"), [1.75, 3.75])
    assert crossings(time, value, 0.25, "both").size == 4


def test_frequency_of_a_sine():
    time = np.linspace(0, 2e-9, 20001)
    assert frequency(time, np.sin(2 * np.pi * 6.4e9 * time), 0.0) == pytest.approx(6.4e9, rel=1e-6)
    assert frequency(time, np.sin(2 * np.pi * 3.2e9 * time), 0.0) == pytest.approx(3.2e9, rel=1e-6)


def test_wrdata_layouts():
    pairs = read_wrdata(CASES / "waves_two_vectors.txt", ["a", "b"])
    assert np.allclose(pairs["b"][1], [2.0, 3.0, 4.0])
    single = read_wrdata(CASES / "waves_single_scale.txt", ["a", "b"])
    assert np.allclose(single["a"][1], [1.0, 1.5, 2.0])


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_empty.txt", "no_such_file.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, ["a", "b"])


def test_too_few_edges_fail():
    time = np.linspace(0, 1, 11)
    with pytest.raises(WaveformError):
        frequency(time, time, 0.5)
