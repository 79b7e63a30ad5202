"""Bias bench measurements"""

from pathlib import Path

import numpy as np
import pytest

from kahti.biasmeas import BiasError, final_values, read_tagged, release_time, settle_error_pct

CASES = Path(__file__).parent / "cases"
NAMES = ["i_cp", "i_vco", "offset", "leg"]


def test_tagged_operating_point():
    values = read_tagged((CASES / "bias_op_good.log").read_text(), "OP", NAMES)
    assert values["i_vco"] == pytest.approx(100.3686e-6)
    assert values["offset"] == pytest.approx(-0.712742e-3)


@pytest.mark.parametrize("text", [
    (CASES / "bias_op_garbled.log").read_text(),
    (CASES / "bias_op_good.log").read_text().replace("OP leg", "leg"),
    (CASES / "bias_op_good.log").read_text() + "OP i_cp 5e-05\n",
    (CASES / "bias_op_good.log").read_text().replace("2.14695e-10", "nan"),
    "",
])
def test_bad_operating_points_fail(text):
    with pytest.raises(BiasError):
        read_tagged(text, "OP", NAMES)


def test_settle_error_picks_the_worst_in_either_order():
    reference = {"i_cp": 50e-6, "i_vco": 100e-6}
    assert settle_error_pct({"i_cp": 49e-6, "i_vco": 100.5e-6}, reference) == (pytest.approx(2.0), "i_cp")
    assert settle_error_pct({"i_cp": 50.25e-6, "i_vco": 96e-6}, reference) == (pytest.approx(4.0), "i_vco")
    assert settle_error_pct({"i_vco": 96e-6, "i_cp": 50.25e-6}, reference)[1] == "i_vco"


@pytest.mark.parametrize("final, reference", [
    ({"i_cp": 50e-6}, {"i_cp": 50e-6, "i_vco": 100e-6}),
    ({"i_cp": 50e-6}, {"i_cp": 0.0}),
    ({"i_cp": float("nan")}, {"i_cp": 50e-6}),
    ({}, {}),
])
def test_settle_error_rejects_bad_inputs(final, reference):
    with pytest.raises(BiasError):
        settle_error_pct(final, reference)


def test_release_of_a_kick():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-6
    kick = np.array([0.0, 0.0, 10e-6, 0.0, 0.0])
    assert release_time(time, kick, 1e-6, 0.5e-6) == pytest.approx(2.4e-6)
    assert release_time(time, -kick, 1e-6, 0.5e-6) == pytest.approx(2.4e-6)
    assert release_time(time, kick, 1e-6, 3.5e-6) == 0.0


def test_a_leg_that_never_lets_go_has_no_release():
    time = np.linspace(0, 1e-6, 11)
    assert release_time(time, np.full(11, 2e-6), 1e-6, 0.0) is None


@pytest.mark.parametrize("time, current, start", [
    (np.linspace(0, 1, 5), np.array([0, 1, np.nan, 0, 0]), 0.0),
    (np.linspace(0, 1, 5), np.zeros(4), 0.0),
    (np.linspace(0, 1, 5), np.zeros(5), 2.0),
    (np.array([0.0, 0.5, 0.2, 0.8, 1.0]), np.zeros(5), 0.0),
])
def test_release_rejects_bad_waveforms(time, current, start):
    with pytest.raises(BiasError):
        release_time(time, current, 1e-6, start)


def test_final_values_average_the_end_of_the_run():
    time = np.linspace(0, 1e-6, 101)
    waves = {"i_vco": (time, 1e-4 * (time > 0.5e-6)), "i_cp": (time, 5e-5 * time / 1e-6)}
    final = final_values(waves, ["i_vco", "i_cp"], 0.1e-6)
    assert final["i_vco"] == pytest.approx(1e-4)
    assert final["i_cp"] == pytest.approx(5e-5 * 0.95)
    with pytest.raises(BiasError):
        final_values(waves, ["i_buf"], 0.1e-6)
