"""Ripple on vtune in the vco bench's post script"""

import math

import numpy as np
import pytest

from kahti.waves import WaveformError
from conftest import load_script


@pytest.fixture(scope="module")
def post():
    return load_script("benches/vco_post.py", "vco_post")


def test_ripple_at_twice_the_carrier(post):
    print("40 mV at 12.8 GHz on 0.6 V, with 10 mV at the carrier and a slow settling tail")
    time = np.arange(0, 6e-9, 2.8e-12)
    vtune = (0.6 + 0.04 * np.cos(2 * math.pi * 12.8e9 * time + 0.7) + 0.01 * np.sin(2 * math.pi * 6.4e9 * time)
             + 0.002 * np.exp(-time / 1e-9))
    assert post.ripple_2f0(time, vtune, 6.4e9) == pytest.approx(0.04, rel=0.02)


def test_ripple_of_a_garbled_wave_fails(post):
    time = np.arange(0, 6e-9, 2.8e-12)
    vtune = np.full(time.size, 0.6)
    vtune[1800] = np.nan
    with pytest.raises(WaveformError):
        post.ripple_2f0(time, vtune, 6.4e9)
    with pytest.raises(WaveformError):
        post.ripple_2f0(time[:1000], vtune[:1000], 6.4e9)
