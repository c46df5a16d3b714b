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


def doublet(frequency, ratio, low, high):
    """Time constants (tau_zero, tau_pole) of ratio = (1 + s tau_zero) / (1 + s tau_pole).

    ratio is v(pg)/v(pre_hi): tau_zero = R CA, tau_pole = R (CA + CB + gates).
    Each frequency in [low, high] gives both from its complex value; the
    medians are returned, and a spread over 5% means the ratio is not that
    doublet (a switch on, another path), which fails.
    """
    frequency, ratio = trace(frequency, ratio, 2, "frequency", "ratio", complex)
    low, high = positive(low, "low"), positive(high, "high")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"fewer than three points from {low:g} to {high:g} Hz")
    omega = 2 * np.pi * frequency[band]
    h = ratio[band]
    if np.any(np.abs(h.imag) < 1e-9):
        raise MeasureError("the ratio has no phase in the band: no doublet to read")
    # h (1 + j w tp) = 1 + j w tz, real and imaginary parts
    tau_pole = (h.real - 1) / (omega * h.imag)
    tau_zero = h.imag / omega + tau_pole * h.real
    if np.any(tau_pole <= 0) or np.any(tau_zero <= 0) or np.any(tau_zero >= tau_pole):
        raise MeasureError("the ratio is not a lagging doublet (zero above its pole)")
    zero, pole = float(np.median(tau_zero)), float(np.median(tau_pole))
    spread = max(np.ptp(tau_zero) / zero, np.ptp(tau_pole) / pole)
    if spread > 0.05:
        raise MeasureError(f"the time constants spread by {spread * 100:.1f}% over the band")
    return zero, pole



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
