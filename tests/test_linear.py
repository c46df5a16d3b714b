# ------------------------------------------------------------------------------
# test_linear.py: tests of the transconductance ratio
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.linear import transconductance_ratio

GATE = np.linspace(0.9, 1.3, 801)


def test_tanh_pair():
    # I = I0 tanh((V - V0) / 2VL): the slope falls as sech^2
    rest, scale = 0.98, 0.05
    current = 2e-9 * np.tanh((GATE - rest) / scale)
    near, far, ratio = transconductance_ratio(GATE, current, rest, 0.1)
    assert near == pytest.approx(2e-9 / scale, rel=1e-4)
    assert ratio == pytest.approx(1 / np.cosh(0.1 / scale) ** 2, rel=1e-3)


def test_linear_and_sign():
    near, far, ratio = transconductance_ratio(GATE, -3e-9 * GATE, 1.0, 0.2)
    assert near == pytest.approx(-3e-9) and ratio == pytest.approx(1.0)


def test_points_swapped_give_the_inverse():
    current = np.tanh((GATE - 1.0) / 0.05)
    up = transconductance_ratio(GATE, current, 1.0, 0.08)[2]
    down = transconductance_ratio(GATE, current, 1.08, 0.0001)[2]
    assert up < 0.2 and down > 0.99


def test_bad_input():
    current = np.tanh((GATE - 1.0) / 0.05)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, current, 1.0, 0.5)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, current, 1.0, -0.1)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE[::-1], current, 1.0, 0.1)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, np.zeros_like(GATE), 1.0, 0.1)
    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, broken, 1.0, 0.1)
