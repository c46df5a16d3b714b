# ------------------------------------------------------------------------------
# fits.py: block figures for the behavioural model
# ------------------------------------------------------------------------------
import numpy as np
from scipy.optimize import curve_fit, nnls

from dowsefe import MeasureError
from dowsefe.checks import number, positive, trace

FIT_RESIDUAL = 0.02


def _fitted(model, x, y, guess, what, bounds=(-np.inf, np.inf)):
    # least squares with a residual check against the span of the data
    try:
        values, _ = curve_fit(model, x, y, p0=guess, bounds=bounds, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"{what}: fit failed ({error})") from error
    span = float(np.ptp(y))
    if span <= 0:
        raise MeasureError(f"{what}: the data are flat")
    residual = float(np.sqrt(np.mean((model(x, *values) - y)**2)))
    if residual > FIT_RESIDUAL * span:
        raise MeasureError(f"{what}: fit residual {residual:.3g} is over {FIT_RESIDUAL:.0%} of the span {span:.3g}")
    return values


def _tanh(x, offset, amplitude, centre, scale):
    return offset + amplitude * np.tanh((x - centre) / scale)


def tanh_fit(x, current):
    """Fit current = offset + amplitude tanh((x - centre) / scale); amplitude and scale > 0."""
    x, current = trace(x, current, 8, "x", "current")
    if np.ptp(current) <= 0:
        raise MeasureError("tanh fit: the current does not change")
    slope = np.gradient(current, x)
    steepest = int(np.argmax(np.abs(slope)))
    if slope[steepest] <= 0:
        raise MeasureError("tanh fit: the current falls with x")
    # fitted in units of the current's span
    unit = float(np.ptp(current))
    y = current / unit
    amplitude = 0.5 * np.ptp(y)
    guess = [0.5 * (y.max() + y.min()), amplitude, x[steepest], amplitude * unit / slope[steepest]]
    bounds = ([-np.inf, 0, x[0], 0], [np.inf, np.inf, x[-1], np.ptp(x)])
    offset, amplitude, centre, scale = _fitted(_tanh, x, y, guess, "tanh fit", bounds)
    offset, amplitude = offset * unit, amplitude * unit
    return float(offset), float(amplitude), float(centre), float(scale)


def scaled_copy(x, current, centre, scale):
    """Least-squares (gain, offset) of current = gain tanh((x - centre) / scale) + offset."""
    x, current = trace(x, current, 8, "x", "current")
    scale = positive(scale, "scale")
    basis = np.column_stack([np.tanh((x - number(centre, "centre")) / scale), np.ones_like(x)])
    (gain, offset), *_ = np.linalg.lstsq(basis, current, rcond=None)
    if np.sqrt(np.mean((basis @ [gain, offset] - current)**2)) > FIT_RESIDUAL * np.ptp(current):
        raise MeasureError("scaled copy: the current is not a scaled copy of the pair's")
    return float(gain), float(offset)


def _decay(t, amplitude, tau, offset):
    return offset + amplitude * np.exp(-t / tau)


def decay_fit(t, v, t0):
    """Fit v = offset + amplitude exp(-(t - t0) / tau) for t >= t0: (amplitude at t0, tau, offset)."""
    t, v = trace(t, v)
    t0 = number(t0, "t0")
    inside = t >= t0
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"decay fit: fewer than 8 samples after {t0:g}")
    t, v = t[inside] - t0, v[inside]
    # fitted on the unit scale of the data, which may be nA or mV
    span = float(np.ptp(v))
    if span <= 0:
        raise MeasureError("decay fit: the data are flat")
    y = (v - v[-1]) / span
    guess = [y[0], max(t[-1] / 3, 1e-12), 0.0]
    amplitude, tau, offset = _fitted(_decay, t / t[-1], y, [guess[0], guess[1] / t[-1], 0.0], "decay fit",
                                     ([-np.inf, 0, -np.inf], np.inf))
    if tau > 10:
        raise MeasureError(f"decay fit: tau {tau * t[-1]:.3g} s is far beyond the {t[-1]:.3g} s fitted")
    return float(amplitude * span), float(tau * t[-1]), float(offset * span + v[-1])


def _crrc(t, area, tau1, tau2, delay):
    # step response of s A / ((1 + s tau1)(1 + s tau2)), A = C1 R2, from t = delay
    s = np.maximum(t - delay, 0)
    if abs(tau1 - tau2) < 1e-6 * tau1:
        return area * s / tau1**2 * np.exp(-s / tau1)
    return area * (np.exp(-s / tau1) - np.exp(-s / tau2)) / (tau1 - tau2)


