"""Detector slope window of the model bench."""

import numpy as np
import pytest

from conftest import load_script


@pytest.fixture(scope="module")
def pll():
    return load_script("benches/pll.py", "pll_slopes")


def peaked_table(offset, lags):
    """Charge a period against lag for a detector with 400 uA at lock and 250 uA beyond 30 ps."""
    lags = np.asarray(lags, dtype=float)

    def charge(lag):
        near = np.clip(lag - offset, -30e-12, 30e-12)
        return 400e-6 * near + 250e-6 * (lag - offset - near)
    return np.column_stack([lags, charge(lags)])


def test_zero_estimate_between_placements(pll):
    print("lock point between two coarse placements, rows out of order")
    table = [(30e-12, 9e-15), (-100e-12, -30e-15), (-30e-12, -18e-15), (120e-12, 28e-15)]
    assert pll.zero_estimate(table) == pytest.approx(10e-12)


def test_zero_estimate_needs_one_rising_crossing(pll):
    print("no crossing, two crossings and a garbled table all stop the bench")
    for table in ([(-30e-12, 1e-15), (30e-12, 2e-15)],
                  [(-30e-12, -1e-15), (0.0, 1e-15), (30e-12, -1e-15), (60e-12, 1e-15)],
                  [(0.0, 1e-15)],
                  [(0.0, float("nan")), (10e-12, 1e-15)]):
        with pytest.raises(pll.BenchError):
            pll.zero_estimate(table)


def test_window_chords_follow_the_peak(pll):
    print("six placements around a lock point at +12 ps")
    offset = 12e-12
    table = peaked_table(offset, [offset + step for step in pll.SLOPE_PLACEMENTS])
    chords = pll.window_slopes(table, offset, pll.SLOPE_WINDOW, pll.SLOPE_REACH)
    middles = [round((middle - offset) * 1e12, 6) for middle, _ in chords]
    slopes = [slope * 1e6 for _, slope in chords]
    assert middles == [-40, -20, 0, 20, 40]
    assert slopes == pytest.approx([250, 400, 400, 400, 250])


def test_window_keeps_only_chords_inside(pll):
    print("a wide table gives only the chords whose middles lie within the window")
    table = peaked_table(0.0, np.arange(-90e-12, 91e-12, 20e-12))
    chords = pll.window_slopes(table, 0.0, 50e-12)
    assert [round(middle * 1e12) for middle, _ in chords] == [-40, -20, 0, 20, 40]


def test_window_not_covered(pll):
    print("placements that stop short of the window's end are refused")
    table = peaked_table(0.0, [-50e-12, -30e-12, -10e-12, 10e-12, 30e-12])
    with pytest.raises(pll.BenchError, match="do not cover"):
        pll.window_slopes(table, 0.0, 50e-12, 10e-12)
    assert len(pll.window_slopes(table, 0.0, 50e-12, 20e-12)) == 4


def test_window_refuses_a_falling_or_shared_placement(pll):
    table = peaked_table(0.0, [-50e-12, -30e-12, -10e-12, 10e-12, 30e-12, 50e-12])
    falling = table.copy()
    falling[3, 1] = falling[2, 1] - 1e-15
    print("a chord that falls within the window")
    with pytest.raises(pll.BenchError, match="falls"):
        pll.window_slopes(falling, 0.0, 50e-12)
    shared = table.copy()
    shared[3, 0] = shared[2, 0]
    print("two placements at one lag")
    with pytest.raises(pll.BenchError, match="share"):
        pll.window_slopes(shared, 0.0, 50e-12)


