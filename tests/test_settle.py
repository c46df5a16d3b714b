# ------------------------------------------------------------------------------
# test_settle.py: tests of the settling time
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.settle import settle_time

TAU = 100e-9
T = np.arange(0, 3e-6, 1e-9)


def step(start, target, jump):
    # exponential approach to target from target + jump, starting at `start`
    return np.where(T < start, target + jump, target + jump * np.exp(-(T - start) / TAU))


@pytest.mark.parametrize("jump", [1.0, -1.0])
def test_exponential_settle(jump):
    v = step(0.5e-6, 0.6, jump)
    assert settle_time(T, v, 0.5e-6, 0.6, 1e-3) == pytest.approx(TAU * math.log(1e3), abs=1e-9)


def test_settle_takes_the_last_exit():
    v = step(0.5e-6, 0.6, 1.0) + np.where((T > 2e-6) & (T < 2.2e-6), 0.01, 0.0)
    assert settle_time(T, v, 0.5e-6, 0.6, 1e-3) == pytest.approx(1.7e-6, abs=2e-9)


def test_already_settled():
    assert settle_time(T, np.full_like(T, 0.6), 0.5e-6, 0.6, 1e-3) == 0.0


def test_not_settled_at_end_raises():
    v = step(0.5e-6, 0.6, 1.0)
    early = T < 1e-6
    with pytest.raises(MeasureError):
        settle_time(T[early], v[early], 0.5e-6, 0.6, 1e-3)
    with pytest.raises(MeasureError):
        settle_time(T, v, 0.5e-6, 0.7, 1e-3)


def test_bad_input():
    v = step(0.5e-6, 0.6, 1.0)
    with pytest.raises(MeasureError):
        settle_time(T, v[:-1], 0.5e-6, 0.6, 1e-3)
    with pytest.raises(MeasureError):
        settle_time(T, v, 5e-6, 0.6, 1e-3)
    with pytest.raises(MeasureError):
        settle_time(T, v, 0.5e-6, 0.6, 0.0)
    with pytest.raises(MeasureError):
        settle_time(T[:2], v[:2], 0.0, 0.6, 1e-3)
