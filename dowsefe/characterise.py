# ------------------------------------------------------------------------------
# characterise.py: model parameters from block runs, and the model's check
# ------------------------------------------------------------------------------
"""The command of the signoff bench `model`.

Runs the decks of benches/model/ in $SIGNOFF_DIR on this corner's netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), derives the model's parameters from the
block runs, writes them as the .model card dowsefe_model.spice, runs the model
and the transistor channel on 25,000 e, and prints every parameter and
agree_pct. Exits non-zero when a run or a measurement fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from dowsefe import MeasureError, enc_electrons, read_table
from dowsefe.fits import agree_pct, basis_fit, crrc_fit, decay_fit, lowpass_fit, power_law_fit, rise_time
from dowsefe.fits import scaled_copy, tanh_fit
from dowsefe.post import ELECTRON, gain_mv_fc, pulse_heights, show

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "dowsefe.osdi")
INCLUDES = [os.path.join(ROOT, "spice", "nip_sensor.spice"), os.path.join(ROOT, "spice", "dowsefe_channel.spice")]

CHARGE = 25000 * ELECTRON
SENSOR_C = 0.2e-12
# the input device's gate (csa_preamp M1, 40 x 1 um) with its overlaps; an
# estimate, used only to split the input-referred noise and the rise
INPUT_C = 0.3e-12
R1_LOAD = 56e3
# the follower's output capacitor (sf_buffer C1, 31 x 31 um MIM) and the bench's load
OUT_C = 2e-12
LOAD_C = 1e-12
# the front end's input-referred spectrum is fitted over a wider band than the
# back end's, which, referred to pre, rises steeply below the shaper's band
FRONT_BAND = (1e3, 10e6)
BACK_BAND = (10e3, 3e6)
NOISE_FIT_ERROR = 0.25
# ngspice's own warnings while stepping to an operating point are not failures
SIM_ERRORS = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small"
                        r"|doAnalyses: .*(failed|aborted)|no such vector", re.M)


# ---- runs ---------------------------------------------------------------------
def run(folder, name, params, header, netlist, cards=""):
    """Write benches/model/NAME.sp into folder with the corner's files and params; run ngspice."""
    with open(os.path.join(DECKS, name + ".sp"), encoding="ascii") as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"] + [f".include {path}" for path in INCLUDES]
    lines += [f".param {key} = {value:.9g}" for key, value in params.items()]
    lines += cards.splitlines()
    for line in body:
        lines.append(line)
        if line.strip().lower() == ".control" and name == "model":
            lines.append(f"pre_osdi {OSDI}")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")

    log = os.path.join(folder, name + ".log")
    with open(log, "w", encoding="ascii") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    found = SIM_ERRORS.search(text)
    if result.returncode != 0 or found:
        raise MeasureError(f"{name}: ngspice failed ({found.group(0) if found else 'exit ' + str(result.returncode)}), see {log}")


def subcircuit_device(netlist, cell, nodes, kind):
    """The instance line in subcircuit cell that joins nodes and is of kind (by model name)."""
    try:
        with open(netlist, encoding="ascii", errors="replace") as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {cell} in {netlist}")
    found = [line.split() for line in match.group(0).splitlines()
             if len(line.split()) > len(nodes) + 1 and line.split()[1:len(nodes) + 1] == nodes
             and kind in line.split()[len(nodes) + 1]]
    if len(found) != 1:
        raise MeasureError(f"{cell}: {len(found)} devices of {kind} on {' '.join(nodes)}, expected one")
    return found[0]


