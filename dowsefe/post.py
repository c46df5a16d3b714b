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
from dowsefe.linear import transconductance_ratio, transconductance_span
from dowsefe.noise import contributions, largest, noise_part, read_raw
from dowsefe.tracking import step_ratio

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
    # the last three quarters before the first charge: an operating point taken
    # from a transient (optran) leaves a displacement current at t = 0
    t = data["time"]
    return float(np.mean(data["i(vs1)"][(t >= before / 4) & (t < before)]))


def pulses(folder):
    names = ["time", "v(out0)", "v(out1)", "i(vs1)", "v(xc1.pre_hi)", "v(xc1.xopen.pre)"]
    data = read_table(os.path.join(folder, "pulses.txt"), names)
    t = data["time"]
    check_leakage(idle_leakage(data, 4e-6))
    events = [(5e-6, 1000), (45e-6, 25000), (85e-6, 250000)]
    # pre must follow pre_hi at one ratio over the range, or the PZ replica (on pre_hi) mis-cancels
    for start, electrons, figure in ((45e-6, 25000, "follower_ratio_25k"), (85e-6, 250000, "follower_ratio_fs")):
        ratio = step_ratio(t, data["v(xc1.xopen.pre)"], data["v(xc1.pre_hi)"], start, BASELINE_SPAN, 10e-6)
        show(figure, ratio, "1 nA, pre over pre_hi 10 us after the charge")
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


# figure, column of power.txt, scale; the deck names each device current
BIAS_CURRENTS = [("ib_pb_unit_ua", "i_pb_unit", 1e6), ("ib_shaper_tail_ua", "i_shaper_tail", 1e6),
                 ("ib_shaper_out_ua", "i_shaper_out", 1e6), ("ib_buffer_ua", "i_buffer", 1e6)]
BLOCK_SUPPLIES = [("bias_gen", "i(vbias)"), ("csa_preamp", "i(vpre)"), ("krum_fb", "i(vfb)"),
                  ("crrc_shaper", "i(vsh)"), ("sf_buffer", "i(vbuf)"), ("ref_tune", "i(vtune)")]
SPLIT_TOLERANCE = 0.005


def power(folder):
    columns = ["time", "i(vdd)", "i(ven)"] + [column for _, column, _ in BIAS_CURRENTS]
    columns += [column for _, column in BLOCK_SUPPLIES]
    data = read_table(os.path.join(folder, "power.txt"), columns)
    t = data["time"]
    idle = t > t[-1] - 20e-6
    if np.count_nonzero(idle) < 3:
        raise MeasureError("fewer than 3 samples in the last 20 us")
    for figure, column, scale in BIAS_CURRENTS:
        # device current signs differ by type; every bias current must flow
        current = abs(float(np.mean(data[column][idle])))
        if current * scale < 1e-3:
            raise MeasureError(f"{column} is {current:.3g} A: that bias is off")
        show(figure, current * scale)
    volts = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(volts) or volts <= 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    supply = -float(np.mean(data["i(vdd)"][idle])) - float(np.mean(data["i(ven)"][idle]))
    if supply <= 0:
        raise MeasureError(f"supply current {supply:.4g} A is not positive")
    # the split copy must draw what the channel draws from vdd (en, shared, is apart)
    blocks = {name: -float(np.mean(data[column][idle])) for name, column in BLOCK_SUPPLIES}
    for name, current in blocks.items():
        if current <= 0:
            raise MeasureError(f"{name} draws {current:.4g} A: not a supply current")
        show(f"power_{name}_uw", volts * current * 1e6)
    split, channel = sum(blocks.values()), -float(np.mean(data["i(vdd)"][idle]))
    if abs(split - channel) > SPLIT_TOLERANCE * channel:
        raise MeasureError(f"the blocks draw {split * 1e6:.3f} uA together, the channel {channel * 1e6:.3f} uA")
    show("supply_ua", supply * 1e6)
    show("power_uw", volts * (supply + 1e-6) * 1e6)


NOISE_BANDS = [(10.0, 5e3), (5e3, 1e6), (1e6, 100e6)]
NOISE_PARTS_SHOWN = 10
NOISE_PARTS_LISTED = 25
NOISE_RSS_TOLERANCE = 0.01


