# ------------------------------------------------------------------------------
# checks.py: input checks shared by the measurements
# ------------------------------------------------------------------------------
import math

import numpy as np

from dowsefe import MeasureError


def number(value, name):
    # finite real scalar
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def positive(value, name):
    value = number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be > 0, got {value}")
    return value


def sign(polarity):
    if polarity not in (-1, 1):
        raise MeasureError(f"polarity must be +1 or -1, got {polarity!r}")
    return int(polarity)


def vector(values, name, dtype=float):
    # 1-D, finite
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def trace(t, v, minimum=3, scale="t", values="v", dtype=float):
    # scale strictly increasing, equal lengths
    t = vector(t, scale)
    v = vector(v, values, dtype)
    if len(t) != len(v):
        raise MeasureError(f"{scale} and {values} differ in length: {len(t)} != {len(v)}")
    if len(t) < minimum:
        raise MeasureError(f"too few points: {len(t)} < {minimum}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{scale} is not strictly increasing")
    return t, v


def covered(t, low, high):
    # the record must span [low, high]
    slack = 1e-9 * (t[-1] - t[0])
    if low < t[0] - slack or high > t[-1] + slack:
        raise MeasureError(f"window [{low:g}, {high:g}] not inside record [{t[0]:g}, {t[-1]:g}]")
