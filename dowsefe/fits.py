# ------------------------------------------------------------------------------
# fits.py: block figures for the behavioural model
# ------------------------------------------------------------------------------
import numpy as np
from scipy.optimize import curve_fit, nnls

from dowsefe import MeasureError
from dowsefe.checks import number, positive, trace, vector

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


def _band(frequency, values, low, high, what, count=3):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.shape != values.shape or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: frequency and values must be finite and of one length")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < count:
        raise MeasureError(f"{what}: fewer than {count} points in [{low:g}, {high:g}] Hz")
    return frequency[inside], values[inside]


def admittance_rc(frequency, admittance, low, high, spread=0.05, conductance=True):
    """(conductance, capacitance) of Y = G + j w C over [low, high]; each must hold within spread.

    With conductance False, G is the median and is not held to one value.
    """
    check = conductance
    f, y = _band(frequency, admittance, low, high, "RC fit")
    conductance, capacitance = y.real, y.imag / (2 * np.pi * f)
    c = float(np.median(capacitance))
    if c <= 0:
        raise MeasureError(f"RC fit: the capacitance reads {c:.4g} F")
    if np.ptp(capacitance) > spread * c:
        raise MeasureError(f"RC fit: the capacitance moves by {np.ptp(capacitance) / c:.1%} over the band")
    g = float(np.median(conductance))
    if check and (g < 0 or np.ptp(conductance) > spread * max(abs(g), 1e-30)):
        raise MeasureError(f"RC fit: the conductance is not one positive value over the band ({g:.4g} S)")
    return g, c


def flat_gain(frequency, gain, low, high, spread=0.02):
    """|gain| over [low, high], which must hold within spread."""
    f, g = _band(frequency, gain, low, high, "flat gain")
    size = np.abs(g)
    value = float(np.median(size))
    if value <= 0 or np.ptp(size) > spread * value:
        raise MeasureError(f"flat gain: |gain| moves by {np.ptp(size) / max(value, 1e-30):.1%} over the band")
    return value


# a transfer whose size stays within this share of its lowest-frequency value has no divider
DIVIDER_FLAT = 0.02


def _divider(omega, share, tau):
    return np.sqrt((1 + (share * omega * tau)**2) / (1 + (omega * tau)**2))


def divider_fit(frequency, transfer):
    """(share, tau) of a capacitive divider that returns to unity through a resistor.

    transfer is the pair's current over pre_hi from the lowest frequency up;
    its size over that at the lowest frequency is |1 + j k w tau| / |1 + j w tau|.
    A transfer flat within DIVIDER_FLAT gives (1, None): no divider.
    """
    frequency, transfer = trace(frequency, np.abs(np.asarray(transfer, dtype=complex)), 8, "frequency", "transfer")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("divider fit: frequencies must rise from above zero")
    if transfer[0] <= 0:
        raise MeasureError("divider fit: no transfer at the lowest frequency")
    ratio = transfer / transfer[0]
    if np.all(np.abs(ratio - 1) <= DIVIDER_FLAT):
        return 1.0, None
    if ratio[-1] >= 1:
        raise MeasureError("divider fit: the transfer rises with frequency")
    omega = 2 * np.pi * frequency
    # the corner is where the size is halfway, in log, to its high-frequency end
    middle = np.sqrt(ratio[-1])
    corner = float(omega[int(np.argmin(np.abs(ratio - middle)))])
    guess = [float(ratio[-1]), 1 / (corner * np.sqrt(max(ratio[-1], 1e-3)))]
    share, tau = _fitted(_divider, omega, ratio, guess, "divider fit", ([1e-4, 0], [1, np.inf]))
    return float(share), float(tau)


def _mirror(s, offset, amplitude, tau, share, tau_pg):
    # the in-side current after a step of pre_hi: the pair's own current and the
    # mirror's low-passed copy, both seen through the gate divider
    gate = 1 - (1 - share) * np.exp(-s / tau_pg)
    if abs(tau_pg - tau) < 1e-9 * tau_pg:
        tau_pg = tau * (1 + 1e-6)
    mirrored = (1 - np.exp(-s / tau) - (1 - share) * tau_pg / (tau_pg - tau) * (np.exp(-s / tau_pg) - np.exp(-s / tau)))
    return offset + amplitude * (gate + mirrored)


def mirror_fit(t, current, t_step, t_from, share=1.0, tau_pg=None):
    """The leakage mirror's time constant from the in-side current after a step of pre_hi at t_step.

    Fitted from t_from on. With no divider (share 1) this is the decay fitted
    from t_from; with one, the gate's return through tau_pg is part of the fit.
    """
    if share >= 1:
        _, tau, _ = decay_fit(t, current, t_from)
        return tau
    t, current = trace(t, current)
    tau_pg = positive(tau_pg, "tau_pg")
    inside = t >= number(t_from, "t_from")
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"mirror fit: fewer than 8 samples after {t_from:g}")
    s, y = t[inside] - number(t_step, "t_step"), current[inside]
    span = float(np.ptp(y))
    if span <= 0:
        raise MeasureError("mirror fit: the current is flat")
    unit = float(s[-1])
    # from a third of the span, as decay_fit starts: with the gate's slow
    # return in it the current is no single exponential, so no decay's
    # residual is asked of the guess (at ff_rc_high it missed by 2.3%)
    guess = unit / 3

    def model(x, offset, amplitude, tau):
        return _mirror(x * unit, offset, amplitude, tau * unit, share, tau_pg)

    first = (y[0] - y[-1]) / span
    values = _fitted(model, s / unit, (y - y[-1]) / span, [0.0, -first, guess / unit], "mirror fit",
                     ([-np.inf, -np.inf, 1e-6], [np.inf, np.inf, 100]))
    return float(values[2] * unit)