# ---- block figures --------------------------------------------------------------
def front_end(folder):
    data = read_table(os.path.join(folder, "frontend_tran.txt"),
                      ["time", "v(pre_hi)", "v(pre)", "v(in)", "v(vref_pre)", "i(vs)", "i(vload)"])
    t = data["time"]
    rest = (t >= 6e-6) & (t < 9.9e-6)
    pre_hi, pre, vin = (float(np.mean(data[name][rest])) for name in ("v(pre_hi)", "v(pre)", "v(in)"))
    leak = float(np.mean(data["i(vs)"][rest]))

    # step at the charge from the decay fitted after it
    start = 10e-6 + 10e-9
    amplitude, tau_f, offset = decay_fit(t, data["v(pre_hi)"], 12e-6)
    step = offset + amplitude * math.exp((12e-6 - start) / tau_f) - pre_hi
    if step <= 0:
        raise MeasureError(f"front end: pre_hi steps by {step:.4g} V, not up")
    # pre = a_pf pre_hi + v_pf - r_pf i(vload), from the step on
    after = t > 9e-6
    basis = np.column_stack([data["v(pre_hi)"][after], np.ones(np.count_nonzero(after)), -data["i(vload)"][after]])
    (slope, level, r_pf), *_ = np.linalg.lstsq(basis, data["v(pre)"][after], rcond=None)
    if r_pf <= 0:
        raise MeasureError(f"front end: the follower's output resistance fits as {r_pf:.4g} Ohm")
    rise = rise_time(t, data["v(pre_hi)"], 10e-6)

    spectrum = read_table(os.path.join(folder, "frontend_noise.txt"), ["frequency", "inoise_spectrum"])
    terms, error = power_law_fit(spectrum["frequency"], spectrum["inoise_spectrum"], [-1, 0, 1, 2], *FRONT_BAND)
    return {"pre_hi": pre_hi, "pre": pre, "in": vin, "leak": leak, "step": step, "tau_f": tau_f,
            "a_pf": float(slope), "v_pf": float(level), "r_pf": float(r_pf), "rise": rise,
            "noise": terms, "noise_error": error}


def shaper(folder, step):
    names = ["time", "v(sho)", "v(out)", "v(pz)", "v(vref_sh)", "i(va)"]
    data = read_table(os.path.join(folder, "shaper_tran.txt"), names)
    t = data["time"]
    rest = (t >= 2.5e-6) & (t < 3.95e-6)
    sho, out, vsh = (float(np.mean(data[name][rest])) for name in ("v(sho)", "v(out)", "v(vref_sh)"))
    charging = (t >= 0.8e-6) & (t < 1.4e-6)
    c1 = float(np.mean(data["i(va)"][charging])) / 1e6
    if c1 <= 0:
        raise MeasureError(f"shaper: C1's copy reads {c1:.4g} F")
    first = t < 15.9e-6
    area, tau1, tau2, delay = crrc_fit(t[first], data["v(sho)"][first] - sho, 4e-6, step)
    pulse = (t >= 3.9e-6) & (t < 12e-6)

    # compression: the ten times larger step's height against the first's, as
    # a square law in the excursion of sho; the fitted C1 R2 is the small
    # signal's, so the first step's own compression is taken out of it
    small = sho - float(np.min(data["v(sho)"][(t > 4e-6) & first]))
    level = float(np.mean(data["v(sho)"][(t >= 14.5e-6) & (t < 15.95e-6)]))
    large = level - float(np.min(data["v(sho)"][t > 16e-6]))
    if small <= 0 or large <= 0:
        raise MeasureError("shaper: a step gives no falling pulse at sho")
    k_nl = (1 - large / (10 * small)) / (large - small)
    area /= 1 - k_nl * small
    a_sf, tau_out = lowpass_fit(t[pulse], data["v(sho)"][pulse] - sho, data["v(out)"][pulse] - out)

    # noise referred to pre: white and 1/f at pre, white and 1/f current into
    # the summing node, white at the follower, each through the fitted shaper
    c1_r2, omega = area, (lambda f: 2 * math.pi * f)
    at_sum = (lambda f: (1 + (omega(f) * tau1)**2) / (omega(f) * c1)**2)
    at_out = (lambda f: (1 + (omega(f) * tau1)**2) * (1 + (omega(f) * tau2)**2) / (a_sf * omega(f) * c1_r2)**2)
    bases = [lambda f: np.ones_like(f), lambda f: 1 / f, at_sum, lambda f: at_sum(f) / f, at_out]
    spectrum = read_table(os.path.join(folder, "shaper_noise.txt"), ["frequency", "inoise_spectrum"])
    terms, error = basis_fit(spectrum["frequency"], spectrum["inoise_spectrum"], bases, *BACK_BAND)
    return {"sho": sho, "out": out, "vsh": vsh, "c1": c1, "area": area, "tau1": tau1, "tau2": tau2,
            "delay": delay, "a_sf": a_sf, "tau_out": tau_out, "k_nl": k_nl,
            "compression": 1 - large / (10 * small), "noise": terms, "noise_error": error}


