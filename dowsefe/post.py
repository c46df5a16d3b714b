# ------------------------------------------------------------------------------
# post.py: bench figures from run folders
# ------------------------------------------------------------------------------
"""Figures of the benches, from the files each deck writes in its run folder.

Run as `python3 -m dowsefe.post BENCH` in the run folder ($SIGNOFF_DIR); each
figure is printed as `name = value`. Where a bench runs the channel with 0 and
with 1 nA of leakage, every figure is printed once for each, so both are judged.
"""
import os
import sys

import numpy as np

from dowsefe import MeasureError, baseline, count_events, enc_electrons, inl_pct, peak, phase_margin
from dowsefe import read_table, recovery_time, residual_pct, settle_time

ELECTRON = 1.602177e-19
GAIN_V_PER_C = 10e-3 / 1e-15
BASELINE_SPAN = 2e-6


def show(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    * {note}" if note else ""))


def check_leakage(current, expected=1e-9):
    # the bench diode must give 1 nA at every corner (instance temperature fixed)
    if not np.isfinite(current) or abs(current - expected) > 0.01 * expected:
        raise MeasureError(f"sensor leakage is {current:.4g} A, not {expected:.4g} A within 1%")
    show("leak_na", current * 1e9)


def pulse_heights(t, v, events):
    """Height (V, positive for a falling pulse) and peak time of each (start, electrons)."""
    heights, times = {}, {}
    for start, electrons in events:
        base = baseline(t, v, start, BASELINE_SPAN)
        heights[electrons], times[electrons] = peak(t, v, start, min(start + 10e-6, t[-1]), base, -1)
    return heights, times


def gain_mv_fc(height, electrons):
    return height / (electrons * ELECTRON * 1e15) * 1e3


def idle_leakage(data, before):
    return float(np.mean(data["i(vs1)"][data["time"] < before]))


def pulses(folder):
    names = ["time", "v(out0)", "v(out1)", "i(vs1)"]
    data = read_table(os.path.join(folder, "pulses.txt"), names)
    t = data["time"]
    check_leakage(idle_leakage(data, 4e-6))
    events = [(5e-6, 1000), (45e-6, 25000), (85e-6, 250000)]
    for label, column in (("0 nA", "v(out0)"), ("1 nA", "v(out1)")):
        v = data[column]
        heights, times = pulse_heights(t, v, events)
        full_scale = heights[250000]
        if full_scale <= 0:
            raise MeasureError(f"{label}: the 250,000 e pulse has the wrong polarity")
        count, details = count_events(t, v, [(s, q * ELECTRON) for s, q in events],
                                      GAIN_V_PER_C, -1, full_scale, BASELINE_SPAN)
        for (start, electrons), item in zip(events, details):
            print(f"* {label} {electrons} e: height {item['height'] * 1e3:.3f} mV, "
                  f"peak {item['t_peak_after_start'] * 1e6:.3f} us, back {item['back']}")
        start = 85e-6
        base = baseline(t, v, start, BASELINE_SPAN)
        recovery, recovered = recovery_time(t, v, start, base, 0.02 * full_scale, start + 60e-6)
        show("events_ok", count, label)
        show("gain_mv_fc", gain_mv_fc(heights[25000], 25000), label)
        show("tpeak_us", (times[25000] - 45e-6) * 1e6, label)
        show("recovery_us", recovery * 1e6, label + ("" if recovered else ", not back within 60 us"))
        show("pz_residual_pct", residual_pct(t, v, start, base, full_scale, 10e-6, 50e-6), label)
        show("full_scale_mv", full_scale * 1e3, label)


INL_CHARGES = [1000, 2500, 5000, 10000, 25000, 50000, 100000, 175000, 250000]


def inl(folder):
    data = read_table(os.path.join(folder, "inl.txt"), ["time", "v(out0)", "v(out1)", "i(vs1)"])
    t = data["time"]
    check_leakage(idle_leakage(data, 4e-6))
    events = [(5e-6 + 40e-6 * index, electrons) for index, electrons in enumerate(INL_CHARGES)]
    for label, column in (("0 nA", "v(out0)"), ("1 nA", "v(out1)")):
        heights, _ = pulse_heights(t, data[column], events)
        show("inl_pct", inl_pct(INL_CHARGES, [heights[q] for q in INL_CHARGES]), label)


def leakage(folder):
    data = read_table(os.path.join(folder, "leakage.txt"), ["time", "v(out0)", "v(out1)", "i(vs1)"])
    t = data["time"]
    check_leakage(idle_leakage(data, 19e-6))
    start = 20e-6
    bases, gains = [], []
    for column in ("v(out0)", "v(out1)"):
        heights, _ = pulse_heights(t, data[column], [(start, 25000)])
        bases.append(baseline(t, data[column], start, BASELINE_SPAN))
        gains.append(gain_mv_fc(heights[25000], 25000))
    show("baseline_0na_v", bases[0])
    show("baseline_1na_v", bases[1])
    show("baseline_shift_mv", abs(bases[1] - bases[0]) * 1e3)
    show("gain_change_pct", abs(gains[1] - gains[0]) / gains[0] * 100)


def power(folder):
    data = read_table(os.path.join(folder, "power.txt"), ["time", "i(vdd)", "i(ven)"])
    t = data["time"]
    idle = t > t[-1] - 20e-6
    if np.count_nonzero(idle) < 3:
        raise MeasureError("fewer than 3 samples in the last 20 us")
    supply = -float(np.mean(data["i(vdd)"][idle])) - float(np.mean(data["i(ven)"][idle]))
    volts = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(volts) or volts <= 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    if supply <= 0:
        raise MeasureError(f"supply current {supply:.4g} A is not positive")
    show("supply_ua", supply * 1e6)
    show("power_uw", volts * (supply + 1e-6) * 1e6)


def noise(folder):
    data = read_table(os.path.join(folder, "noise_tran.txt"), ["time", "v(out0)", "v(out1)", "i(vs1)"])
    t = data["time"]
    check_leakage(idle_leakage(data, 19e-6))
    start = 20e-6
    for label, column, name, figure in (("1 nA", "v(out1)", "noise_1na.txt", "enc_e"),
                                        ("0 nA", "v(out0)", "noise_0na.txt", "enc_noleak_e")):
        height = pulse_heights(t, data[column], [(start, 25000)])[0][25000]
        if height <= 0:
            raise MeasureError(f"{label}: the 25,000 e pulse has the wrong polarity")
        spectrum = read_table(os.path.join(folder, name), ["frequency", "onoise_spectrum"])
        show(figure, enc_electrons(spectrum["frequency"], spectrum["onoise_spectrum"], height / 25000), label)


STABILITY_LOOPS = [("t_pre", "pm_preamp_deg", ""), ("t_sh", "pm_shaper_deg", ""), ("t_lk", "pm_leak_deg", ""),
                   ("t_tune", "pm_tune_deg", "tune loop, vtg against vtune"),
                   ("t_bg", "pm_tune_deg", "ref_tune bandgap amplifier"),
                   ("t_reg", "pm_tune_deg", "ref_tune replica regulator")]


# the weakest working loop, the leakage loop, has a DC loop gain near 1
DEAD_LOOP_GAIN = 0.1


def stability(folder):
    data = read_table(os.path.join(folder, "stability.txt"), ["frequency"] + [loop[0] for loop in STABILITY_LOOPS])
    # an undecided loop prints no figure, so its row fails as not measured while the others are judged;
    # pm_tune_deg carries the tune loop and the two loops inside ref_tune: each is judged, and one
    # undecided loop withholds all three
    results, undecided = [], set()
    for column, figure, label in STABILITY_LOOPS:
        try:
            margin, where, crossed = phase_margin(data["frequency"], data[column])
            if not crossed and where < DEAD_LOOP_GAIN:
                raise MeasureError(f"DC loop gain {where:.3g} is under {DEAD_LOOP_GAIN}: the loop is not working "
                                   "(failed operating point?)")
        except MeasureError as error:
            print(f"* {figure} undecided{' (' + label + ')' if label else ''}: {error}")
            undecided.add(figure)
            continue
        prefix = label + ", " if label else ""
        if crossed:
            results.append((figure, margin, f"{prefix}crossover {where:.4g} Hz"))
        else:
            results.append((figure, margin, f"{prefix}|T| under 1 everywhere, DC loop gain {where:.4g}"))
    for figure, margin, note in results:
        if figure in undecided:
            print(f"* {figure} withheld: {margin:.4g} deg, {note}")
        else:
            show(figure, margin, note)


TUNE_BAND = 0.005


def startup(folder):
    names = ["time", "v(outr)", "v(oute)", "v(outs)", "i(vse)", "v(xcr.vtune)", "v(xce.vtune)", "v(xcs.vtune)"]
    data = read_table(os.path.join(folder, "startup.txt"), names)
    t = data["time"]
    charge = 9e-3
    check_leakage(float(np.mean(data["i(vse)"][(t > charge - 0.1e-3) & (t < charge)])))
    reference = data["v(outr)"]
    band = 0.02 * 0.4
    quiet = t < charge
    # vtune within 5 mV of the running channel's (under 1% of R1 and R2) tells that ref_tune has started
    for label, column in (("en rising", "v(xce.vtune)"), ("supply ramp, en high", "v(xcs.vtune)")):
        settle = settle_time(t[quiet], (data[column] - data["v(xcr.vtune)"])[quiet], 10e-6, 0.0, TUNE_BAND)
        show("tune_settle_ms", settle * 1e3, label + f", vtune {data[column][quiet][-1]:.4g} V")
    for label, column in (("en rising", "v(oute)"), ("supply ramp, en high", "v(outs)")):
        settle = settle_time(t[quiet], (data[column] - reference)[quiet], 10e-6, 0.0, band)
        show("settle_ms", settle * 1e3, label + ", against the running channel")
        heights, times = pulse_heights(t, data[column], [(charge, 25000)])
        show("gain_mv_fc", gain_mv_fc(heights[25000], 25000), label)
        show("tpeak_us", (times[25000] - charge) * 1e6, label)


def mismatch(folder):
    data = read_table(os.path.join(folder, "mismatch.txt"), ["time", "v(out)", "i(vs)"])
    t, v = data["time"], data["v(out)"]
    check_leakage(float(np.mean(data["i(vs)"][t < 4e-6])))
    heights, _ = pulse_heights(t, v, [(5e-6, 25000), (25e-6, 250000)])
    base = baseline(t, v, 25e-6, BASELINE_SPAN)
    show("gain_mv_fc", gain_mv_fc(heights[25000], 25000))
    show("baseline_mv", baseline(t, v, 5e-6, BASELINE_SPAN) * 1e3)
    show("pz_residual_pct", residual_pct(t, v, 25e-6, base, heights[250000], 10e-6, 50e-6))


BENCHES = {"pulses": pulses, "inl": inl, "leakage": leakage, "power": power, "noise": noise,
           "stability": stability, "startup": startup,
           "mismatch": mismatch}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m dowsefe.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
