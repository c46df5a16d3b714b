# ------------------------------------------------------------------------------
# test_tracking.py: tests of the follower step ratio
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.tracking import step_ratio


def record(gain, step=0.116):
    t = np.arange(0, 30e-6, 10e-9)
    source = 1.06 + np.where(t >= 5e-6, step * np.exp(-(t - 5e-6) / 80e-6), 0.0)
    return t, source, gain * source - 0.42


def test_known_ratio():
    t, source, follower = record(0.98)
    assert step_ratio(t, follower, source, 5e-6, 2e-6, 10e-6) == pytest.approx(0.98, rel=1e-6)


def test_swapped_and_halved_follower_are_seen():
    t, source, follower = record(0.98)
    assert step_ratio(t, source, follower, 5e-6, 2e-6, 10e-6) == pytest.approx(1 / 0.98, rel=1e-6)
    _, _, half = record(0.49)
    assert step_ratio(t, half, source, 5e-6, 2e-6, 10e-6) == pytest.approx(0.49, rel=1e-6)


def test_falling_follower_gives_negative_ratio():
    t, source, follower = record(-0.5)
    assert step_ratio(t, follower, source, 5e-6, 2e-6, 10e-6) == pytest.approx(-0.5, rel=1e-6)


def test_no_step_fails():
    t, source, follower = record(0.98, step=0.0)
    with pytest.raises(MeasureError, match="no step"):
        step_ratio(t, follower, source, 5e-6, 2e-6, 10e-6)


def test_window_past_the_record_fails():
    t, source, follower = record(0.98)
    with pytest.raises(MeasureError, match="record ends"):
        step_ratio(t, follower, source, 5e-6, 2e-6, 40e-6)


def test_garbled_input_fails():
    t, source, follower = record(0.98)
    with pytest.raises(MeasureError):
        step_ratio(t, follower[:-5], source, 5e-6, 2e-6, 10e-6)
    follower = follower.copy()
    follower[100] = np.nan
    with pytest.raises(MeasureError):
        step_ratio(t, follower, source, 5e-6, 2e-6, 10e-6)