def feedback(folder):
    lp = read_table(os.path.join(folder, "feedback_lp.txt"), ["time", "i(vin)", "v(lp)"])
    t = lp["time"]
    rest = (t >= 30e-6) & (t < 49.9e-6)
    lp_rest = float(np.mean(lp["v(lp)"][rest]))
    # the pair's source nodes settle within tens of us; the mirror after them
    _, tau_lp, _ = decay_fit(t, lp["i(vin)"], 100e-6)

    sweep = read_table(os.path.join(folder, "feedback_dc.txt"), ["v-sweep", "i(vin)", "i(vpz)", "v(vref_pre)"])
    x = sweep["v-sweep"]
    offset, amplitude, centre, scale = tanh_fit(x, sweep["i(vin)"])
    gain, pz_offset = scaled_copy(x, sweep["i(vpz)"], centre, scale)
    return {"lp_rest": lp_rest, "tau_lp": tau_lp, "offset": offset, "ik": 2 * amplitude, "centre": centre,
            "veff": scale / 2, "vref": float(np.mean(sweep["v(vref_pre)"])) + centre,
            "n_pz": gain / amplitude, "i_pz0": pz_offset}


def lp_rest_first(folder):
    lp = read_table(os.path.join(folder, "feedback_lp.txt"), ["time", "v(lp)"])
    rest = (lp["time"] >= 30e-6) & (lp["time"] < 49.9e-6)
    return float(np.mean(lp["v(lp)"][rest]))


