# ------------------------------------------------------------------------------
# test_rate.py: tests of the count-rate measurements
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from dowsefe import MeasureError, read_table
from dowsefe.rate import arrivals, charge_current, isolated, levels_and_heights, rate_figures, reached_rate

CASES = Path(__file__).parent / "cases"
STEP = 10e-9
BASE = 1.1
HEIGHT = 0.04


def crrc(t, start, height, tau=0.3e-6):
    # CR-RC shape, peak `height` at start + tau, falling
    x = np.clip((t - start) / tau, 0, None)
    return -height * x * np.exp(1 - x)


def grid(stop):
    return np.arange(0, stop, STEP)


# ---- arrivals -------------------------------------------------------------------
def test_arrivals_seeded_and_at_the_rate():
    first = arrivals(50e3, 20000, 7, 25e-6)
    assert np.array_equal(first, arrivals(50e3, 20000, 7, 25e-6))
    assert not np.array_equal(first, arrivals(50e3, 20000, 8, 25e-6))
    gaps = np.diff(np.concatenate([[25e-6], first]))
    assert len(first) == 20000 and np.all(gaps > 0)
    assert np.mean(gaps) == pytest.approx(1 / 50e3, rel=0.03)
    # the same draws scaled: twice the rate, half the gaps
    assert np.allclose(np.diff(arrivals(100e3, 50, 7, 0.0)), np.diff(arrivals(50e3, 50, 7, 0.0)) / 2)


@pytest.mark.parametrize("rate, count, seed", [(0, 10, 1), (-1e3, 10, 1), (1e3, 0, 1), (1e3, 2.5, 1),
                                               (1e3, True, 1), (1e3, 10, "x"), ("fast", 10, 1), (1e3, 10, None)])
def test_arrivals_bad_input(rate, count, seed):
    with pytest.raises(MeasureError):
        arrivals(rate, count, seed, 0.0)


# ---- charge train -----------------------------------------------------------------
def test_charge_current_one_trapezoid_holds_the_charge():
    knots, current = charge_current([1e-6], [4e-15], 20e-9, 2e-9)
    assert np.allclose(knots, [1e-6, 1.002e-6, 1.020e-6, 1.022e-6])
    assert np.allclose(current, [0, 2e-7, 2e-7, 0])
    assert np.trapezoid(current, knots) == pytest.approx(4e-15, rel=1e-9)


def test_charge_current_overlapping_charges_add():
    knots, current = charge_current([1e-6, 1.01e-6], [4e-15, 2e-15], 20e-9, 2e-9)
    assert np.interp(1.015e-6, knots, current) == pytest.approx(2e-7 + 1e-7)
    assert np.interp(1.021e-6, knots, current) == pytest.approx(1e-7 + 1e-7)
    assert np.trapezoid(current, knots) == pytest.approx(6e-15, rel=1e-9)
    # order of the charges does not matter
    again = charge_current([1.01e-6, 1e-6], [2e-15, 4e-15], 20e-9, 2e-9)
    assert np.allclose(again[0], knots) and np.allclose(again[1], current)


def test_charge_current_marks_add_knots_only():
    knots, current = charge_current([1e-6], [4e-15], 20e-9, 2e-9, marks=[0.5e-6, 1.01e-6, 2e-6])
    assert 0.5e-6 in knots and 2e-6 in knots
    assert current[list(knots).index(0.5e-6)] == 0 and current[list(knots).index(2e-6)] == 0
    assert current[np.argmin(np.abs(knots - 1.01e-6))] == pytest.approx(2e-7)
    assert np.trapezoid(current, knots) == pytest.approx(4e-15, rel=1e-9)


def test_charge_current_drops_crowded_marks():
    marks = [1.002e-6 + 1e-12, 1.5e-6, 1.5e-6 + 1e-12, 1.6e-6]
    knots, current = charge_current([1e-6], [4e-15], 20e-9, 2e-9, marks=marks)
    assert np.allclose(knots, [1e-6, 1.002e-6, 1.020e-6, 1.022e-6, 1.5e-6, 1.6e-6], rtol=0, atol=1e-15)
    assert np.min(np.diff(knots)) >= 2e-11
    assert np.trapezoid(current, knots) == pytest.approx(4e-15, rel=1e-9)


