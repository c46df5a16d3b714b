# ------------------------------------------------------------------------------
# rest.py: checks that an operating point is the running channel's
# ------------------------------------------------------------------------------
"""Rest levels of a channel before its first charge, and their limits.

ngspice often takes a bench's operating point from a transient (optran),
which can leave the channel latched or metastable. A running channel has the
feedback pair carrying the leakage near balance (pre_hi a little above
vref_pre), `in` and `out` away from the rails, the shaper's output near its
reference, and rest levels that do not move while nothing happens.
"""
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import number, trace

# The running channel sits within 90 mV (1 nA at ss_hot, pulses bench); past
# 0.2 V the pair (tanh scale about 0.15 V, linear bench at tt) has put over
# 90% of its tail on one side and no longer holds the leakage.
PAIR_RANGE = 0.2
# `in` rests 0.40 V (ff_hot) to 0.80 V (ss_cold) under vdd; with en low it
# rises to within 0.17 V of vdd
IN_MARGIN = 0.25
# `out` rests 0.26 V under vdd at ss_cold and falls with a charge; en low parks it at vss
OUT_OVER_VSS = 0.3
OUT_UNDER_VDD = 0.1
# sho rests within 15 mV of vref_sh (R2 times the replica's standing current)
SHAPER_RANGE = 0.05
# peak-to-peak movement of any rest level over the quiet window; under 5 uV
# in the running channel at every corner (pulses bench)
DRIFT = 0.1e-3

LEVELS = ("pre_hi", "vref_pre", "in", "out", "sho", "vref_sh")


def rest_figures(levels, vdd):
    """(figures, failures) for one channel's rest levels (a value for each of LEVELS).

    figures: (name, value, note) in the units of the name; failures: text for
    each limit missed. Raises MeasureError for a missing or garbled level.
    """
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise MeasureError("rest levels missing: " + ", ".join(missing))
    value = {name: number(levels[name], name) for name in LEVELS}
    vdd = number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be > 0, got {vdd}")
    pair = value["pre_hi"] - value["vref_pre"]
    shaper = value["sho"] - value["vref_sh"]
    figures = [("op_pair_mv", pair * 1e3, f"pre_hi {value['pre_hi']:.4f} V less vref_pre, "
                f"within +-{PAIR_RANGE * 1e3:g}"),
               ("op_in_v", value["in"], f"{IN_MARGIN:g} V or more from each rail"),
               ("op_out_v", value["out"], f"{OUT_OVER_VSS:g} V or more over vss, {OUT_UNDER_VDD:g} V under vdd"),
               ("op_sho_mv", shaper * 1e3, f"sho {value['sho']:.4f} V less vref_sh, within +-{SHAPER_RANGE * 1e3:g}")]
    failures = []
    if abs(pair) > PAIR_RANGE:
        failures.append(f"pre_hi is {pair * 1e3:.1f} mV from vref_pre (limit {PAIR_RANGE * 1e3:g})")
    for name, low, high in (("in", IN_MARGIN, IN_MARGIN), ("out", OUT_OVER_VSS, OUT_UNDER_VDD)):
        if not low <= value[name] <= vdd - high:
            failures.append(f"{name} is at {value[name]:.4f} V on {vdd:g} V, too near a rail")
    if abs(shaper) > SHAPER_RANGE:
        failures.append(f"sho is {shaper * 1e3:.1f} mV from vref_sh (limit {SHAPER_RANGE * 1e3:g})")
    return figures, failures


def drift(t, traces, start, stop):
    """Peak-to-peak of each trace over [start, stop]: name -> volts."""
    start, stop = number(start, "start"), number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"empty quiet window [{start:g}, {stop:g}]")
    result = {}
    for name, v in traces.items():
        times, v = trace(t, v, 3, "time", name)
        if start < times[0] or stop > times[-1]:
            raise MeasureError(f"quiet window [{start:g}, {stop:g}] not inside the record")
        inside = (times >= start) & (times <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"fewer than 3 samples of {name} in [{start:g}, {stop:g}]")
        result[name] = float(np.ptp(v[inside]))
    return result


def quiet_figures(t, traces, vdd, start, stop):
    """(figures, failures) for one channel over its quiet window: levels at its end, and drift."""
    t = np.asarray(t, dtype=float)
    movement = drift(t, traces, start, stop)
    end = (t >= stop - (stop - start) / 4) & (t <= stop)
    levels = {name: float(np.mean(np.asarray(v, dtype=float)[end])) for name, v in traces.items()}
    figures, failures = rest_figures(levels, vdd)
    worst = max(movement, key=movement.get)
    figures.append(("op_drift_mv", movement[worst] * 1e3,
                    f"largest, {worst}, peak to peak over {start * 1e6:g} to {stop * 1e6:g} us"))
    if movement[worst] > DRIFT:
        failures.append(f"{worst} moves by {movement[worst] * 1e3:.3f} mV over the quiet window "
                        f"(limit {DRIFT * 1e3:g})")
    return figures, failures


def departure(t, v, starts, span):
    """Largest |level before a start - level before the first start|, each the mean over `span` before it."""
    from dowsefe.pulse import baseline

    starts = [number(start, "start") for start in starts]
    if len(starts) < 2:
        raise MeasureError("need at least two starts")
    levels = [baseline(t, v, start, span) for start in starts]
    return float(max(abs(level - levels[0]) for level in levels[1:]))
