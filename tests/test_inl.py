# ------------------------------------------------------------------------------
# test_inl.py: tests of the INL fit
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.inl import inl_pct

CHARGES = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-15


def test_line_plus_one_bump():
    # fit 2.0*q + 0.1 (q in fC), residuals -0.1 -0.1 0.4 -0.1 -0.1, line at 5 fC = 10.1
    heights = [2.0, 4.0, 6.5, 8.0, 10.0]
    assert inl_pct(CHARGES, heights) == pytest.approx(100 * 0.4 / 10.1)
    assert inl_pct(CHARGES[::-1], heights[::-1]) == pytest.approx(100 * 0.4 / 10.1)


@pytest.mark.parametrize("residual", [[0, 0.3, -0.5, 0.1, 0.1], [0.1, 0.1, -0.5, 0.3, 0]])
def test_largest_residual_either_order(residual):
    # residuals orthogonal to 1 and q: the fit stays 2.0*q + 0.1
    heights = 2.0 * CHARGES * 1e15 + 0.1 + np.array(residual)
    assert inl_pct(CHARGES, heights) == pytest.approx(100 * 0.5 / 10.1)


def test_straight_line_is_zero():
    assert inl_pct(CHARGES, 3.0 * CHARGES * 1e15) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("charges, heights", [
    ([1, 2], [1, 2]),
    ([1, 1, 2, 2], [1, 1, 2, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 2, float("nan")], [1, 2, 3]),
    ([1, 2, 3], [1, "x", 3]),
    ([1, 2, 3], [-1, -2, -3]),
    (None, [1, 2, 3]),
])
def test_bad_input(charges, heights):
    with pytest.raises(MeasureError):
        inl_pct(charges, heights)
