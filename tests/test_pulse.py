# ------------------------------------------------------------------------------
# test_pulse.py: tests of the pulse measurements
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.pulse import baseline, count_events, peak, recovery_time, residual_pct, return_time

STEP = 37e-9
BASE = 0.9


def grid(stop):
    return (np.arange(int(stop / STEP)) + 0.5) * STEP


def crrc(t, start, height, tau=1e-6):
    # CR-RC shape: peak `height` at start + tau
    x = np.clip((t - start) / tau, 0, None)
    return height * x * np.exp(1 - x)


def test_baseline_uses_only_the_span_before_t0():
    t = grid(4e-6)
    v = np.where(t < 1e-6, 0.7, np.where(t < 2e-6, BASE, 0.5))
    assert baseline(t, v, 2e-6, 1e-6) == pytest.approx(BASE, abs=1e-12)


def test_baseline_errors():
    t = grid(4e-6)
    v = np.full_like(t, BASE)
    with pytest.raises(MeasureError):
        baseline(t, v, 2e-6, 50e-9)
    with pytest.raises(MeasureError):
        baseline(t, v, 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        baseline(t[:2], v[:2], 1e-7, 1e-8)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        baseline(t, v, 2e-6, 1e-6)


def test_peak_of_falling_crrc_pulse():
    t = grid(20e-6)
    v = BASE - crrc(t, 2e-6, 0.5)
    height, t_peak = peak(t, v, 2e-6, 10e-6, BASE, -1)
    assert height == pytest.approx(0.5, abs=1e-4)
    assert t_peak == pytest.approx(3e-6, abs=3e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_peak_picks_the_larger_pulse(first, second):
    t = grid(20e-6)
    v = BASE - crrc(t, 2e-6, first) - crrc(t, 14e-6, second)
    height, t_peak = peak(t, v, 2e-6, 18e-6, BASE, -1)
    assert height == pytest.approx(0.5, abs=1e-4)
    assert t_peak == pytest.approx(3e-6 if first > second else 15e-6, abs=3e-9)


def test_peak_wrong_polarity():
    t = grid(20e-6)
    rising = BASE + crrc(t, 2e-6, 0.5)
    height, _ = peak(t, rising, 2e-6, 10e-6, BASE, -1)
    assert height <= 1e-12
    height, _ = peak(t, rising, 2e-6, 10e-6, BASE, +1)
    assert height == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(MeasureError):
        peak(t, rising, 2e-6, 10e-6, BASE, 0)
    with pytest.raises(MeasureError):
        peak(t, rising, 2e-6, 2.05e-6, BASE, -1)
    with pytest.raises(MeasureError):
        peak(t, rising, 2e-6, 30e-6, BASE, -1)


def test_recovery_time_to_band():
    t = grid(20e-6)
    v = BASE - crrc(t, 2e-6, 0.5)
    band = 0.5 * 5 * math.exp(-4)  # reached at 5 tau
    seconds, recovered = recovery_time(t, v, 2e-6, BASE, band, 19e-6)
    assert recovered
    assert seconds == pytest.approx(5e-6, abs=5e-9)
    assert recovery_time(t, v, 2e-6, BASE, band, 6e-6) == (pytest.approx(4e-6), False)


def test_recovery_time_takes_the_last_exit():
    t = grid(20e-6)
    v = BASE - crrc(t, 2e-6, 0.5) + np.where((t > 10e-6) & (t < 10.5e-6), 0.1, 0.0)
    seconds, recovered = recovery_time(t, v, 2e-6, BASE, 0.01, 19e-6)
    assert recovered
    assert seconds == pytest.approx(8.5e-6, abs=STEP)


def test_recovery_time_errors():
    t = grid(20e-6)
    v = np.full_like(t, BASE)
    with pytest.raises(MeasureError):
        recovery_time(t, v, 2e-6, BASE, 0.01, 30e-6)
    with pytest.raises(MeasureError):
        recovery_time(t, v, 2e-6, BASE, 0.0, 10e-6)
    with pytest.raises(MeasureError):
        recovery_time(t, v, 2e-6, BASE, 0.01, 2e-6 + STEP / 4)


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02)])
def test_residual_pct_largest_either_sign(first, second):
    t = grid(20e-6)
    v = BASE + np.where(np.abs(t - 6e-6) < 0.2e-6, first, 0.0) + np.where(np.abs(t - 8e-6) < 0.2e-6, second, 0.0)
    assert residual_pct(t, v, 2e-6, BASE, 1.0, 3e-6, 8e-6) == pytest.approx(5.0)
    assert residual_pct(t, v, 2e-6, BASE, 0.5, 3e-6, 8e-6) == pytest.approx(10.0)
    only_first = residual_pct(t, v, 2e-6, BASE, 1.0, 3e-6, 5e-6)
    assert only_first == pytest.approx(100 * abs(first))