def noise(folder):
    data = read_table(os.path.join(folder, "noise_tran.txt"), ["time", "v(out0)", "v(out1)", "i(vs1)"])
    t = data["time"]
    check_leakage(idle_leakage(data, 19e-6))
    start = 20e-6
    parts = {}
    for label, column, stem, figure in (("1 nA", "v(out1)", "noise_1na", "enc_e"),
                                        ("0 nA", "v(out0)", "noise_0na", "enc_noleak_e")):
        height = pulse_heights(t, data[column], [(start, 25000)])[0][25000]
        if height <= 0:
            raise MeasureError(f"{label}: the 25,000 e pulse has the wrong polarity")
        spectrum = read_table(os.path.join(folder, stem + ".txt"), ["frequency", "onoise_spectrum"])
        enc = enc_electrons(spectrum["frequency"], spectrum["onoise_spectrum"], height / 25000)
        show(figure, enc, label)
        parts[label] = noise_parts(os.path.join(folder, stem + ".raw"), height / 25000, enc, label)
    noise_change(parts["0 nA"], parts["1 nA"])


def noise_parts(path, volts_per_electron, enc, label):
    """Print one channel's contributions, in e rms over the band of enc_e; the rss must give enc."""
    names, data = read_raw(path)
    _, parts = contributions(names, data, volts_per_electron)
    tag = label.replace(" ", "").lower()
    rss = float(np.sqrt(sum(value**2 for value, _ in parts.values())))
    show(f"enc_parts_rss_{tag}_e", rss, f"{label}, rss of every contribution against enc {enc:.4g}")
    if abs(rss - enc) > NOISE_RSS_TOLERANCE * enc:
        raise MeasureError(f"{label}: contributions give {rss:.4g} e rms, the total {enc:.4g}")

    frequency = data[:, names.index("frequency")]
    print(f"* {label}: group, e rms, of which 1/f, then by band: " +
          ", ".join(f"{low:g}-{high:g} Hz" for low, high in NOISE_BANDS))
    blocks = {}
    for rank, (group, (value, flicker)) in enumerate(largest(parts, len(parts))):
        blocks[group.split("_")[0]] = blocks.get(group.split("_")[0], 0.0) + value**2
        if rank >= NOISE_PARTS_LISTED:
            continue
        spectrum = np.sqrt(sum(data[:, index]**2 for index, name in enumerate(names)
                               if noise_part(name) == (group, "total")))
        bands = [enc_electrons(frequency, spectrum, volts_per_electron, low, high) for low, high in NOISE_BANDS]
        print(f"*   {group:16s} {value:7.1f} {flicker:7.1f}   " + " ".join(f"{band:7.1f}" for band in bands))
    print(f"* {label} by block: " + ", ".join(f"{block} {np.sqrt(power):.1f}"
                                              for block, power in sorted(blocks.items(), key=lambda item: -item[1])))
    for group, (value, flicker) in largest(parts, NOISE_PARTS_SHOWN):
        show(f"enc_part_{tag}_{group.lower()}", value, f"{label}, 1/f {flicker:.1f}")
    return parts


def noise_change(before, after):
    # the change in power from 0 to 1 nA, group by group: the sensor's shot noise less what falls
    changes = {group: after.get(group, (0.0, 0.0))[0]**2 - before.get(group, (0.0, 0.0))[0]**2
               for group in set(before) | set(after)}
    total = sum(changes.values())
    print(f"* 0 -> 1 nA: total power changes by {total:+.0f} e^2; largest changes:")
    for group in sorted(changes, key=lambda name: -abs(changes[name]))[:8]:
        print(f"*   {group:16s} {before.get(group, (0.0, 0.0))[0]:7.1f} -> {after.get(group, (0.0, 0.0))[0]:7.1f} e"
              f"   {changes[group]:+8.0f} e^2")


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


# bias nodes whose settling the startup bench prints, as named in the channel, and the band
BIAS_NODES = ["pb", "pbgate", "ncas", "pcas", "vref_pre", "vref_sh", "nb", "nsink", "ik", "xpre.pbf"]
BIAS_BAND = 2e-3


