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
from dowsefe.pulse import return_time
from dowsefe.table import read_params, read_point
from dowsefe.linear import mim_capacitance, ramp_transconductance
from dowsefe.noise import contributions, largest, noise_part, read_raw
from dowsefe.rest import departure, quiet_figures, rest_figures
from dowsefe.divider import release_time
from dowsefe.tracking import step_ratio
from dowsefe.divider import scaled_doublet

ELECTRON = 1.602177e-19
GAIN_V_PER_C = 10e-3 / 1e-15
BASELINE_SPAN = 2e-6


def show(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    * {note}" if note else ""))


def run_netlist(folder):
    """The cells' netlist of a run (cells.spice, which signoff writes into each run's folder)."""
    try:
        with open(os.path.join(folder, "cells.spice"), encoding="ascii", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the run's netlist: {error}") from error


def check_leakage(current, expected=1e-9):
    # the bench diode must give 1 nA at every corner (instance temperature fixed)
    if not np.isfinite(current) or abs(current - expected) > 0.01 * expected:
        raise MeasureError(f"sensor leakage is {current:.4g} A, not {expected:.4g} A within 1%")
    show("leak_na", current * 1e9)


def rest_nodes(channel, node_in, node_out, top="xopen."):
    """Columns of one channel's rest levels: the channel instance, its `in` and `out` nets."""
    return {"pre_hi": f"v({channel}.pre_hi)", "vref_pre": f"v({channel}.{top}vref_pre)", "in": f"v({node_in})",
            "out": f"v({node_out})", "sho": f"v({channel}.sho)", "vref_sh": f"v({channel}.{top}vref_sh)"}


def rest_columns(channels):
    return [column for _, nodes in channels for column in nodes.values()] + ["v(vdd)"]


def check_rest(data, channels, start, stop):
    """Print each channel's rest levels over its quiet window [start, stop]; fail if one is not running.

    channels: (label, level -> column). Every channel is printed before any failure is raised.
    """
    t = data["time"]
    vdd = float(np.mean(data["v(vdd)"]))
    failures = []
    for label, nodes in channels:
        figures, missed = quiet_figures(t, {level: data[column] for level, column in nodes.items()}, vdd, start, stop)
        for name, value, note in figures:
            show(name, value, f"{label}, {note}")
        failures += [f"{label}: {text}" for text in missed]
    if failures:
        raise MeasureError("operating point is not the running channel's: " + "; ".join(failures))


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


TWO_CHANNELS = [("0 nA", rest_nodes("xc0", "in0", "out0")), ("1 nA", rest_nodes("xc1", "in1", "out1"))]


def pulses(folder):
    names = ["time", "v(out0)", "v(out1)", "i(vs1)", "v(xc1.pre_hi)", "v(xc1.xopen.pre)"]
    names += rest_columns(TWO_CHANNELS) + ["v(xc1.vtune)", "vdsat_tune"]
    data = read_table(os.path.join(folder, "pulses.txt"), sorted(set(names)))
    t = data["time"]
    try:
        check_rest(data, TWO_CHANNELS, 1e-6, 4.9e-6)
    except MeasureError as error:
        # a channel that is not running counts no events: the function rows
        # fail on that figure, and every other row of this bench has none
        show("events_ok", 0, f"not the running channel: {error}")
        return
    check_leakage(idle_leakage(data, 4e-6))
    tune_margin(data, 1e-6, 4.9e-6)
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


def tune_margin(data, start, stop):
    # ref_tune's output device MU5 (source on vdd, drain on vtune) at rest
    t = data["time"]
    quiet = (t >= start) & (t <= stop)
    vsd = float(np.mean(data["v(vdd)"][quiet] - data["v(xc1.vtune)"][quiet]))
    vdsat = float(np.mean(np.abs(data["vdsat_tune"][quiet])))
    if vdsat <= 0:
        raise MeasureError("the tune output device's V_dsat reads zero")
    show("vsd_tune_out_v", vsd, "ref_tune MU5, vdd less vtune")
    show("vdsat_tune_out_v", vdsat, "ref_tune MU5, from the device")
    show("tune_out_margin_v", vsd - vdsat, "ref_tune MU5, V_SD over V_dsat")


# 1,000 e, then 25,000 to 250,000 e in steps of 25,000, one every 4 ms (benches/inl.sp)
INL_CHARGES = [1000] + [25000 * step for step in range(1, 11)]
INL_STARTS = [5e-6 + 4e-3 * index for index in range(len(INL_CHARGES))]
# Each charge must meet the channel back at rest: pre_hi before it within
# this of its level before the first. pre_hi returns from a charge over about
# 0.4 ms, but the gate divider keeps a little of each large one for its 10 to
# 21 ms, so pre_hi sits up to 1.4 mV lower by the last charge (ss_hot, 1 nA);
# there the train's heights bow as those of single charges on channels at rest
# do, within 0.003% FS (scratch decks of one charge a channel). 5 mV is 4% of
# the 250,000 e step.
INL_REST = 5e-3


def inl_events():
    return list(zip(INL_STARTS, INL_CHARGES))


def inl(folder):
    names = ["time", "v(out0)", "v(out1)", "i(vs1)"] + rest_columns(TWO_CHANNELS)
    data = read_table(os.path.join(folder, "inl.txt"), sorted(set(names)))
    t = data["time"]
    check_rest(data, TWO_CHANNELS, 1e-6, 4.9e-6)
    check_leakage(idle_leakage(data, 4e-6))
    for (label, nodes), column in zip(TWO_CHANNELS, ("v(out0)", "v(out1)")):
        moved = departure(t, data[nodes["pre_hi"]], INL_STARTS, BASELINE_SPAN)
        show("rest_prehi_mv", moved * 1e3, f"{label}, pre_hi before each charge from its level before the first")
        if moved > INL_REST:
            raise MeasureError(f"{label}: pre_hi is {moved * 1e3:.3f} mV from rest before a charge "
                               f"(limit {INL_REST * 1e3:g})")
        heights, _ = pulse_heights(t, data[column], inl_events())
        show("inl_pct", inl_pct(INL_CHARGES, [heights[q] for q in INL_CHARGES]), label)


def leakage(folder):
    names = ["time", "v(out0)", "v(out1)", "i(vs1)"] + rest_columns(TWO_CHANNELS)
    data = read_table(os.path.join(folder, "leakage.txt"), sorted(set(names)))
    t = data["time"]
    check_rest(data, TWO_CHANNELS, 5e-6, 19.9e-6)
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


POWER_CHANNELS = [("channel", rest_nodes("xc", "in", "out")),
                  ("split copy", {"pre_hi": "v(prehi2)", "vref_pre": "v(vrefpre2)", "in": "v(in2)", "out": "v(out2)",
                                  "sho": "v(sho2)", "vref_sh": "v(vrefsh2)"})]


def power(folder):
    columns = ["time", "i(vdd)", "i(ven)"] + [column for _, column, _ in BIAS_CURRENTS]
    columns += [column for _, column in BLOCK_SUPPLIES] + rest_columns(POWER_CHANNELS)
    data = read_table(os.path.join(folder, "power.txt"), sorted(set(columns)))
    t = data["time"]
    # no charge: the channel must stay at rest over the last three quarters of the run
    check_rest(data, POWER_CHANNELS, t[-1] / 4, t[-1])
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
    names = ["time", "v(out0)", "v(out1)", "i(vs1)"] + rest_columns(TWO_CHANNELS)
    data = read_table(os.path.join(folder, "noise_tran.txt"), sorted(set(names)))
    t = data["time"]
    check_rest(data, TWO_CHANNELS, 5e-6, 19.9e-6)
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


# the six channels of the stability bench, each with one loop split
STABILITY_CHANNELS = [(f"channel {k}", {"pre_hi": f"v(prehi{k})", "vref_pre": f"v(xc{k}.vref_pre)",
                                        "in": f"v(in{k})", "out": f"v(out{k})", "sho": f"v(sho{k})",
                                        "vref_sh": f"v(xc{k}.vref_sh)"}) for k in range(1, 7)]


def check_rest_point(values, channels):
    """Print the rest levels of each channel at one operating point; fail if one is not running."""
    failures = []
    for label, nodes in channels:
        figures, missed = rest_figures({level: values[column] for level, column in nodes.items()}, values["v(vdd)"])
        for name, value, note in figures:
            show(name, value, f"{label}, {note}")
        failures += [f"{label}: {text}" for text in missed]
    if failures:
        raise MeasureError("operating point is not the running channel's: " + "; ".join(failures))


def stability(folder):
    check_rest_point(read_point(os.path.join(folder, "stability_op.txt"), rest_columns(STABILITY_CHANNELS)),
                     STABILITY_CHANNELS)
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
    gate_divider(folder)


# the gate divider's doublet is fitted over every frequency up to 200 Hz: its
# pole (7 to 10 Hz) and zero (7 to 8 times higher) lie inside, and the
# bench's first frequency (0.1 Hz, under the 1 Hz asked) gives the DC ratio
DIVIDER_BAND = (1.0, 200.0)


def gate_divider(folder):
    """krum_fb's gate divider from the stability bench's first channel: pg against pre_hi."""
    params = read_params(os.path.join(folder, "stability_params.txt"), ["mim_area", "mim_edge"])
    data = read_table(os.path.join(folder, "stability_div.txt"), ["frequency", "div_pg"])
    netlist = run_netlist(folder)
    ca = mim_capacitance(netlist, "krum_fb", ("pre_hi", "pg"), params["mim_area"], params["mim_edge"])
    scale, tau_zero, tau_pole = scaled_doublet(data["frequency"], data["div_pg"], *DIVIDER_BAND)
    show("div_ratio", tau_zero / tau_pole, "pg's share of a fast pre_hi step, tau_zero over tau_pole")
    show("div_tau_ms", tau_pole * 1e3, "pg's time constant to pre_hi")
    show("div_r_gohm", tau_zero / ca * 1e-9, f"resistance pg to pre_hi, tau_zero over CA ({ca * 1e12:.3f} pF)")
    show("div_dc_ratio", scale, "pg against pre_hi at DC: 1 where the resistor alone sets pg's level, "
         "under 1 with leakage to other nodes")


TUNE_BAND = 0.005


# bias nodes whose settling the startup bench prints, as named in the channel, and the band
BIAS_NODES = ["pb", "pbgate", "ncas", "pcas", "vref_pre", "vref_sh", "nb", "nsink", "ik", "xpre.pbf"]
BIAS_BAND = 2e-3


def startup(folder):
    params = read_params(os.path.join(folder, "startup_params.txt"), ["t_en", "t_charge"])
    names = ["time", "v(outr)", "v(oute)", "v(outs)", "i(vse)", "v(xcr.vtune)", "v(xce.vtune)", "v(xcs.vtune)"]
    names += [f"v(xc{channel}.xopen.{node})" for node in BIAS_NODES for channel in "res"]
    names += [f"v(xc{channel}.{node})" for node in CLAMP_NODES for channel in "res"] + ["v(vdds)"]
    data = read_table(os.path.join(folder, "startup.txt"), names)
    t = data["time"]
    charge = params["t_charge"]
    if not 0 < params["t_en"] < charge < t[-1]:
        raise MeasureError("startup: times not in order: en rising, charge, end of the record")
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
        clamp_release(data, channel, label, params["t_en"], charge)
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


# the start-up clamp of the feedback's gate divider: bias_gen's clamp output,
# krum_fb's divider node pg and pre_hi, as named in the channel
CLAMP_NODES = ["xopen.clamp", "xopen.xfb.pg", "pre_hi"]
# pre_hi counts as settled at the release once within this of its value there;
# the release itself moves pg against pre_hi by about 0.7 mV (tt)
CLAMP_SETTLED_BAND = 0.2e-3
# pg - pre_hi is read this long after the clamp falls through half the supply,
# once the clamp device is off (the clamp output falls in about 1 us)
PG_STEP_AFTER = 5e-6
# the settled pre_hi: its mean over this span before the charge, the end of the quiet run
SETTLED_SPAN = 50e-6


def clamp_release(data, channel, label, t_en, charge):
    """Print the clamp's release after en starts rising and pre_hi and pg against it.

    The settled pre_hi is pre_hi at the end of the run: its mean over the
    SETTLED_SPAN before the charge. That still holds the tail of the release's
    own disturbance, so the running channel's pre_hi is printed beside it.
    """
    t = data["time"]
    clamp = data[f"v(xc{channel}.xopen.clamp)"]
    pre_hi = data[f"v(xc{channel}.pre_hi)"]
    pg = data[f"v(xc{channel}.xopen.xfb.pg)"]
    vdd = float(data["v(vdds)"][-1])
    release = release_time(t, clamp, t_en, charge, vdd / 2)
    at = t_en + release
    if at + PG_STEP_AFTER + SETTLED_SPAN > charge:
        raise MeasureError(f"{label}: the clamp releases {(charge - at) * 1e6:.0f} us before the charge")
    show("release_ms", release * 1e3, f"{label}, clamp through {vdd / 2:.2f} V, after en starts rising")
    end = (t >= charge - SETTLED_SPAN) & (t < charge)
    settled = float(np.mean(pre_hi[end]))
    running = float(np.mean(data["v(xcr.pre_hi)"][end]))
    before = t < at
    # the last sample before the release, not yet moved by it
    at_release = float(pre_hi[before][-1])
    show("prehi_release_mv", (at_release - settled) * 1e3,
         f"{label}, pre_hi at the release less pre_hi at the end of the run ({settled:.5f} V); "
         f"less the running channel's pre_hi: {(at_release - running) * 1e3:+.3f} mV")
    held = settle_time(np.append(t[before], at), np.append(pre_hi[before], at_release), t_en, at_release,
                       CLAMP_SETTLED_BAND)
    show("prehi_margin_ms", (release - held) * 1e3,
         f"{label}, pre_hi within {CLAMP_SETTLED_BAND * 1e3:g} mV of its value at the release for this long before it")
    step = float(np.interp(at + PG_STEP_AFTER, t, pg - pre_hi))
    show("pg_step_mv", step * 1e3, f"{label}, pg - pre_hi {PG_STEP_AFTER * 1e6:g} us after the release")
    after = (t >= at) & (t < charge)
    offset = (pg - pre_hi)[after]
    worst = int(np.argmax(np.abs(offset)))
    show("pg_offset_max_mv", offset[worst] * 1e3,
         f"{label}, largest pg - pre_hi after the release, {(t[after][worst] - at) * 1e3:.2f} ms after it")
    dip = pre_hi[after] - at_release
    worst = int(np.argmax(np.abs(dip)))
    show("prehi_dip_mv", dip[worst] * 1e3,
         f"{label}, largest move of pre_hi after the release, {(t[after][worst] - at) * 1e3:.2f} ms after it")
    moved = np.abs(data[f"v(out{channel})"][after] - data["v(outr)"][after])
    show("out_release_mv", float(np.max(moved)) * 1e3, f"{label}, largest |out - running out| from the release to the charge")


LINEAR_CHANNEL = [("1 nA", rest_nodes("xc1", "in1", "out1"))]
FULL_SCALE_E = 250000
# the running channel's step of pre_hi against Q/Cf (Cf at the corner: the
# cap corners move it by 11.5%); measured 98% at tt
STEP_TOLERANCE = 0.3
# the ramp of the held block starts at the running channel's pre_hi at rest
RAMP_START_TOLERANCE = 10e-3
# and rises over the full-scale step with this margin
RAMP_MARGIN = 1.2


def linear(folder):
    params = read_params(os.path.join(folder, "linear_params.txt"), ["t_charge", "mim_area", "mim_edge", "ramp"])
    names = ["time"] + rest_columns(LINEAR_CHANNEL)
    step = read_table(os.path.join(folder, "linear_step.txt"), sorted(set(names)))
    t, v = step["time"], step["v(xc1.pre_hi)"]
    charge = params["t_charge"]
    check_rest(step, LINEAR_CHANNEL, 1e-6, charge - 0.1e-6)

    # the full-scale step of the running channel against Q/Cf
    rest = baseline(t, v, charge, 0.5e-6)
    after = t > charge
    if np.count_nonzero(after) < 3:
        raise MeasureError("the step record ends at the charge")
    excursion = float(np.max(v[after])) - rest
    netlist = run_netlist(folder)
    cf = mim_capacitance(netlist, "csa_preamp", ("in", "cf"), params["mim_area"], params["mim_edge"])
    expected = FULL_SCALE_E * ELECTRON / cf
    show("cf_pf", cf * 1e12, "csa_preamp's MIM between in and cf, at this corner")
    show("excursion_mv", excursion * 1e3, f"pre_hi, 250,000 e with 1 nA; Q/Cf {expected * 1e3:.2f} mV")
    show("excursion_pct", excursion / expected * 100, "of Q/Cf")
    if abs(excursion - expected) > STEP_TOLERANCE * expected:
        raise MeasureError(f"pre_hi steps by {excursion * 1e3:.4g} mV on 250,000 e, not within "
                           f"{STEP_TOLERANCE:.0%} of Q/Cf {expected * 1e3:.4g} mV: not a running channel")

    # the held block's ramp: from the running channel's rest, over the step
    sweep = read_table(os.path.join(folder, "linear.txt"), ["time", "v(gate2)", "i(vhold)"])
    gate, current = sweep["v(gate2)"], sweep["i(vhold)"]
    start = float(gate[0])
    show("ramp_start_mv", (start - rest) * 1e3, "held pre_hi at the ramp's start less the running pre_hi at rest")
    if abs(start - rest) > RAMP_START_TOLERANCE:
        raise MeasureError(f"the ramp starts {(start - rest) * 1e3:.1f} mV from the running channel's rest "
                           f"(limit {RAMP_START_TOLERANCE * 1e3:g} mV)")
    if gate[-1] - start < RAMP_MARGIN * excursion:
        raise MeasureError(f"the ramp rises by {(gate[-1] - start) * 1e3:.1f} mV, under {RAMP_MARGIN:g} times "
                           f"the step {excursion * 1e3:.1f} mV")
    near, far, ratio, lowest, highest = ramp_transconductance(gate, current, excursion)
    show("gm_rest_ns", abs(near) * 1e9)
    show("gm_fs_ns", abs(far) * 1e9)
    show("gm_ratio_pct", ratio * 100, "at full scale against rest")
    show("gm_span_min_pct", lowest * 100, "lowest over the excursion against rest")
    show("gm_span_max_pct", highest * 100, "highest over the excursion against rest")


MISMATCH_NODES = ["v(out)", "v(xc.sho)", "v(xc.pre_hi)", "v(xc.xopen.vref_sh)", "v(xc.xopen.vref_pre)"]


def mismatch(folder):
    channel = [("1 nA", rest_nodes("xc", "in", "out"))]
    names = ["time", "i(vs)"] + MISMATCH_NODES + rest_columns(channel)
    data = read_table(os.path.join(folder, "mismatch.txt"), sorted(set(names)))
    t, v = data["time"], data["v(out)"]
    check_rest(data, channel, 1e-6, 4.9e-6)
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


# ---- overload, enable glitch and leakage step ----------------------------------
EVENT_CHANNEL = [("1 nA", rest_nodes("xc", "in", "out"))]
# bias_gen's start-up clamp output and the feedback's divider node
CLAMP_COLUMNS = ["v(xc.xopen.clamp)", "v(xc.xopen.xfb.pg)"]
# pg against pre_hi at rest: 6 uV at tt; the clamp's release moves it by about 1 mV
DIVIDER_REST = 2e-3
PROBE_ELECTRONS = 25000
# a probe's own pulse is back within 2% FS in under 5 us; the return is not judged over it
PROBE_WINDOW = 10e-6
# the record must show the channel back for this long
RETURN_SHOWN = 50e-6
# the channel at rest over this span before the reference charge (the decks
# power the channel up first: the record before it is its start-up)
QUIET_SPAN = 4e-6


def event_record(folder, stem, extra=()):
    """(params, data, probes) of an event bench: its times, its record and its probe times in order."""
    params = read_params(os.path.join(folder, stem + "_params.txt"), ["t_ref", "t_event", "t_probe1"])
    probes = sorted(value for key, value in params.items() if key.startswith("t_probe"))
    names = ["time", "v(out)", "i(vs)"] + rest_columns(EVENT_CHANNEL) + CLAMP_COLUMNS + list(extra)
    data = read_table(os.path.join(folder, stem + ".txt"), sorted(set(names)))
    if not params["t_ref"] < params["t_event"] < probes[0]:
        raise MeasureError(f"{stem}: times not in order: reference, event, probes")
    return params, data, probes


def clamp_off(data, start, stop, what):
    """Fail if bias_gen's start-up clamp is above half the supply anywhere in [start, stop]."""
    t = data["time"]
    inside = (t >= start) & (t <= stop)
    vdd = float(np.mean(data["v(vdd)"]))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no record from {start:g} to {stop:g} s")
    highest = float(np.max(data[CLAMP_COLUMNS[0]][inside]))
    if highest > vdd / 2:
        raise MeasureError(f"the start-up clamp reaches {highest:.3g} V {what}: the divider is shorted, "
                           "not the running channel")
    return highest


def event_return(data, params, probes, what):
    """Print the time back within 2% FS after the event and the probe gains; return the time back and
    each probe's gain against the running gain (%).

    The running gain is the reference charge's, before the event; full scale is
    that gain times 250,000 e.
    """
    t, v = data["time"], data["v(out)"]
    reference, event = params["t_ref"], params["t_event"]
    quiet_start = reference - QUIET_SPAN
    check_rest(data, EVENT_CHANNEL, quiet_start, reference - 0.1e-6)
    clamp_off(data, quiet_start, event, f"before the {what}")
    # the divider at rest: pg on pre_hi (its resistor closes a gap at pA, seconds a volt)
    quiet = (t >= quiet_start) & (t < reference - 0.1e-6)
    gap = float(np.max(np.abs(data[CLAMP_COLUMNS[1]][quiet] - data["v(xc.pre_hi)"][quiet])))
    show("pg_rest_mv", gap * 1e3, "largest |pg - pre_hi| before the reference charge")
    if gap > DIVIDER_REST:
        raise MeasureError(f"pg is {gap * 1e3:.1f} mV from pre_hi at rest (limit {DIVIDER_REST * 1e3:g} mV): "
                           "the divider is not at its operating point")
    check_leakage(float(np.mean(data["i(vs)"][(t >= quiet_start) & (t < reference)])))
    height = pulse_heights(t, v, [(reference, PROBE_ELECTRONS)])[0][PROBE_ELECTRONS]
    if height <= 0:
        raise MeasureError("the reference pulse has the wrong polarity")
    running = gain_mv_fc(height, PROBE_ELECTRONS)
    full_scale = height / PROBE_ELECTRONS * 250000
    show("gain_ref_mv_fc", running, "25,000 e before the " + what)
    show("fs_mv", full_scale * 1e3, "the running gain times 250,000 e")
    base = baseline(t, v, event, BASELINE_SPAN)
    windows = [(probe, probe + PROBE_WINDOW) for probe in probes]
    judged = t >= event
    for start, stop in windows:
        judged &= ~((t >= start) & (t <= stop))
    show("low_pct", (np.min(v[judged]) - base) / full_scale * 100, f"out after the {what}, least, against baseline")
    show("high_pct", (np.max(v[judged]) - base) / full_scale * 100, f"out after the {what}, most, against baseline")
    show("departure_pct", np.max(np.abs(v[judged] - base)) / full_scale * 100,
         f"largest departure of out from its baseline after the {what}, probes left out")
    back = return_time(t, v, event, base, 0.02 * full_scale, windows, RETURN_SHOWN)
    show("back_us", back * 1e6, f"from the {what} until out stays within 2% FS of its baseline {base:.4f} V")

    after, ratios = [], []
    for index, probe in enumerate(probes, start=1):
        end = min(probe + PROBE_WINDOW, t[-1])
        local = baseline(t, v, probe, BASELINE_SPAN)
        probe_height, _ = peak(t, v, probe, end, local, -1)
        ratio = gain_mv_fc(probe_height, PROBE_ELECTRONS) / running * 100
        state = "back" if probe >= event + back else "not yet back"
        show("probe_gain_pct", ratio, f"probe {index}, {(probe - event) * 1e6:.0f} us after the {what}, {state}, "
             f"baseline {(local - base) / full_scale * 100:+.2f}% FS")
        ratios.append(ratio)
        if probe >= event + back:
            after.append(ratio - 100)
    if not after:
        raise MeasureError(f"no probe after the return ({back * 1e6:.1f} us): the gain once back is not shown")
    worst = max(after, key=abs)
    show("gain_back_pct", abs(worst), f"largest change of a probe's gain once back ({worst:+.3f}%)")
    return back, ratios


# a probe's gain counts as back within this share of the running gain
GAIN_BAND = 1.0


def overload(folder):
    """The overload's return: out's baseline, then the gain.

    Out can return to its baseline while pre_hi still sits at the supply
    (the overload bench at four of its five corners), so a probe just after out's return can
    read a fraction of the gain. The gain's own return is the first probe
    from which every later one reads within GAIN_BAND % of the running gain
    (undecided, and not printed, if the last does not); the gain row judges
    the probes from t_gain on, which must hold one.
    """
    params, data, probes = event_record(folder, "overload")
    if "t_gain" not in params:
        raise MeasureError("overload: no t_gain in overload_params.txt")
    back, ratios = event_return(data, params, probes, "overload")
    clamp_off(data, params["t_event"], data["time"][-1], "after the overload")
    event = params["t_event"]
    within = [abs(ratio - 100) <= GAIN_BAND for ratio in ratios]
    if within[-1]:
        first = len(within) - 1
        while first > 0 and within[first - 1]:
            first -= 1
        show("gain_back_us", (probes[first] - event) * 1e6,
             f"first probe from which every later one reads within {GAIN_BAND:g}% of the running gain")
    else:
        print(f"* gain_back_us undecided: the last probe reads {ratios[-1]:.2f}% of the running gain")
    late = [ratio - 100 for probe, ratio in zip(probes, ratios) if probe >= params["t_gain"]]
    if not late:
        raise MeasureError("no probe from t_gain on: the late gain is not shown")
    worst = max(late, key=abs)
    show("gain_late_pct", abs(worst), f"largest change of a probe's gain from {(params['t_gain'] - event) * 1e6:.0f} us "
         f"after the overload ({worst:+.3f}%)")


def enable(folder):
    params, data, probes = event_record(folder, "enable", ["v(en)"])
    t = data["time"]
    low = params["t_event"], params["t_event_end"]
    if not low[0] < low[1] < probes[0]:
        raise MeasureError("enable: the glitch must end after it starts and before the first probe")
    # what `in` and out do while en is low (from its fall to 1 us after it rises)
    glitch = (t >= low[0]) & (t <= low[1] + 1e-6)
    en_low = data["v(en)"][(t >= low[0] + 0.1e-6) & (t <= low[1] - 0.1e-6)]
    vdd = float(np.mean(data["v(vdd)"]))
    if len(en_low) < 3 or np.max(en_low) > 0.1 * vdd:
        raise MeasureError("en is not low during the glitch")
    rest_in = baseline(t, data["v(in)"], low[0], BASELINE_SPAN)
    show("in_low_max_v", float(np.max(data["v(in)"][glitch])), f"in while en is low, from {rest_in:.4f} V at rest")
    show("in_low_end_v", float(np.interp(low[1], t, data["v(in)"])), "in as en rises")
    show("out_low_min_v", float(np.min(data["v(out)"][glitch])), "out while en is low")
    back, ratios = event_return(data, params, probes, "glitch")
    glitch_release(data, params, probes, back, ratios)


# the baseline of out on either side of the clamp's release: its mean over this span
RELEASE_SPAN = 20e-6


def glitch_release(data, params, probes, back, ratios):
    """Print the clamp's release after en rises again and what it does to out's baseline and the gain.

    The glitch re-arms bias_gen's delay, so the divider is shorted (pg on
    pre_hi) until the release. The baseline before the release is out's mean
    over RELEASE_SPAN before it; every sample after it, probe windows left
    out, is judged against that. Probes after the return are sorted into
    those with the divider shorted and those after the release; each group
    must hold at least one.
    """
    t, v = data["time"], data["v(out)"]
    rise = params["t_event_end"]
    vdd = float(np.mean(data["v(vdd)"]))
    clamp = data[CLAMP_COLUMNS[0]]
    if float(np.max(clamp[(t >= params["t_event"]) & (t <= rise)])) < vdd / 2:
        raise MeasureError("the clamp does not rise while en is low: the glitch did not re-arm it")
    release = release_time(t, clamp, rise, t[-1], vdd / 2)
    at = rise + release
    show("release_ms", release * 1e3, f"clamp through {vdd / 2:.2f} V after en rises again")
    for probe in probes:
        if at - PROBE_WINDOW < probe < at + RELEASE_SPAN:
            raise MeasureError(f"the probe at {probe * 1e6:.0f} us falls on the release at {at * 1e6:.0f} us")
    before = (t >= at - RELEASE_SPAN) & (t < at)
    if np.count_nonzero(before) < 3:
        raise MeasureError("fewer than 3 samples before the release")
    base = float(np.mean(v[before]))
    judged = t >= at
    for probe in probes:
        judged &= ~((t >= probe) & (t <= probe + PROBE_WINDOW))
    if np.count_nonzero(judged) < 3 or t[-1] < at + RETURN_SHOWN:
        raise MeasureError(f"the record ends {(t[-1] - at) * 1e6:.0f} us after the release: its effect is not shown")
    full_scale = pulse_heights(t, v, [(params["t_ref"], PROBE_ELECTRONS)])[0][PROBE_ELECTRONS] * 250000 / PROBE_ELECTRONS
    moved = v[judged] - base
    worst = int(np.argmax(np.abs(moved)))
    show("release_out_mv", moved[worst] * 1e3,
         f"largest move of out from its baseline before the release ({base:.4f} V), probes left out, "
         f"{(t[judged][worst] - at) * 1e3:.2f} ms after it, {moved[worst] / full_scale * 100:+.3f}% FS")
    # pg against pre_hi up to the next probe (a probe moves pre_hi for some 0.5 ms, pg by a seventh of it)
    following = [probe for probe in probes if probe > at]
    until = min(following[0] if following else t[-1], at + 2e-3)
    after = (t >= at) & (t <= until)
    offset = (data[CLAMP_COLUMNS[1]] - data["v(xc.pre_hi)"])[after]
    worst = int(np.argmax(np.abs(offset)))
    show("release_pg_mv", offset[worst] * 1e3, f"largest pg - pre_hi from the release to {(until - at) * 1e3:.2f} ms "
         f"after it (the next probe, or 2 ms), {(t[after][worst] - at) * 1e3:.2f} ms after it")
    shorted = [ratio - 100 for probe, ratio in zip(probes, ratios) if rise + back <= probe < at]
    released = [ratio - 100 for probe, ratio in zip(probes, ratios) if probe >= at]
    if not shorted or not released:
        raise MeasureError(f"{len(shorted)} probes once back with the divider shorted and {len(released)} after "
                           "the release: each must have at least one")
    worst = max(shorted, key=abs)
    show("gain_shorted_pct", abs(worst), f"largest change of a probe's gain once back, divider shorted ({worst:+.3f}%)")
    worst = max(released, key=abs)
    show("gain_released_pct", abs(worst), f"largest change of a probe's gain after the release ({worst:+.3f}%)")


def leakstep(folder):
    params, data, probes = event_record(folder, "leakstep")
    t = data["time"]
    # the step's size from the sensor's current, before it and at the end of the record
    before = float(np.mean(data["i(vs)"][(t >= params["t_ref"] - QUIET_SPAN) & (t < params["t_ref"])]))
    late = float(np.mean(data["i(vs)"][t >= t[-1] - 10e-6]))
    step = late - before
    if abs(step - params["step"]) > 0.02 * params["step"]:
        raise MeasureError(f"the leakage steps by {step * 1e9:.4g} nA, not {params['step'] * 1e9:.4g} nA within 2%")
    show("step_na", step * 1e9, "sensor leakage step")
    back, _ = event_return(data, params, probes, "step")
    clamp_off(data, params["t_event"], t[-1], "after the step")
    base = baseline(t, data["v(out)"], params["t_event"], BASELINE_SPAN)
    show("shift_mv", (baseline(t, data["v(out)"], t[-1], BASELINE_SPAN) - base) * 1e3,
         f"out at the end against before the step ({back * 1e6:.0f} us back)")


BENCHES = {"pulses": pulses, "inl": inl, "leakage": leakage, "power": power, "noise": noise,
           "stability": stability, "startup": startup, "linear": linear,
           "mismatch": mismatch, "overload": overload, "enable": enable, "leakstep": leakstep}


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