def test_residual_pct_errors():
    t = grid(20e-6)
    v = np.full_like(t, BASE)
    with pytest.raises(MeasureError):
        residual_pct(t, v, 2e-6, BASE, 0.0, 3e-6, 8e-6)
    with pytest.raises(MeasureError):
        residual_pct(t, v, 2e-6, BASE, 1.0, 3e-6, 30e-6)
    with pytest.raises(MeasureError):
        residual_pct(t, v, 2e-6, BASE, 1.0, 8e-6, 3e-6)


def event_train():
    # 1 good, 2 rising, 3 half height, 4 slow peak, 5 not back, 6 good
    t = grid(100e-6)
    v = BASE - crrc(t, 2e-6, 0.5)
    v += crrc(t, 12e-6, 0.5)
    v -= crrc(t, 22e-6, 0.25)
    v -= crrc(t, 32e-6, 0.5, tau=2.5e-6)
    v -= crrc(t, 62e-6, 0.5) + np.where(t > 70e-6, 0.05, 0.0)
    v -= crrc(t, 82e-6, 0.5)
    events = [(start * 1e-6, 1e-15) for start in (2, 12, 22, 32, 62, 82)]
    return t, v, events


def test_count_events():
    t, v, events = event_train()
    count, details = count_events(t, v, events, 0.5e15, -1, 1.0, 1e-6)
    assert count == 2
    assert [item["counted"] for item in details] == [True, False, False, False, False, True]
    assert details[0]["height"] == pytest.approx(0.5, abs=1e-3)
    assert details[0]["t_peak_after_start"] == pytest.approx(1e-6, abs=5e-9)
    assert details[1]["height"] < 0.01
    assert details[2]["height"] == pytest.approx(0.25, abs=1e-3)
    assert details[3]["t_peak_after_start"] == pytest.approx(2.5e-6, abs=1e-8)
    assert details[3]["back"]
    assert not details[4]["back"]
    assert details[5]["height"] == pytest.approx(0.5, abs=1e-3)


def test_count_events_last_event_must_return_before_record_end():
    t, v, events = event_train()
    keep = t < 84e-6
    count, details = count_events(t[keep], v[keep], events, 0.5e15, -1, 1.0, 1e-6)
    assert count == 1
    assert not details[5]["back"]


def test_count_events_rising_polarity_counts_the_rising_pulse():
    t, v, events = event_train()
    count, details = count_events(t, v, events, 0.5e15, +1, 1.0, 1e-6)
    assert [item["counted"] for item in details] == [False, True, False, False, False, False]


def test_count_events_errors():
    t, v, events = event_train()
    with pytest.raises(MeasureError):
        count_events(t, v, [], 0.5e15, -1, 1.0, 1e-6)
    with pytest.raises(MeasureError):
        count_events(t, v, events[::-1], 0.5e15, -1, 1.0, 1e-6)
    with pytest.raises(MeasureError):
        count_events(t, v, [(2e-6,)], 0.5e15, -1, 1.0, 1e-6)
    with pytest.raises(MeasureError):
        count_events(t, v, events, 0.5e15, 2, 1.0, 1e-6)
    with pytest.raises(MeasureError):
        count_events(t, v, events, 0.5e15, -1, 1.0, 3e-6)
    with pytest.raises(MeasureError):
        count_events(t, v, [(2e-6, -1e-15)], 0.5e15, -1, 1.0, 1e-6)


def test_return_time_of_a_decay_with_a_probe_left_out():
    t = np.arange(0, 1e-3, 0.1e-6)
    v = 1.0 - 0.2 * np.exp(-t / 100e-6)
    # 0.2 exp(-t/100 us) under 8 mV after 100 us ln(25); a 50 mV probe at 600 us, left out
    probe = np.where((t > 600e-6) & (t < 605e-6), 0.05, 0.0)
    assert return_time(t, v + probe, 0.0, 1.0, 8e-3, [(600e-6, 610e-6)], 50e-6) == pytest.approx(
        100e-6 * np.log(25), rel=1e-4)
    # judged over the probe, the probe is the last departure
    assert return_time(t, v + probe, 0.0, 1.0, 8e-3) == pytest.approx(605e-6, abs=0.2e-6)
    # rising back from above: the same time
    assert return_time(t, 2.0 - v, 0.0, 1.0, 8e-3) == pytest.approx(100e-6 * np.log(25), rel=1e-4)
    assert return_time(t, np.full_like(t, 1.001), 0.0, 1.0, 8e-3) == 0.0


def test_return_time_not_shown_fails():
    t = np.arange(0, 1e-3, 0.1e-6)
    v = 1.0 - 0.2 * np.exp(-t / 400e-6)
    with pytest.raises(MeasureError, match="not back"):
        return_time(t, v, 0.0, 1.0, 8e-3)
    v = 1.0 - 0.2 * np.exp(-t / 300e-6)
    # back at 966 us, 34 us before the end
    with pytest.raises(MeasureError, match="needed"):
        return_time(t, v, 0.0, 1.0, 8e-3, shown=50e-6)
    with pytest.raises(MeasureError):
        return_time(t, v, 2e-3, 1.0, 8e-3)
