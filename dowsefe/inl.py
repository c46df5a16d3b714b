# ------------------------------------------------------------------------------
# inl.py: best-fit integral non-linearity
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import vector


def inl_pct(charges, heights):
    """Largest |residual| from the least-squares line, in percent of the line at the largest charge."""
    return float(np.max(np.abs(inl_residuals_pct(charges, heights))))


def inl_residuals_pct(charges, heights):
    """Residual of each height from the least-squares line, in percent of the line at the largest charge."""
    charges, heights = vector(charges, "charges"), vector(heights, "heights")
    if len(charges) != len(heights):
        raise MeasureError(f"charges and heights differ in length: {len(charges)} != {len(heights)}")
    if len(np.unique(charges)) < 3:
        raise MeasureError("need at least 3 distinct charges")
    offset = charges - charges.mean()
    slope = np.sum(offset * (heights - heights.mean())) / np.sum(offset**2)
    line = heights.mean() + slope * offset
    top = line[np.argmax(charges)]
    if not top > 0:
        raise MeasureError(f"fitted height at the largest charge is not positive: {top:g}")
    return 100 * (heights - line) / top
