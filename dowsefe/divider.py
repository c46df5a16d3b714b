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


def scaled_doublet(frequency, ratio, low, high, rounds=3):
    """(k, tau_zero, tau_pole) of ratio = k (1 + s tau_zero) / (1 + s tau_pole).

    k under 1 is pg's loss to nodes other than pre_hi (leakage to vss). It is
    read at the lowest frequency, where the doublet itself is taken out, and
    the time constants are read from the ratio divided by k; a few rounds
    settle both, since each corrects the other.
    """
    frequency, ratio = trace(frequency, ratio, 2, "frequency", "ratio", complex)
    lowest = int(np.argmin(frequency))
    if frequency[lowest] >= low:
        raise MeasureError(f"no frequency under the band's {low:g} Hz to read the DC ratio")
    s = 2j * np.pi * frequency[lowest]
    scale = abs(ratio[lowest])
    for _ in range(rounds):
        tau_zero, tau_pole = doublet(frequency, ratio / scale, low, high)
        scale = abs(ratio[lowest]) / abs((1 + s * tau_zero) / (1 + s * tau_pole))
    return float(scale), tau_zero, tau_pole