@pytest.mark.parametrize("times, charges, width, edge", [
    ([], [], 20e-9, 2e-9),
    ([1e-6, 2e-6], [1e-15], 20e-9, 2e-9),
    ([1e-6], [-1e-15], 20e-9, 2e-9),
    ([1e-6], [0.0], 20e-9, 2e-9),
    ([float("nan")], [1e-15], 20e-9, 2e-9),
    ([1e-6], ["q"], 20e-9, 2e-9),
    ([1e-6], [1e-15], 2e-9, 20e-9),
    ([1e-6], [1e-15], 0, 2e-9),
])
def test_charge_current_bad_input(times, charges, width, edge):
    with pytest.raises(MeasureError):
        charge_current(times, charges, width, edge)


# ---- isolation ---------------------------------------------------------------------
def test_isolated_before_and_after_are_not_swapped():
    times = [0.0, 5.0, 20.0, 21.0, 40.0, 43.0]
    assert list(isolated(times, 10.0, 2.0)) == [True, False, False, False, True, False]
    assert list(isolated(times, 2.0, 10.0)) == [False, True, False, False, False, True]


def test_isolated_edges_count_as_far_enough():
    assert list(isolated([0.0, 10.0, 12.0], 10.0, 2.0)) == [True, True, False]


@pytest.mark.parametrize("times, before, after", [([], 1, 1), ([2.0, 1.0], 1, 1), ([1.0, float("nan")], 1, 1),
                                                  ([1.0, 2.0], 0, 1), ([1.0, 2.0], 1, -1)])
def test_isolated_bad_input(times, before, after):
    with pytest.raises(MeasureError):
        isolated(times, before, after)


# ---- levels and heights ---------------------------------------------------------------
def test_levels_and_heights_from_the_local_level():
    t = grid(30e-6)
    v = BASE + crrc(t, 5e-6, HEIGHT) + np.where(t > 10e-6, 0.01, 0.0) + crrc(t, 15e-6, 2 * HEIGHT)
    levels, heights = levels_and_heights(t, v, [5e-6, 15e-6], 2e-6, -1)
    assert levels == pytest.approx([BASE, BASE + 0.01], abs=1e-9)
    assert heights == pytest.approx([HEIGHT, 2 * HEIGHT], rel=1e-4)


def test_levels_and_heights_errors():
    t = grid(30e-6)
    v = BASE + crrc(t, 5e-6, HEIGHT)
    with pytest.raises(MeasureError):
        levels_and_heights(t, v, [29e-6], 2e-6, -1)
    with pytest.raises(MeasureError):
        levels_and_heights(t, v, [5e-6], 2e-6, 0)
    with pytest.raises(MeasureError):
        levels_and_heights(t, v[:-1], [5e-6], 2e-6, -1)
    with pytest.raises(MeasureError):
        levels_and_heights(t, v, [], 2e-6, -1)


# ---- rate figures -----------------------------------------------------------------------
TRAIN = [30e-6, 50e-6, 70e-6, 71e-6, 90e-6, 110e-6, 130e-6]


def train_signal(gain=1.05, shift=0.1, skipped=1.5, piled=3.0):
    """Reference at 5 us; the train's isolated charges have height gain*HEIGHT on a level
    moved down by shift*HEIGHT; the first (skipped) and the piled-up pair differ."""
    t = grid(150e-6)
    v = BASE + crrc(t, 5e-6, HEIGHT) - np.where(t > 20e-6, shift * HEIGHT, 0.0)
    for start in TRAIN:
        size = skipped if start == TRAIN[0] else piled if start in (70e-6, 71e-6) else gain
        v = v + crrc(t, start, size * HEIGHT)
    return t, v


def test_rate_figures_known_answer():
    t, v = train_signal()
    found = rate_figures(t, v, 5e-6, TRAIN, 1, 10e-6, 2e-6, -1, minimum=3)
    assert found["reference_height"] == pytest.approx(HEIGHT, rel=1e-4)
    assert found["reference_level"] == pytest.approx(BASE, abs=1e-9)
    assert found["measured"] == 6 and found["isolated"] == 4
    assert found["gain_change_pct"] == pytest.approx(5.0, abs=0.02)
    assert found["baseline_shift_pct"] == pytest.approx(10.0, abs=0.01)


def test_rate_figures_signs():
    t, v = train_signal(gain=0.97, shift=-0.02)
    found = rate_figures(t, v, 5e-6, TRAIN, 1, 10e-6, 2e-6, -1, minimum=3)
    assert found["gain_change_pct"] == pytest.approx(-3.0, abs=0.02)
    assert found["baseline_shift_pct"] == pytest.approx(-2.0, abs=0.01)


