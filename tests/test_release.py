# ------------------------------------------------------------------------------
# test_release.py: tests of the start-up clamp's release time
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.divider import release_time

T = np.arange(0, 10e-3, 1e-6)
EN = 1e-3


def clamp(release, glitch=None):
    # high from en rising until `release` after it, then low; a glitch is a
    # (start, stop) where the clamp is high again
    v = np.where((T >= EN) & (T < EN + release), 1.8, 0.0)
    if glitch is not None:
        v = np.where((T >= glitch[0]) & (T < glitch[1]), 1.8, v)
    return v


def test_known_release():
    # 3 ms, read on the falling edge between two samples
    assert release_time(T, clamp(3.0005e-3), EN, T[-1], 0.9) == pytest.approx(3.0005e-3, abs=1e-6)


def test_release_is_after_start_not_absolute():
    # a factor of 2 or the start taken as zero would miss by a millisecond or more
    assert release_time(T, clamp(2e-3), EN, T[-1], 0.9) == pytest.approx(2e-3, abs=1e-6)
    assert release_time(T, clamp(4e-3), EN, T[-1], 0.9) == pytest.approx(4e-3, abs=1e-6)


def test_takes_the_last_fall():
    # a second pulse after the first release: the release is the last fall
    v = clamp(1e-3, glitch=(5e-3, 6e-3))
    assert release_time(T, v, EN, T[-1], 0.9) == pytest.approx(5e-3, abs=1e-6)


def test_rising_edge_is_not_a_release():
    # the clamp rising late (low before, high at the end) has no release
    v = np.where(T >= 5e-3, 1.8, 0.0)
    with pytest.raises(MeasureError):
        release_time(T, v, EN, T[-1], 0.9)


def test_never_high_or_still_high_fails():
    with pytest.raises(MeasureError):
        release_time(T, np.zeros_like(T), EN, T[-1], 0.9)
    with pytest.raises(MeasureError):
        release_time(T, clamp(20e-3), EN, T[-1], 0.9)


def test_missing_or_garbled_input_fails():
    v = clamp(3e-3)
    with pytest.raises(MeasureError):
        release_time(T, v[:-1], EN, T[-1], 0.9)
    with pytest.raises(MeasureError):
        release_time(T[::-1], v, EN, T[-1], 0.9)
    with pytest.raises(MeasureError):
        release_time(T, np.where(T > 5e-3, np.nan, v), EN, T[-1], 0.9)
    with pytest.raises(MeasureError):
        release_time(T, v, EN, 20e-3, 0.9)
    with pytest.raises(MeasureError):
        release_time(T, v, EN, T[-1], "high")
    with pytest.raises(MeasureError):
        release_time([], [], EN, T[-1], 0.9)
