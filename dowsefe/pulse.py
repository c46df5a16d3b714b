# ------------------------------------------------------------------------------
# pulse.py: pulse height, baseline, recovery and events
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import covered, number, positive, sign, trace


def baseline(t, v, t0, span):
    """Mean of v over [t0 - span, t0)."""
    t, v = trace(t, v)
    t0, span = number(t0, "t0"), positive(span, "span")
    covered(t, t0 - span, t0)
    inside = (t >= t0 - span) & (t < t0)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples in baseline window before {t0:g}")
    return float(np.mean(v[inside]))


def peak(t, v, t0, t1, base, polarity):
    """Extremum in polarity's direction in [t0, t1]: (height, t_peak)."""
    t, v = trace(t, v)
    t0, t1, base = number(t0, "t0"), number(t1, "t1"), number(base, "base")
    polarity = sign(polarity)
    if t1 <= t0:
        raise MeasureError(f"empty peak window [{t0:g}, {t1:g}]")
    covered(t, t0, t1)
    index = np.flatnonzero((t >= t0) & (t <= t1))
    if len(index) < 3:
        raise MeasureError(f"fewer than 3 samples in peak window [{t0:g}, {t1:g}]")
    times, values = t[index], polarity * v[index]
    best = int(np.argmax(values))
    t_peak, v_peak = times[best], values[best]
    if 0 < best < len(index) - 1:
        t_peak, v_peak = vertex(times[best - 1:best + 2], values[best - 1:best + 2])
    return float(v_peak - polarity * base), float(t_peak)


def vertex(times, values):
    # parabola through three points; top if it opens downward
    before, after = times[0] - times[1], times[2] - times[1]
    rise_before, rise_after = values[0] - values[1], values[2] - values[1]
    curve = (rise_after / after - rise_before / before) / (after - before)
    slope = rise_after / after - curve * after
    if curve >= 0:
        return times[1], values[1]
    shift = min(max(-slope / (2 * curve), before), after)
    return times[1] + shift, values[1] + slope * shift + curve * shift**2


def last_crossing(t, v, center, band):
    # time v last re-enters [center - band, center + band]; None if it never leaves
    outside = np.flatnonzero(np.abs(v - center) > band)
    if len(outside) == 0:
        return None
    last = outside[-1]
    edge = center + band * np.sign(v[last] - center)
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last])


def window(t, v, low, high, what):
    # samples of [low, high], which must lie inside the record and hold at least one
    if high <= low:
        raise MeasureError(f"empty {what} window [{low:g}, {high:g}]")
    covered(t, low, high)
    inside = (t >= low) & (t <= high)
    if not np.any(inside):
        raise MeasureError(f"no samples in [{low:g}, {high:g}]")
    return t[inside], v[inside]


def recovery_time(t, v, t0, base, band, t_end):
    """Time from t0 until v is last outside base +- band in [t0, t_end]: (seconds, recovered)."""
    t, v = trace(t, v)
    t0, base, band, t_end = number(t0, "t0"), number(base, "base"), positive(band, "band"), number(t_end, "t_end")
    t, v = window(t, v, t0, t_end, "recovery")
    if abs(v[-1] - base) > band:
        return t_end - t0, False
    crossing = last_crossing(t, v, base, band)
    return (0.0 if crossing is None else float(crossing - t0)), True


def residual_pct(t, v, t0, base, full_scale, start, stop):
    """Largest |v - base| over [t0 + start, t0 + stop], in percent of full_scale."""
    t, v = trace(t, v)
    t0, base = number(t0, "t0"), number(base, "base")
    full_scale = positive(full_scale, "full_scale")
    low, high = t0 + number(start, "start"), t0 + number(stop, "stop")
    _, v = window(t, v, low, high, "residual")
    return float(100 * np.max(np.abs(v - base)) / full_scale)


def count_events(t, v, events, gain_v_per_coulomb, polarity, full_scale, span):
    """Count events whose pulse has the right polarity, height, timing and return to baseline.

    events: (t_start, charge_coulomb) in time order. Returns (count, details).
    """
    t, v = trace(t, v)
    gain = positive(gain_v_per_coulomb, "gain_v_per_coulomb")
    polarity = sign(polarity)
    band = 0.02 * positive(full_scale, "full_scale")
    try:
        events = [(number(start, "t_start"), positive(charge, "charge")) for start, charge in events]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"events must be (t_start, charge) pairs: {error}") from error
    if not events:
        raise MeasureError("no events")
    starts = [start for start, _ in events] + [t[-1]]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("events not in time order inside the record")

    count, details = 0, []
    for (start, charge), end in zip(events, starts[1:]):
        base = baseline(t, v, start, span)
        height, t_peak = peak(t, v, start, end, base, polarity)
        _, back = recovery_time(t, v, start, base, band, end)
        expected = gain * charge
        after = t_peak - start
        counted = height > 0 and abs(height - expected) <= 0.3 * expected and 0.5e-6 <= after <= 2e-6 and back
        count += counted
        details.append({"height": height, "t_peak_after_start": after, "back": back, "counted": counted})
    return count, details


def return_time(t, v, t0, base, band, skip=(), shown=0.0):
    """Time from t0 until v is last outside base +- band, leaving out the windows in skip.

    skip: (start, stop) windows, such as probe charges, not judged. The record
    must end inside the band, at least `shown` after the return; otherwise the
    return is not shown and MeasureError is raised.
    """
    t, v = trace(t, v)
    t0, base, band, shown = number(t0, "t0"), number(base, "base"), positive(band, "band"), number(shown, "shown")
    judged = t >= t0
    for start, stop in skip:
        judged &= ~((t >= number(start, "skip start")) & (t <= number(stop, "skip stop")))
    if t0 < t[0] or np.count_nonzero(judged) < 2:
        raise MeasureError(f"record does not cover {t0:g}")
    outside = np.flatnonzero(judged & (np.abs(v - base) > band))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"not back within {band * 1e3:.3g} mV of {base:.4g} V by the end of the record")
    edge = base + band * np.sign(v[last] - base)
    crossing = t[last] + (v[last] - edge) / (v[last] - v[last + 1]) * (t[last + 1] - t[last])
    if t[-1] - crossing < shown:
        raise MeasureError(f"back at {crossing:g} s, only {t[-1] - crossing:.3g} s before the end of the record; "
                           f"{shown:g} s needed to show the return")
    return float(crossing - t0)