def crrc_fit(t, v, t0, step):
    """Shaper step response: (C1 R2, tau1, tau2, delay) from v's change after a step at t0.

    v is the output less its rest; the shaper inverts, so a positive step gives
    a negative pulse and the fitted C1 R2 is positive. tau1 <= tau2.
    """
    t, v = trace(t, v)
    t0, step = number(t0, "t0"), number(step, "step")
    if step == 0:
        raise MeasureError("crrc fit: zero step")
    inside = t >= t0
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"crrc fit: fewer than 20 samples after {t0:g}")
    t, y = t[inside] - t0, -v[inside] / step
    top = int(np.argmax(y))
    if y[top] <= 0 or top == 0:
        raise MeasureError("crrc fit: no pulse of the shaper's polarity")
    tau = t[top]
    guess = [y[top] * tau * np.e, 0.8 * tau, 1.2 * tau, 0.0]
    bounds = ([0, tau / 20, tau / 20, -tau / 10], [np.inf, 20 * tau, 20 * tau, tau / 2])
    area, tau1, tau2, delay = _fitted(_crrc, t, y, guess, "crrc fit", bounds)
    return float(area), float(min(tau1, tau2)), float(max(tau1, tau2)), float(delay)


def rise_time(t, v, t0, low=0.1, high=0.9):
    """Time from low to high of the step of v after t0 (rest before t0, top after)."""
    t, v = trace(t, v)
    t0 = number(t0, "t0")
    before, after = v[t < t0], v[t >= t0]
    if len(before) < 3 or len(after) < 3:
        raise MeasureError("rise time: too few samples around the step")
    rest = float(np.mean(before[-max(3, len(before) // 4):]))
    top = int(np.argmax(np.abs(after - rest)))
    height = after[top] - rest
    if height == 0:
        raise MeasureError("rise time: no step")
    times = t[t >= t0][:top + 1]
    share = (after[:top + 1] - rest) / height
    if share[0] > low:
        raise MeasureError("rise time: the step starts before t0 or is not sampled")
    crossed = [float(np.interp(level, np.maximum.accumulate(share), times)) for level in (low, high)]
    return crossed[1] - crossed[0]


def _lowpass(t, u, tau):
    # first-order low-pass of the samples u, exact for u held between samples
    y = np.empty_like(u)
    y[0] = u[0]
    weights = 1 - np.exp(-np.diff(t) / tau)
    for index, weight in enumerate(weights, start=1):
        y[index] = y[index - 1] + weight * (u[index - 1] - y[index - 1])
    return y


def lowpass_fit(t, source, follower):
    """(gain, tau) of follower = gain x (first-order low-pass of source); both are changes from rest."""
    t, source = trace(t, source, 20, "t", "source")
    _, follower = trace(t, follower, 20, "t", "follower")
    if np.ptp(source) <= 0:
        raise MeasureError("low-pass fit: the source does not move")
    step = float(np.median(np.diff(t)))

    def model(_, gain, tau):
        return gain * _lowpass(t, source, tau)

    guess = [float(np.ptp(follower) / np.ptp(source)), 10 * step]
    gain, tau = _fitted(model, t, follower, guess, "low-pass fit", ([-np.inf, step / 10], [np.inf, np.ptp(t)]))
    return float(gain), float(tau)


def basis_fit(frequency, density, bases, low, high):
    """Non-negative weights k_n of bases b_n(f) whose sum fits density**2 over [low, high].

    The error is weighted relative to the power. Returns the weights and the
    largest relative error of the fitted power in the band.
    """
    frequency, density = trace(frequency, density, 8, "frequency", "density")
    if np.any(frequency <= 0) or np.any(density < 0):
        raise MeasureError("noise fit: frequency must be > 0 and density >= 0")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2 * len(bases):
        raise MeasureError(f"noise fit: too few points in [{low:g}, {high:g}] Hz")
    f, power = frequency[inside], density[inside]**2
    if np.any(power <= 0):
        raise MeasureError("noise fit: zero density in the band")
    columns = np.column_stack([np.asarray(base(f), dtype=float) / power for base in bases])
    if not np.all(np.isfinite(columns)):
        raise MeasureError("noise fit: a basis is not finite in the band")
    norms = np.linalg.norm(columns, axis=0)
    if np.any(norms == 0):
        raise MeasureError("noise fit: a basis is zero in the band")
    terms, _ = nnls(columns / norms, np.ones_like(f))
    terms = terms / norms
    error = float(np.max(np.abs(columns @ terms - 1)))
    return [float(term) for term in terms], error


def power_law_fit(frequency, density, exponents, low, high):
    """Non-negative terms k_n f**n whose sum fits density**2 over [low, high]."""
    return basis_fit(frequency, density, [lambda f, n=n: f**n for n in exponents], low, high)


def agree_pct(model, transistor):
    """Difference of the model's figure from the transistors', in % of the latter."""
    transistor = number(transistor, "transistor")
    if transistor == 0:
        raise MeasureError("agreement: the transistor figure is zero")
    return float(100 * abs(number(model, "model") - transistor) / abs(transistor))
