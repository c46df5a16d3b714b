# ------------------------------------------------------------------------------
# linear.py: incremental transconductance along a DC sweep
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import number, trace


def transconductance_ratio(gate, current, rest, excursion):
    """(g_rest, g_far, ratio): dI/dV at `rest` and at `rest + excursion`, and their ratio.

    The sweep must cover both points with at least two steps on either side.
    """
    gate, current = trace(gate, current, 5, "gate", "current")
    rest = number(rest, "rest")
    excursion = number(excursion, "excursion")
    if excursion <= 0:
        raise MeasureError(f"excursion must be > 0, got {excursion}")
    step = float(np.max(np.diff(gate)))
    for point in (rest, rest + excursion):
        if point < gate[0] + 2 * step or point > gate[-1] - 2 * step:
            raise MeasureError(f"point {point:g} V is not inside the sweep [{gate[0]:g}, {gate[-1]:g}] V")
    slope = np.gradient(current, gate)
    near, far = (float(np.interp(point, gate, slope)) for point in (rest, rest + excursion))
    if near == 0:
        raise MeasureError("the transconductance at rest is zero")
    return near, far, far / near