def startup(folder):
    names = ["time", "v(outr)", "v(oute)", "v(outs)", "i(vse)", "v(xcr.vtune)", "v(xce.vtune)", "v(xcs.vtune)"]
    names += [f"v(xc{channel}.xopen.{node})" for node in BIAS_NODES for channel in "res"]
    data = read_table(os.path.join(folder, "startup.txt"), names)
    t = data["time"]
    charge = 9e-3
    check_leakage(float(np.mean(data["i(vse)"][(t > charge - 0.1e-3) & (t < charge)])))
    reference = data["v(outr)"]
    band = 0.02 * 0.4
    quiet = t < charge
    unsettled = []
    for label, channel in (("en rising", "e"), ("supply ramp, en high", "s")):
        # vtune within 5 mV of the running channel's (under 1% of R1 and R2) tells that ref_tune has started
        column = f"v(xc{channel}.vtune)"
        settle = settle_time(t[quiet], (data[column] - data["v(xcr.vtune)"])[quiet], 10e-6, 0.0, TUNE_BAND)
        show("tune_settle_ms", settle * 1e3, label + f", vtune {data[column][quiet][-1]:.4g} V")
        settle = settle_time(t[quiet], (data[f"v(out{channel})"] - reference)[quiet], 10e-6, 0.0, band)
        show("settle_ms", settle * 1e3, label + ", against the running channel")
        heights, times = pulse_heights(t, data[f"v(out{channel})"], [(charge, 25000)])
        show("gain_mv_fc", gain_mv_fc(heights[25000], 25000), label)
        show("tpeak_us", (times[25000] - charge) * 1e6, label)
        for node in BIAS_NODES:
            difference = data[f"v(xc{channel}.xopen.{node})"] - data[f"v(xcr.xopen.{node})"]
            figure = f"settle_{node.split('.')[-1]}_ms"
            try:
                node_settle = settle_time(t[quiet], difference[quiet], 10e-6, 0.0, BIAS_BAND)
            except MeasureError as error:
                print(f"* {figure} {label}: {error}")
                unsettled.append(f"{node} ({label})")
                continue
            show(figure, node_settle * 1e3, f"{label}, within {BIAS_BAND * 1e3:g} mV of the running channel")
    if unsettled:
        raise MeasureError("bias nodes not settled before the charge: " + ", ".join(unsettled))


def linear(folder):
    step = read_table(os.path.join(folder, "linear_step.txt"), ["time", "v(xc1.pre_hi)"])
    t, v = step["time"], step["v(xc1.pre_hi)"]
    rest = baseline(t, v, 1e-6, 0.5e-6)
    excursion = float(np.max(v[t > 1e-6])) - rest
    if excursion <= 0:
        raise MeasureError("pre_hi does not rise on the 250,000 e charge")
    sweep = read_table(os.path.join(folder, "linear.txt"), ["time", "v(gate2)", "i(vhold)"])
    near, far, ratio = transconductance_ratio(sweep["v(gate2)"], sweep["i(vhold)"], rest, excursion)
    lowest, highest = transconductance_span(sweep["v(gate2)"], sweep["i(vhold)"], rest, excursion)
    show("excursion_mv", excursion * 1e3, "pre_hi, 250,000 e with 1 nA")
    show("gm_rest_ns", abs(near) * 1e9)
    show("gm_fs_ns", abs(far) * 1e9)
    show("gm_ratio_pct", ratio * 100, "at full scale against rest")
    show("gm_span_min_pct", lowest * 100, "lowest over the excursion against rest")
    show("gm_span_max_pct", highest * 100, "highest over the excursion against rest")


MISMATCH_NODES = ["v(out)", "v(xc.sho)", "v(xc.pre_hi)", "v(xc.xopen.vref_sh)", "v(xc.xopen.vref_pre)"]


def mismatch(folder):
    data = read_table(os.path.join(folder, "mismatch.txt"), ["time", "i(vs)"] + MISMATCH_NODES)
    t, v = data["time"], data["v(out)"]
    check_leakage(float(np.mean(data["i(vs)"][(t >= 1e-6) & (t < 4e-6)])))
    heights, _ = pulse_heights(t, v, [(5e-6, 25000), (25e-6, 250000)])
    base = baseline(t, v, 25e-6, BASELINE_SPAN)
    show("gain_mv_fc", gain_mv_fc(heights[25000], 25000))
    show("baseline_mv", baseline(t, v, 5e-6, BASELINE_SPAN) * 1e3)
    show("pz_residual_pct", residual_pct(t, v, 25e-6, base, heights[250000], 10e-6, 50e-6))

    # baseline terms: out = vref_sh + (sho - vref_sh) + (out - sho)
    rest = {node: baseline(t, data[node], 5e-6, BASELINE_SPAN) for node in MISMATCH_NODES}
    show("vref_sh_mv", rest["v(xc.xopen.vref_sh)"] * 1e3)
    show("sho_vref_mv", (rest["v(xc.sho)"] - rest["v(xc.xopen.vref_sh)"]) * 1e3, "R2 x DC current into pz")
    show("out_sho_mv", (rest["v(out)"] - rest["v(xc.sho)"]) * 1e3, "output follower")
    show("pair_offset_mv", (rest["v(xc.pre_hi)"] - rest["v(xc.xopen.vref_pre)"]) * 1e3, "pre_hi - vref_pre")


BENCHES = {"pulses": pulses, "inl": inl, "leakage": leakage, "power": power, "noise": noise,
           "stability": stability, "startup": startup, "linear": linear,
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
