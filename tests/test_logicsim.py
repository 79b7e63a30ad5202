"""Tests of the logic bench's figures and of the cold start entry."""

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from kahti import logicsim
from kahti.logicsim import LogicSimError, cold_start, read_records, summarise, synthesis_counts
from kahti.plant import PlantParams

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["reset_unknowns", "cold_start_mid_0", "monitor_accuracy", "monitor_flag", "stuck_bit2_high",
         "stuck_bit2_low", "drift_latched_edge"]

# A made-up pump curve, not a measured one. Each source falls to half its current at 0.05 V
# (DN) or 1.15 V (UP) and to none at its rail.
VOLTS = np.linspace(0.0, 1.2, 121)
PARAMS = PlantParams(
    band_hz=(6.695e9, 6.590e9, 6.487e9, 6.384e9, 6.295e9, 6.207e9, 6.120e9, 6.034e9),
    kvco_hz_per_v=616e6, v_mid=0.6, v_low=0.05, v_high=1.15, icp=150e-6,
    pump_voltage=VOLTS, pump_up=150e-6 * np.tanh((1.2 - VOLTS) / 0.091), pump_dn=150e-6 * np.tanh(VOLTS / 0.091),
    r=9.4e3, c1=18.9e-12, c2=0.16e-12, r3=2.0e3, c3=0.76e-12, r_sense=500e3, c_sense=0.1e-12,
    hold_tau=280e-9, div_delay=631e-12, log_delay=139e-12, mon_delay=304e-12, static_offset=25.8e-12)


def records():
    return read_records(CASES / "logic_records.jsonl")


def test_summary_of_a_run():
    print("figures of a recorded run with one failed case")
    summary = summarise(records(), NAMES)
    assert summary["failures"] == 1
    assert summary["failed"] == ["drift_latched_edge"]
    assert summary["cases"] == 7
    assert summary["monitor_error_pct"] == pytest.approx(0.043)
    assert summary["flag_windows"] == 1
    assert summary["x_after_reset"] == 0


def test_stuck_band_takes_the_later_flag_in_either_order():
    print("stuck-band figure from 27.61 and 29.02 us, in both orders")
    forward = records()
    backward = forward[:4] + [forward[5], forward[4]] + forward[6:]
    assert summarise(forward, NAMES)["stuck_band_flag_us"] == pytest.approx(29.02)
    assert summarise(backward, NAMES)["stuck_band_flag_us"] == pytest.approx(29.02)
    unflagged = [dict(record) for record in forward]
    unflagged[5] = {**unflagged[5], "passed": False, "figures": {}}
    summary = summarise(unflagged, NAMES)
    assert summary["stuck_band_flag_us"] is None
    assert summary["failures"] == 2


def test_stuck_band_counts_unseen_cases_but_not_misses():
    print("stuck-band figure with a case shown unseen, and with a case neither flagged nor unseen")
    base = records()
    unseen = {"case": "stuck_typ_bit2_low", "title": "", "passed": True, "figures": {"stuck_unseen": 1}}
    summary = summarise(base + [unseen], NAMES)
    assert summary["stuck_band_flag_us"] == pytest.approx(29.02)
    assert summary["stuck_unseen"] == ["stuck_typ_bit2_low"]
    missed = {"case": "stuck_typ_bit1_low", "title": "", "passed": False, "figures": {}}
    assert summarise(base + [unseen, missed], NAMES)["stuck_band_flag_us"] is None


def test_ref_lost_figure_keeps_its_stop_position():
    print("worst ref_lost delay of two sweeps, with the stop position of that sweep")
    sweeps = [{"case": "reference_lost", "title": "", "passed": True,
               "figures": {"ref_lost_flag_ns": 112.8, "ref_lost_worst_stop_ns": 0.0}},
              {"case": "reference_lost_band5", "title": "", "passed": True,
               "figures": {"ref_lost_flag_ns": 114.9, "ref_lost_worst_stop_ns": 40.0}}]
    for order in (sweeps, sweeps[::-1]):
        summary = summarise(records() + order, NAMES)
        assert summary["ref_lost_flag_ns"] == pytest.approx(114.9)
        assert summary["ref_lost_worst_stop_ns"] == pytest.approx(40.0)
    lone = [{**sweeps[1], "figures": {"ref_lost_flag_ns": 114.9}}]
    with pytest.raises(LogicSimError, match="stop position"):
        summarise(records() + lone, NAMES)


def test_monitor_figures_pick_the_worst_in_either_order():
    print("monitor error and windows to flag from two records each, in both orders")
    base = records()
    extra = [{"case": "monitor_extra", "title": "", "passed": True, "figures": {"monitor_error_pct": 0.09, "flag_windows": 0}}]
    for order in (base + extra, extra + base):
        summary = summarise(order, NAMES)
        assert summary["monitor_error_pct"] == pytest.approx(0.09)
        assert summary["flag_windows"] == 1


def test_missing_crashed_or_repeated_cases_fail():
    print("a case with no record, a crashed case and a case recorded twice")
    with pytest.raises(LogicSimError, match="no result"):
        summarise(records()[1:], NAMES)
    crashed = records()
    crashed[2] = {"case": "monitor_accuracy", "title": "", "error": "PlantError: VCO frequency"}
    with pytest.raises(LogicSimError, match="crashed"):
        summarise(crashed, NAMES)
    with pytest.raises(LogicSimError, match="twice"):
        summarise(records() + records()[:1], NAMES)
    bad = records()
    bad[3] = {**bad[3], "figures": {"flag_windows": "one"}}
    with pytest.raises(LogicSimError, match="not a number"):
        summarise(bad, NAMES)


def test_garbled_records_fail():
    print("a cut line and a record with no verdict")
    with pytest.raises(LogicSimError, match="not a case record"):
        read_records(CASES / "logic_records_garbled.jsonl")
    with pytest.raises(LogicSimError, match="no verdict"):
        logicsim.parse_record(json.dumps({"case": "registers"}))
    with pytest.raises(LogicSimError, match="case name"):
        logicsim.parse_record(json.dumps([1, 2]))


def test_synthesis_counts():
    print("cells and latches of the clean RTL, of a latch and a loop, and of a cut log")
    assert synthesis_counts((CASES / "yosys_stat_clean.log").read_text()) == (1371, 0)
    assert synthesis_counts((CASES / "yosys_stat_latch.log").read_text()) == (2, 2)
    with pytest.raises(LogicSimError):
        synthesis_counts((CASES / "yosys_stat_garbled.log").read_text())


def test_cold_start_locks_on_band_3(tmp_path):
    print("cold start of the RTL on a typical plant: lock within 30 us on band 3")
    result = cold_start(PARAMS, tmp_path)
    assert result.band == 3
    assert not result.cal_fail and not result.ref_lost
    assert 17.5 < result.lock_us < 30.0


def test_cold_start_refuses_bad_parameters(tmp_path):
    print("a plant with seven bands must fail before anything is built")
    with pytest.raises(ValueError):
        cold_start(dataclasses.replace(PARAMS, band_hz=PARAMS.band_hz[:7]), tmp_path)
    assert not (tmp_path / "build").exists()