def test_worst_over_slopes_names_the_slope(pll):
    print("the low slope sets the crossover, the high slope the margin")
    groups = [
        ("slope at lock", [("band 3 at 0.40 V", 58.9, 4.5e6), ("band 3 at 0.80 V", 59.5, 4.1e6)]),
        ("slope -40 ps from lock", [("band 3 at 0.40 V", 60.1, 2.9e6), ("band 3 at 0.80 V", 60.4, 2.7e6)]),
        ("slope +20 ps from lock", [("band 3 at 0.40 V", 58.2, 4.8e6), ("band 3 at 0.80 V", 58.8, 4.4e6)]),
    ]
    each, worst = pll.worst_over_slopes(groups, 4e6)
    assert [label for label, _ in each] == [label for label, _ in groups]
    assert each[1][1].crossover == pytest.approx(2.7e6)
    assert worst.margin == pytest.approx(58.2)
    assert worst.margin_case == "slope +20 ps from lock, band 3 at 0.40 V"
    assert worst.crossover == pytest.approx(2.7e6)
    assert worst.crossover_case == "slope -40 ps from lock, band 3 at 0.80 V"


def test_worst_over_slopes_refuses_empty_and_broken_cases(pll):
    print("no slope case, or a case without a crossover, stops the bench")
    with pytest.raises(pll.BenchError):
        pll.worst_over_slopes([])
    with pytest.raises(pll.ModelError):
        pll.worst_over_slopes([("slope at lock", [("band 3 at 0.40 V", 58.9, float("nan"))])])
    with pytest.raises(pll.ModelError):
        pll.worst_over_slopes([("slope at lock", [])])


class FakeDecks:
    """Detector decks read from a charge curve in place of ngspice, with a latency of 600 ps."""

    def __init__(self, pll, charge):
        self.pll, self.charge, self.decks = pll, charge, []

    def __call__(self, vtune, placements, name="detector"):
        self.decks.append((name, list(placements)))
        lags = [float(lag) for lag in placements for _ in range(3)]
        charges = [self.charge(lag) for lag in lags]
        table = np.array([(lag, self.charge(lag)) for lag in placements])
        return lags, charges, [600e-12 * charge for charge in charges], table


def fake_bench(pll, monkeypatch, charge):
    bench = object.__new__(pll.Bench)
    bench.steps = {}
    decks = FakeDecks(pll, charge)
    monkeypatch.setattr(bench, "detector_deck", decks)
    return bench, decks


def peaked(offset, left=250e-6, right=250e-6):
    def charge(lag):
        near = min(max(lag - offset, -30e-12), 30e-12)
        beyond = lag - offset - near
        return 400e-6 * near + (left if beyond < 0 else right) * beyond
    return charge


def test_detector_window_from_one_near_deck(pll, monkeypatch):
    print("the far placements bracket a lock point at -6 ps closely enough for one near deck")
    bench, decks = fake_bench(pll, monkeypatch, peaked(-6e-12))
    offset, gain, latency, chords = bench.detector_window(0.6)
    assert [name for name, _ in decks.decks] == ["detector", "detector_near1"]
    assert offset == pytest.approx(-6e-12, abs=1e-15)
    assert gain == pytest.approx(400e-6)
    assert latency == pytest.approx(600e-12)
    print("chords that straddle the knee at 30 ps read between the two slopes")
    assert len(chords) == 5
    assert all(abs(middle - offset) <= pll.SLOPE_WINDOW for middle, _ in chords)
    assert min(slope for _, slope in chords) == pytest.approx(250e-6)
    assert max(slope for _, slope in chords) == pytest.approx(400e-6)


def test_detector_window_places_again(pll, monkeypatch):
    print("a steep far side moves the estimate 32 ps, so the near deck is placed again")
    bench, decks = fake_bench(pll, monkeypatch, peaked(0.0, right=600e-6))
    offset, gain, _, chords = bench.detector_window(0.6)
    assert [name for name, _ in decks.decks] == ["detector", "detector_near1", "detector_near2"]
    assert abs(np.mean(decks.decks[2][1])) < 10e-12
    assert offset == pytest.approx(0.0, abs=1e-15)
    assert min(slope for _, slope in chords) >= 250e-6
    assert max(slope for _, slope in chords) == pytest.approx(600e-6)
