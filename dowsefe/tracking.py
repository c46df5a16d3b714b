# ------------------------------------------------------------------------------
# tracking.py: step ratio of a follower against its input
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import number, positive, trace
from dowsefe.pulse import baseline


def step_ratio(t, follower, source, start, span, after, smallest=1e-3):
    """Change of follower over change of source, `after` seconds past start.

    Each change is taken from the mean over [start - span, start) to the
    value at start + after; a source step under `smallest` volts can't be read.
    """
    t, follower = trace(t, follower, values="follower")
    t, source = trace(t, source, values="source")
    start, after, smallest = number(start, "start"), positive(after, "after"), positive(smallest, "smallest")
    at = start + after
    if at > t[-1]:
        raise MeasureError(f"record ends at {t[-1]:g}, before {at:g}")
    rise = float(np.interp(at, t, source)) - baseline(t, source, start, span)
    if abs(rise) < smallest:
        raise MeasureError(f"source moved {rise:.3g} V, under {smallest:g} V: no step to compare")
    return (float(np.interp(at, t, follower)) - baseline(t, follower, start, span)) / rise
