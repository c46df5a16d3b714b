# ------------------------------------------------------------------------------
# settle.py: settling time against a target
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import number, positive, trace
from dowsefe.pulse import last_crossing


def settle_time(t, v, t_start, target, band):
    """Time from t_start until v is last outside target +- band."""
    t, v = trace(t, v)
    t_start, target, band = number(t_start, "t_start"), number(target, "target"), positive(band, "band")
    inside = t >= t_start
    if t_start < t[0] or np.count_nonzero(inside) < 2:
        raise MeasureError(f"record does not cover t_start {t_start:g}")
    t, v = t[inside], v[inside]
    if abs(v[-1] - target) > band:
        raise MeasureError(f"v still outside {target:g} +- {band:g} at the end of the record")
    crossing = last_crossing(t, v, target, band)
    return 0.0 if crossing is None else float(crossing - t_start)