# ---- the model card -------------------------------------------------------------
def card(fe, sh, fb, idd, r_ib):
    cf = CHARGE / fe["step"]
    total = SENSOR_C + INPUT_C + cf
    tau_r = fe["rise"] / math.log(9)
    omega = 2 * math.pi * total
    parallel_f, parallel_w, series_f, series_w = fe["noise"]
    back_w, back_f, sum_w, sum_f, out_w = sh["noise"]
    beta = 1 / (1 + sh["area"] / sh["tau2"])
    params = {
        "cf": cf, "cin": INPUT_C, "vin0": fe["in"], "gbw_pre": total / (2 * math.pi * cf * tau_r),
        "a_pf": fe["a_pf"], "v_pf": fe["v_pf"], "r_pf": fe["r_pf"],
        "vref": fb["vref"], "ik": fb["ik"], "veff": fb["veff"], "tau_lp": fb["tau_lp"],
        "n_pz": fb["n_pz"], "i_pz0": fb["i_pz0"],
        "c1": sh["c1"], "tau1": sh["tau1"], "tau2": sh["tau2"], "k_sh": sh["area"] / sh["tau2"],
        "vsh": sh["vsh"], "gbw_sh": min(max(1 / (2 * math.pi * beta * max(sh["delay"], 1e-9)), 5e6), 500e6),
        "a_sf": sh["a_sf"], "v_sf": sh["out"] - sh["a_sf"] * sh["sho"],
        "k_nl": sh["k_nl"], "r_out": sh["tau_out"] / (OUT_C + LOAD_C), "c_out": OUT_C,
        "r_ib": r_ib, "idd": idd,
        # the sensor's own shot noise is taken out: the model's bench adds its sensor
        "sin_w": max(parallel_w - 2 * ELECTRON * abs(fe["leak"]), 0.0), "sin_f": parallel_f,
        "sen_w": series_w / omega**2, "sen_f": series_f / omega**2,
        "sb_w": back_w, "sb_f": back_f, "si_w": sum_w, "si_f": sum_f, "so_w": out_w,
    }
    text = ".model dowsefe_ch dowsefe\n" + "\n".join(f"+ {key}={value:.9g}" for key, value in params.items())
    return params, text


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI} is missing: make model")
    copy = subcircuit_device(netlist, "crrc_shaper", ["pre", "pz"], "cap_mim")
    c1_copy = ".subckt c1_copy a b\n" + " ".join([copy[0], "a", "b"] + copy[3:]) + "\n.ends"

    run(folder, "frontend", {"r1_load": R1_LOAD}, header, netlist, c1_copy)
    fe = front_end(folder)
    run(folder, "shaper", {"pre_rest": fe["pre"], "step": fe["step"] * fe["a_pf"]}, header, netlist, c1_copy)
    sh = shaper(folder, fe["step"] * fe["a_pf"])
    run(folder, "feedback_lp", {"in_rest": fe["in"]}, header, netlist)
    run(folder, "feedback_dc", {"in_rest": fe["in"], "lp_rest": lp_rest_first(folder)}, header, netlist)
    fb = feedback(folder)

    run(folder, "channel", {}, header, netlist)
    channel = read_table(os.path.join(folder, "channel_tran.txt"), ["time", "v(out)", "i(vdd)", "v(ibias)"])
    idle = (channel["time"] >= 2e-6) & (channel["time"] < 4.9e-6)
    idd = -float(np.mean(channel["i(vdd)"][idle]))
    v_ibias = float(np.mean(channel["v(ibias)"][idle]))
    r_ib = v_ibias / (1e-6 - v_ibias / 100e6)
    heights, times = pulse_heights(channel["time"], channel["v(out)"], [(5e-6, 25000)])

    params, text = card(fe, sh, fb, idd, r_ib)
    with open(os.path.join(folder, "dowsefe_model.spice"), "w", encoding="ascii") as handle:
        handle.write(text + "\n")
    run(folder, "model", {}, header, netlist, text)
    model = read_table(os.path.join(folder, "model_tran.txt"), ["time", "v(out0)", "v(out1)"])
    model_heights, model_times = pulse_heights(model["time"], model["v(out0)"], [(5e-6, 25000)])
    leak_heights, _ = pulse_heights(model["time"], model["v(out1)"], [(5e-6, 25000)])

    # figures
    for key, value in params.items():
        show(f"p_{key}", value)
    show("step_prehi_mv", fe["step"] * 1e3, "front end, 25,000 e with 1 nA")
    show("tau_f_us", fe["tau_f"] * 1e6, "front end, decay of pre_hi")
    show("tau_f_pair_us", params["cf"] * 4 * fb["veff"] / fb["ik"] * 1e6, "Cf over the pair's slope at balance")
    show("ilim_na", fb["ik"] / 2 * 1e9, "pair's current limit, half its tail")
    show("tau_lp_us", fb["tau_lp"] * 1e6)
    show("rise_ns", fe["rise"] * 1e9, "pre_hi, 10 to 90%")
    show("shaper_gain", sh["area"] / sh["tau2"] / math.e, "C1 R2 / (e tau2)")
    show("shaper_compression_pct", sh["compression"] * 100, "gain at ten times the 25,000 e step, less")
    show("shaper_tau1_us", sh["tau1"] * 1e6)
    show("shaper_tau2_us", sh["tau2"] * 1e6)
    show("noise_fit_error_front", fe["noise_error"], "largest relative error of the fitted power")
    show("noise_fit_error_back", sh["noise_error"], "largest relative error of the fitted power")
    if max(fe["noise_error"], sh["noise_error"]) > NOISE_FIT_ERROR:
        raise MeasureError("a noise fit misses its spectrum by more than 25% in power")

    transistor, ours = heights[25000], model_heights[25000]
    show("gain_transistor_mv_fc", gain_mv_fc(transistor, 25000), "transistor channel, 0 nA")
    show("gain_model_mv_fc", gain_mv_fc(ours, 25000), "model, 0 nA")
    show("gain_model_1na_mv_fc", gain_mv_fc(leak_heights[25000], 25000), "model, 1 nA")
    show("tpeak_transistor_us", (times[25000] - 5e-6) * 1e6)
    show("tpeak_model_us", (model_times[25000] - 5e-6) * 1e6)
    for label, stem, height in (("1 nA", "model_noise_1na", leak_heights[25000]),
                                ("0 nA", "model_noise_0na", ours)):
        spectrum = read_table(os.path.join(folder, stem + ".txt"), ["frequency", "onoise_spectrum"])
        enc = enc_electrons(spectrum["frequency"], spectrum["onoise_spectrum"], height / 25000)
        show("enc_model_e" if label == "1 nA" else "enc_model_noleak_e", enc, f"model, {label}")
    show("agree_pct", agree_pct(ours, transistor), "25,000 e peak, model against transistors")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
