# ------------------------------------------------------------------------------
# divider.py: the feedback's gate divider and its start-up clamp
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import number, positive, trace


def release_time(t, clamp, start, end, level):
    """Time after start at which clamp last falls through level before end.

    The clamp must be above level somewhere after start and below it at end.
    """
    t, clamp = trace(t, clamp, values="clamp")
    start, end, level = number(start, "start"), number(end, "end"), number(level, "level")
    inside = (t >= start) & (t <= end)
    if start < t[0] or end > t[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError(f"record does not cover {start:g} to {end:g}")
    t, clamp = t[inside], clamp[inside]
    high = np.flatnonzero(clamp > level)
    if len(high) == 0:
        raise MeasureError(f"the clamp never rises above {level:g} V after {start:g} s")
    last = high[-1]
    if last == len(t) - 1:
        raise MeasureError(f"the clamp is still above {level:g} V at {end:g} s")
    # linear crossing between the last sample above and the first below
    weight = (clamp[last] - level) / (clamp[last] - clamp[last + 1])
    return float(t[last] + weight * (t[last + 1] - t[last]) - start)


# the largest misfit, relative to the ratio, that still reads as one doublet
DOUBLET_MISFIT = 0.01


def scaled_doublet(frequency, ratio, low, high):
    """(k, tau_zero, tau_pole) of ratio = k (1 + s tau_zero) / (1 + s tau_pole).

    k under 1 is pg's loss to nodes other than pre_hi (leakage to vss). The
    three are one least-squares fit of ratio (1 + s tau_pole) = k + s k tau_zero
    over every frequency up to high, which must reach under low for k. A fit
    that misses any point by more than 1% of the ratio is not that doublet (a
    switch on, another path), which fails.
    """
    frequency, ratio = trace(frequency, ratio, 2, "frequency", "ratio", complex)
    low, high = positive(low, "low"), positive(high, "high")
    band = frequency <= high
    if np.count_nonzero(band) < 5 or np.min(frequency) >= low:
        raise MeasureError(f"need five points up to {high:g} Hz, one of them under {low:g} Hz")
    s, h = 2j * np.pi * frequency[band], ratio[band]
    # h = a + s b - s h c, with a = k, b = k tau_zero, c = tau_pole
    columns = np.stack([np.ones_like(h), s, -s * h], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([h.real, h.imag])
    (a, b, c), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if a <= 0 or c <= 0 or b <= 0 or b / a >= c:
        raise MeasureError("the ratio is not a lagging doublet (zero above its pole)")
    fit = (a + s * b) / (1 + s * c)
    misfit = float(np.max(np.abs(fit - h) / np.abs(h)))
    if misfit > DOUBLET_MISFIT:
        raise MeasureError(f"the doublet misses the ratio by {misfit * 100:.2f}%")
    return float(a), float(b / a), float(c)


def capacitance(frequency, current):
    """C of a capacitor driven by 1 V in an .ac, from the current through its source: -Im(I)/w.

    The source's current flows into its + node, so a capacitor gives -j w C.
    C must be positive and the same within 1% at every frequency.
    """
    frequency, current = trace(frequency, current, 2, "frequency", "current", complex)
    if np.any(frequency <= 0):
        raise MeasureError("capacitance: frequencies must be above zero")
    values = -current.imag / (2 * np.pi * frequency)
    value = float(np.median(values))
    if value <= 0:
        raise MeasureError(f"capacitance reads {value:.4g} F")
    if np.ptp(values) > 0.01 * value:
        raise MeasureError(f"capacitance spreads by {np.ptp(values) / value * 100:.1f}% over the sweep")
    return value


# the doublet is read where |ratio| is inside its fall by this share at both ends
INNER = 0.05
# and the fall ends flat: its last two points within this share of the fall
FLAT_TOP = 0.01


def transition(frequency, ratio):
    """(low, high): the band over which |ratio| falls from 1 to its level at the top frequency.

    ratio is v(pg)/v(pre_hi) from the lowest frequency up; it must start at 1,
    fall by at least a tenth and end flat, or the sweep misses the divider.
    """
    frequency, ratio = trace(frequency, ratio, 8, "frequency", "ratio", complex)
    size = np.abs(ratio)
    top = float(size[-1])
    fall = 1 - top
    if abs(size[0] - 1) > INNER * max(fall, 0.1):
        raise MeasureError(f"the ratio starts at {size[0]:.4g}, not 1: pg is not held to pre_hi at DC")
    if fall < 0.1:
        raise MeasureError(f"the ratio falls only to {top:.4g}: no divider in the sweep")
    if abs(size[-2] - top) > FLAT_TOP * fall:
        raise MeasureError("the ratio still falls at the top frequency: the sweep ends inside the divider")
    band = (size < 1 - INNER * fall) & (size > top + INNER * fall)
    if np.count_nonzero(band) < 3:
        raise MeasureError("fewer than three points inside the ratio's fall")
    return float(frequency[band][0]), float(frequency[band][-1])


def gate_divider(frequency, ratio, ca, cb):
    """The pair gate's divider from the .ac of v(pg)/v(pre_hi) and the capacitors CA and CB.

    With pg's resistor R to pre_hi, CA from pre_hi to pg and C = CA + CB +
    c_gate from pg to ground, the ratio is (1 + s R CA) / (1 + s R C): R is
    tau_zero / CA, c_gate what C holds besides CA and CB (the gates on pg and
    the resistor's and clamp's own), k_pg = CA / C its fast share of pre_hi
    and tau_pg = R C its return. Returns a dict of these.
    """
    ca, cb = positive(ca, "ca"), positive(cb, "cb")
    low, high = transition(frequency, ratio)
    _, tau_zero, tau_pole = scaled_doublet(frequency, ratio, low, high)
    r_pg = tau_zero / ca
    total = tau_pole / r_pg
    c_gate = total - ca - cb
    if c_gate < 0:
        raise MeasureError(f"pg's capacitance {total:.4g} F reads below CA + CB ({ca + cb:.4g} F)")
    return {"ca": ca, "cb": cb, "c_gate": c_gate, "r_pg": r_pg, "k_pg": ca / total, "tau_pg": tau_pole,
            "band": (low, high)}