# relative rms residual allowed in a large-signal gain fit
GAIN_FIT_RESIDUAL = 2e-3


def gain_polynomial(multiples, responses):
    """(c0, r1, r2) of responses / multiples = c0 (1 + r1 m + r2 m**2).

    multiples are the input's sizes in units of the first, responses the
    signed outputs. For y = x (1 + b1 x + b2 x**2) with x = m x1, c0 is x1's
    output, b1 = r1 / x1 and b2 = r2 / x1**2.
    """
    m, y = vector(multiples, "multiples"), vector(responses, "responses")
    if len(m) != len(y) or len(m) < 3:
        raise MeasureError("gain fit: sizes and responses must pair up, three at least")
    if np.any(m <= 0) or len(np.unique(m)) < 3:
        raise MeasureError("gain fit: at least three different positive sizes are needed")
    if not (np.all(y > 0) or np.all(y < 0)):
        raise MeasureError("gain fit: the responses do not share one sign")
    c2, c1, c0 = np.polyfit(m, y / m, 2)
    if np.sqrt(np.mean((np.polyval([c2, c1, c0], m) - y / m)**2)) > GAIN_FIT_RESIDUAL * abs(c0):
        raise MeasureError("gain fit: the gain is not a quadratic in the size")
    return float(c0), float(c1 / c0), float(c2 / c0)


def shaper_transfer(c1, tau1, tau2, k_sh, gbw, c_ota=1e-12, gain=1e4):
    """sho over pre of the model's shaper: C1 and R1 into an OTA of one pole with R2 // C2 back."""
    from scipy import signal
    poly = np.polynomial.polynomial
    r1, r2 = tau1 / c1, k_sh * tau2 / c1
    c2 = tau2 / r2
    gm = 2 * np.pi * gbw * c_ota
    y1, y2, yc = [1 / r1], [1 / r2, c2], [0, c1]
    load, back = [1 / r2 + gm / gain, c2 + c_ota], [1 / r2 - gm, c2]
    numerator = poly.polymul(poly.polymul(y1, yc), back)
    through = poly.polysub(poly.polymul(poly.polyadd(yc, y1), poly.polyadd(y1, y2)), poly.polymul(y1, y1))
    denominator = poly.polysub(poly.polymul(load, through), poly.polymul(poly.polymul(poly.polyadd(yc, y1), y2), back))
    return signal.lti(numerator[::-1], denominator[::-1])


def shaper_fit(t, v, t0, step, c1, guess, c_ota=1e-12, gain=1e4):
    """(tau1, tau2, k_sh, gbw) of the model's shaper whose step response fits v after a step at t0.

    v is sho less its rest; guess is (tau1, tau2, k_sh). The whole pulse is
    fitted with the model's own structure, so that its OTA's bandwidth is
    what the block shows.
    """
    from scipy import signal
    from scipy.optimize import least_squares
    t, v = trace(t, v)
    t0, step, c1 = number(t0, "t0"), number(step, "step"), positive(c1, "c1")
    inside = t >= t0
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"shaper fit: fewer than 20 samples after {t0:g}")
    s, y = t[inside] - t0, v[inside]
    span = float(np.ptp(y))
    if span <= 0 or step == 0:
        raise MeasureError("shaper fit: no pulse")
    grid = np.linspace(0, s[-1], 4000)

    def misfit(values):
        tau1, tau2, k_sh, decade = values
        _, response = signal.step(shaper_transfer(c1, tau1, tau2, k_sh, 10**decade, c_ota, gain), T=grid)
        return (np.interp(s, grid, response * step) - y) / span

    tau1, tau2, k_sh = (positive(value, "guess") for value in guess)
    start = [tau1, tau2, k_sh, 8.0]
    bounds = ([tau1 / 5, tau2 / 5, k_sh / 5, 6.0], [tau1 * 5, tau2 * 5, k_sh * 5, 10.0])
    found = least_squares(misfit, start, x_scale=[tau1 / 10, tau2 / 10, k_sh / 10, 0.5], bounds=bounds)
    if not found.success or np.sqrt(np.mean(found.fun**2)) > FIT_RESIDUAL:
        raise MeasureError("shaper fit: the model's shaper does not follow the step")
    tau1, tau2, k_sh, decade = found.x
    # tau1 (C1 R1) and tau2 (R2 C2) play different parts here: they are not sorted
    return float(tau1), float(tau2), float(k_sh), float(10**decade)