def test_rate_figures_without_skip_takes_the_first():
    t, v = train_signal()
    found = rate_figures(t, v, 5e-6, TRAIN, 0, 10e-6, 2e-6, -1, minimum=3)
    assert found["isolated"] == 5
    assert found["gain_change_pct"] == pytest.approx(100 * ((4 * 1.05 + 1.5) / 5 - 1), abs=0.02)


def test_rate_figures_from_a_file():
    # tests/cases/rate_train.txt: the known-answer train above, written by ngspice's wrdata format
    data = read_table(CASES / "rate_train.txt", ["time", "v(out0)"])
    found = rate_figures(data["time"], data["v(out0)"], 5e-6, TRAIN, 1, 10e-6, 2e-6, -1, minimum=3)
    assert found["gain_change_pct"] == pytest.approx(5.0, abs=0.05)
    assert found["baseline_shift_pct"] == pytest.approx(10.0, abs=0.02)


def test_rate_figures_errors():
    t, v = train_signal()
    with pytest.raises(MeasureError):  # reference too close to the train
        rate_figures(t, v, 25e-6, TRAIN, 1, 10e-6, 2e-6, -1, minimum=3)
    with pytest.raises(MeasureError):  # too few isolated
        rate_figures(t, v, 5e-6, TRAIN, 1, 10e-6, 2e-6, -1, minimum=5)
    with pytest.raises(MeasureError):  # skip past the end
        rate_figures(t, v, 5e-6, TRAIN, 7, 10e-6, 2e-6, -1, minimum=3)
    with pytest.raises(MeasureError):  # reference pulse of the wrong polarity
        rate_figures(t, v, 5e-6, TRAIN, 1, 10e-6, 2e-6, +1, minimum=3)
    with pytest.raises(MeasureError):  # record too short for the last window
        rate_figures(t[t < 131e-6], v[t < 131e-6], 5e-6, TRAIN, 1, 10e-6, 2e-6, -1, minimum=3)
    with pytest.raises(MeasureError):
        rate_figures(t, v, 5e-6, TRAIN, 1.0, 10e-6, 2e-6, -1, minimum=3)
    with pytest.raises(MeasureError):
        read_table(CASES / "wrdata_garbled.txt", ["time", "v(out0)"])
    with pytest.raises(MeasureError):
        read_table(CASES / "rate_missing.txt", ["time", "v(out0)"])


# ---- thresholds -------------------------------------------------------------------------
RATES = [1e3, 10e3, 100e3]


@pytest.mark.parametrize("sign", [1, -1])
def test_reached_rate_interpolates_in_log_rate(sign):
    changes = [sign * 0.5, sign * 1.5, sign * 3.0]
    rate, how = reached_rate(RATES, changes, 1.0)
    assert how == "between" and rate == pytest.approx(math.sqrt(1e3 * 10e3))
    rate, how = reached_rate(RATES, changes, 2.0)
    assert how == "between" and rate == pytest.approx(10e3 * 10 ** (1 / 3))


def test_reached_rate_first_crossing_not_the_largest():
    # reached at 10 kHz already; the larger value at 100 kHz must not move it
    rate, how = reached_rate(RATES, [0.0, 1.0, 5.0], 1.0)
    assert how == "between" and rate == pytest.approx(10e3)
    rate, how = reached_rate(RATES, [0.0, 5.0, 1.0], 1.0)
    assert how == "between" and rate == pytest.approx(1e3 * 10 ** 0.2)


def test_reached_rate_lowest_and_not_reached():
    assert reached_rate(RATES, [1.2, 2.0, 3.0], 1.0) == (1e3, "lowest")
    assert reached_rate(RATES, [0.1, -0.5, 0.9], 1.0) == (None, "not reached")


@pytest.mark.parametrize("rates, changes, level", [
    ([1e3], [2.0], 1.0),
    ([1e3, 2e3], [1.0], 1.0),
    ([2e3, 1e3], [0.5, 2.0], 1.0),
    ([0, 1e3], [0.5, 2.0], 1.0),
    ([1e3, 2e3], [0.5, float("nan")], 1.0),
    ([1e3, 2e3], [0.5, "x"], 1.0),
    ([1e3, 2e3], [0.5, 2.0], 0),
    (None, [0.5, 2.0], 1.0),
])
def test_reached_rate_bad_input(rates, changes, level):
    with pytest.raises(MeasureError):
        reached_rate(rates, changes, level)
