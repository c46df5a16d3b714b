# ------------------------------------------------------------------------------
# rate.py: random arrivals, their pulses and rate thresholds
# ------------------------------------------------------------------------------
"""Count-rate measurements.

Charges arrive at seeded Poisson times. Each arrival's level is the output at
the instant the charge arrives; its height is the extremum within a window
after it, from that level. An arrival is isolated when no other charge comes
within a span before it or within the peak window after it; only isolated
arrivals are averaged, so pile-up is left out and counted. The zero-rate
values come from a lone reference charge at rest.
"""
import math

import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import covered, number, positive, sign, trace, vector
from dowsefe.pulse import peak


# ---- arrivals -------------------------------------------------------------------
def arrivals(rate, count, seed, start):
    """Times of count Poisson arrivals at mean rate (Hz), the first one gap after start."""
    rate, start = positive(rate, "rate"), number(start, "start")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasureError(f"count must be a positive whole number, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise MeasureError(f"seed must be a whole number, got {seed!r}")
    gaps = np.random.default_rng(int(seed)).exponential(1.0, int(count)) / rate
    return start + np.cumsum(gaps)


def charge_current(times, charges, width, edge, marks=()):
    """Knots (s) and current (A) of a piecewise-linear charge train.

    Each charge is a trapezoid of the given rise and fall (edge) whose area is
    the charge and which ends width + edge after it starts, as the sensor's
    pulses do; charges that overlap add. marks are more knots, where the
    current is whatever the charges give, to place time points; a mark closer
    than a hundredth of edge to another knot is dropped, so that no two knots
    crowd the simulator's time step.
    """
    times, charges = vector(times, "times"), vector(charges, "charges")
    marks = vector(list(marks), "marks")
    width, edge = positive(width, "width"), positive(edge, "edge")
    if len(times) == 0 or len(times) != len(charges):
        raise MeasureError(f"{len(times)} times and {len(charges)} charges: need as many of each, at least one")
    if np.any(charges <= 0):
        raise MeasureError("every charge must be > 0")
    if edge >= width:
        raise MeasureError(f"edge {edge:g} must be shorter than width {width:g}")
    corners = np.unique(np.concatenate([times, times + edge, times + width, times + width + edge]))
    knots = np.unique(np.concatenate([corners, spaced(marks, corners, edge / 100)]))
    current = np.zeros_like(knots)
    for start, charge in zip(times, charges):
        shape = np.interp(knots, [start, start + edge, start + width, start + width + edge], [0, 1, 1, 0],
                          left=0.0, right=0.0)
        current += charge / width * shape
    return knots, current


def spaced(marks, corners, gap):
    # marks at least gap from every corner and from the mark kept before them
    kept, marks = [], np.sort(marks)
    for mark in marks:
        place = np.searchsorted(corners, mark)
        near = [corners[index] for index in (place - 1, place) if 0 <= index < len(corners)]
        if all(abs(mark - other) >= gap for other in near) and (not kept or mark - kept[-1] >= gap):
            kept.append(mark)
    return np.array(kept)


# ---- pulses among random arrivals ----------------------------------------------
def isolated(times, before, after):
    """True for each arrival with no other arrival less than before ahead of it or less than after behind it."""
    times = vector(times, "times")
    before, after = positive(before, "before"), positive(after, "after")
    if len(times) == 0:
        raise MeasureError("no arrivals")
    if np.any(np.diff(times) < 0):
        raise MeasureError("arrivals not in time order")
    ahead = np.diff(np.concatenate([[-math.inf], times]))
    behind = np.diff(np.concatenate([times, [math.inf]]))
    return (ahead >= before) & (behind >= after)


def levels_and_heights(t, v, times, window, polarity):
    """Level of v at each arrival (interpolated) and the height of its extremum within window, from that level."""
    t, v = trace(t, v)
    times = vector(times, "times")
    window, polarity = positive(window, "window"), sign(polarity)
    if len(times) == 0:
        raise MeasureError("no arrivals")
    covered(t, float(times.min()), float(times.max()) + window)
    levels = np.interp(times, t, v)
    heights = np.array([peak(t, v, start, start + window, level, polarity)[0] for start, level in zip(times, levels)])
    return levels, heights


def rate_figures(t, v, reference, times, skip, before, window, polarity, minimum=5):
    """Gain change and baseline shift of the isolated arrivals after the first skip, against a lone reference.

    reference: time of a lone charge at rest, before the arrivals; its height
    and level are the zero-rate values. Returns a dict: reference height and
    level, counts, gain_change_pct (mean height over the reference height, less
    one) and baseline_shift_pct (mean level less the reference level, in the
    pulses' direction, in % of the reference height).
    """
    times = vector(times, "times")
    reference = number(reference, "reference")
    before, window, polarity = positive(before, "before"), positive(window, "window"), sign(polarity)
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or not 0 <= skip < len(times):
        raise MeasureError(f"skip must be a whole number below the {len(times)} arrivals, got {skip!r}")
    if len(times) == 0 or reference + before > times[0]:
        raise MeasureError("the reference charge must come at least the isolation span before the arrivals")
    every = np.concatenate([[reference], times])
    alone = isolated(every, before, window)
    if not alone[0]:
        raise MeasureError("the reference charge is not alone")
    levels, heights = levels_and_heights(t, v, every, window, polarity)
    base, height = levels[0], heights[0]
    if not height > 0:
        raise MeasureError(f"the reference pulse has height {height:.4g}: wrong polarity or no pulse")
    kept = alone[1:].copy()
    kept[:skip] = False
    measured = len(times) - skip
    if np.count_nonzero(kept) < minimum:
        raise MeasureError(f"{np.count_nonzero(kept)} isolated arrivals of {measured}, need at least {minimum}")
    gain = float(np.mean(heights[1:][kept]) / height)
    shift = float(polarity * np.mean(levels[1:][kept] - base) / height)
    return {"reference_height": float(height), "reference_level": float(base), "measured": measured,
            "isolated": int(np.count_nonzero(kept)), "gain_change_pct": 100 * (gain - 1),
            "baseline_shift_pct": 100 * shift}


# ---- thresholds -----------------------------------------------------------------
def reached_rate(rates, changes, level):
    """Lowest rate at which |change| reaches level, linear in log rate between the rates around it.

    Returns (rate, how): how is "between" (interpolated), "lowest" (already
    reached at the lowest rate, which is then an upper bound) or "not reached"
    (rate None).
    """
    rates, changes = vector(rates, "rates"), vector(changes, "changes")
    level = positive(level, "level")
    if len(rates) < 2 or len(rates) != len(changes):
        raise MeasureError(f"{len(rates)} rates and {len(changes)} changes: need as many of each, at least two")
    if np.any(rates <= 0) or np.any(np.diff(rates) <= 0):
        raise MeasureError("rates must be positive and increasing")
    size = np.abs(changes)
    over = np.flatnonzero(size >= level)
    if len(over) == 0:
        return None, "not reached"
    first = int(over[0])
    if first == 0:
        return float(rates[0]), "lowest"
    low, high = size[first - 1], size[first]
    fraction = (level - low) / (high - low)
    logs = np.log(rates[first - 1:first + 1])
    return float(np.exp(logs[0] + fraction * (logs[1] - logs[0]))), "between"
