# ------------------------------------------------------------------------------
# linear.py: incremental transconductance along a DC sweep
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import number, trace


# half-width of the central difference; a transient's samples crowd at its
# breakpoints (steps under 1 uV), where a sample-to-sample slope jumps by 100%
HALF_WIDTH = 0.5e-3


def _slopes(gate, current, points):
    """dI/dV at each point, as a central difference over +-HALF_WIDTH (or the sweep's largest step)."""
    half = max(HALF_WIDTH, float(np.max(np.diff(gate))))
    points = np.asarray(points, dtype=float)
    if np.any(points - half < gate[0]) or np.any(points + half > gate[-1]):
        raise MeasureError(f"points {points.min():g} to {points.max():g} V are not inside "
                           f"the sweep [{gate[0]:g}, {gate[-1]:g}] V by {half:g} V")
    return (np.interp(points + half, gate, current) - np.interp(points - half, gate, current)) / (2 * half)


def _checked(gate, current, rest, excursion):
    gate, current = trace(gate, current, 5, "gate", "current")
    rest = number(rest, "rest")
    excursion = number(excursion, "excursion")
    if excursion <= 0:
        raise MeasureError(f"excursion must be > 0, got {excursion}")
    return gate, current, rest, excursion


def transconductance_ratio(gate, current, rest, excursion):
    """(g_rest, g_far, ratio): dI/dV at `rest` and at `rest + excursion`, and their ratio."""
    gate, current, rest, excursion = _checked(gate, current, rest, excursion)
    near, far = (float(value) for value in _slopes(gate, current, [rest, rest + excursion]))
    if near == 0:
        raise MeasureError("the transconductance at rest is zero")
    return near, far, far / near


def transconductance_span(gate, current, rest, excursion):
    """(lowest, highest): dI/dV over [rest, rest + excursion] against dI/dV at rest.

    A ratio taken at the two ends misses a dip or a hump in between, as in an
    arrangement of offset pairs; these bound the whole excursion.
    """
    gate, current, rest, excursion = _checked(gate, current, rest, excursion)
    near = transconductance_ratio(gate, current, rest, excursion)[0]
    points = np.linspace(rest, rest + excursion, max(3, int(np.ceil(excursion / (HALF_WIDTH / 2))) + 1))
    ratios = _slopes(gate, current, points) / near
    return float(np.min(ratios)), float(np.max(ratios))
