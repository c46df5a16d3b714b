# ------------------------------------------------------------------------------
# characterise.py: model parameters from block runs, and the model's check
# ------------------------------------------------------------------------------
"""The command of the signoff bench `model`.

Runs the decks of benches/model/ in $SIGNOFF_DIR on this corner's netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), derives the model's parameters from the
block runs, writes them as the .model card dowsefe_model.spice, runs the model
and the transistor channel on 25,000 and 250,000 e, and prints every parameter
with the block run it came from, and agree_pct. Exits non-zero when a run or a
measurement fails.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

from dowsefe import MeasureError, enc_electrons, read_table
from dowsefe.fits import _lowpass, admittance_rc, agree_pct, basis_fit, crrc_fit, decay_fit, divider_fit, flat_gain
from dowsefe.fits import gain_polynomial, lowpass_fit, mirror_fit, power_law_fit, rise_time, scaled_copy, shaper_fit
from dowsefe.fits import tanh_fit
from dowsefe.divider import capacitance, gate_divider
from dowsefe.post import ELECTRON, gain_mv_fc, pulse_heights, show

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "dowsefe.osdi")
CHANNEL = os.path.join(ROOT, "spice", "dowsefe_channel.spice")
INCLUDES = [os.path.join(ROOT, "spice", "nip_sensor.spice"), CHANNEL]

CHARGE = 25000 * ELECTRON
SENSOR_C = 0.2e-12
R1_LOAD = 56e3
# the bench's load on out
LOAD_C = 1e-12
# the open-loop preamplifier's DC loop; its gain and its input capacitance are
# read below its own pole (near 300 kHz), where the input's Miller share is
# whole: above it the capacitance falls by about a third
R_FB = 1e12
GAIN_BAND = (10.0, 100.0)
INPUT_BAND = (10e3, 100e3)
# the follower's output impedance, below its second pole
FOLLOWER_BAND = (100e3, 3e6)
# the front end's large-signal runs: charges in units of 25,000 e, charge at 8 us
CHARGES = [1, 4, 7, 10]
CHARGE_AT = 8e-6
# the span after each charge over which the shaper's input is taken
PULSE_SPAN = 6e-6
# two charges 40 us apart (175,000 then 250,000 e), the second riding on the
# first, in units of 25,000 e
SEQUENCE = [7, 10]
SECOND_AT = 48e-6
# pre_hi's rest for the large-signal terms is its low-pass through the one of
# these that gives the second charge of SEQUENCE best; none is longer than the
# pair's source nodes take to settle, so that the leakage loop's slow level
# (hundreds of us) stays out of a charge's terms
REST_TIMES = [2e-6, 5e-6, 10e-6, 20e-6, 50e-6]
# the shaper bench's steps: sizes in units of the 25,000 e step, 12 us apart from 4 us
STEPS = [1, 4, 7, 10]
STEP_AT = [4e-6, 16e-6, 28e-6, 40e-6]
# the channel's wire loads kept on the front end's nets (dowsefe_open's names)
WIRES = {"in": "cw_in", "cf": "cw_prehi"}
# the front end's input-referred spectrum is fitted over a wider band than the
# back end's, which, referred to pre, rises steeply below the shaper's band
FRONT_BAND = (1e3, 10e6)
BACK_BAND = (10e3, 3e6)
NOISE_FIT_ERROR = 0.25
# the pair's current, from its own .ac, must share pre_hi as pg's ratio does, within 5%
DIVIDER_AGREE = 0.05
# ngspice's own warnings while stepping to an operating point are not failures
SIM_ERRORS = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small"
                        r"|doAnalyses: .*(failed|aborted)|no such vector", re.M)


# ---- runs ---------------------------------------------------------------------
def run(folder, name, params, header, netlist, cards="", as_name=None):
    """Write benches/model/NAME.sp into folder with the corner's files and params; run ngspice.

    With as_name the deck, its log and its NAME.txt output take that name.
    """
    with open(os.path.join(DECKS, name + ".sp"), encoding="ascii") as handle:
        title, *body = handle.read().splitlines()
    if as_name:
        body = [line.replace(f"{name}.txt", f"{as_name}.txt") for line in body]
        name_out = as_name
    else:
        name_out = name
    lines = [title, f".include {header}", f".include {netlist}"] + [f".include {path}" for path in INCLUDES]
    lines += [f".param {key} = {value:.9g}" for key, value in params.items()]
    lines += cards.splitlines()
    control = False
    for line in body:
        # ngspice's control language reads no .param: the deck's {NAME} there is filled in
        control = control or line.strip().lower() == ".control"
        if control:
            for key, value in params.items():
                line = line.replace("{" + key + "}", f"{value:.9g}")
        lines.append(line)
        if line.strip().lower() == ".control" and name == "model":
            lines.append(f"pre_osdi {OSDI}")
    deck = os.path.join(folder, name_out + ".sp")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")

    log = os.path.join(folder, name_out + ".log")
    with open(log, "w", encoding="ascii") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    found = SIM_ERRORS.search(text)
    if result.returncode != 0 or found:
        raise MeasureError(f"{name_out}: ngspice failed ({found.group(0) if found else 'exit ' + str(result.returncode)}), see {log}")


def subcircuit_devices(netlist, cell, nodes, kind):
    """The instance lines in subcircuit cell that join nodes and are of kind (by model name), split."""
    try:
        with open(netlist, encoding="ascii", errors="replace") as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {cell} in {netlist}")
    return [line.split() for line in match.group(0).splitlines()
            if len(line.split()) > len(nodes) + 1 and line.split()[1:len(nodes) + 1] == nodes
            and kind in line.split()[len(nodes) + 1]]


def subcircuit_device(netlist, cell, nodes, kind):
    """The one instance line in subcircuit cell that joins nodes and is of kind (by model name)."""
    found = subcircuit_devices(netlist, cell, nodes, kind)
    if len(found) != 1:
        raise MeasureError(f"{cell}: {len(found)} devices of {kind} on {' '.join(nodes)}, expected one")
    return found[0]


def copy_subcircuit(name, device):
    """A two-terminal subcircuit name (a b) holding a copy of an instance line."""
    return f".subckt {name} a b\n" + " ".join([device[0], "a", "b"] + device[3:]) + "\n.ends"


def wire_loads(path=CHANNEL):
    """Capacitance of the wire loads on each of WIRES' nets in dowsefe_open: deck parameter -> F."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\.subckt\s+dowsefe_open\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit dowsefe_open in {path}")
    loads = {name: 0.0 for name in WIRES.values()}
    for fields in (line.split() for line in match.group(0).splitlines()):
        if len(fields) == 4 and fields[0].lower().startswith("cw") and fields[2] == "vss" and fields[1] in WIRES:
            loads[WIRES[fields[1]]] += spice_number(fields[3])
    if not all(loads.values()):
        raise MeasureError(f"{path}: no wire load on {', '.join(net for net in WIRES if not loads[WIRES[net]])}")
    return loads


def spice_number(text):
    """A SPICE value with its scale suffix (f p n u m k meg g t)."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise MeasureError(f"unreadable value {text!r}")
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def ac_table(path, columns):
    """Frequency and complex columns of an .ac wrdata (NAME_re, NAME_im) file: frequency, name -> array."""
    names = [f"{name}_{part}" for name in columns for part in ("re", "im")]
    data = read_table(path, ["frequency"] + names)
    frequency = np.real(np.asarray(data["frequency"]))
    return frequency, {name: np.real(data[f"{name}_re"]) + 1j * np.real(data[f"{name}_im"]) for name in columns}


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
    try:
        amplitude, tau_f, offset = decay_fit(t, data["v(pre_hi)"], 12e-6)
        step = offset + amplitude * math.exp((12e-6 - start) / tau_f) - pre_hi
    except MeasureError:
        # a decay far slower than the run (the pair behind a gate divider): a line over 20 us
        early = (t >= 12e-6) & (t < 32e-6)
        slope, level = np.polyfit(t[early], data["v(pre_hi)"][early], 1)
        step = slope * start + level - pre_hi
        if slope >= 0 or step <= 0:
            raise MeasureError("front end: pre_hi neither decays as one exponential nor falls along a line")
        tau_f = step / -slope
    if step <= 0:
        raise MeasureError(f"front end: pre_hi steps by {step:.4g} V, not up")
    # the step the model takes is pre_hi's top within 1 us: the pair starts late
    # and the decay's line back to the charge overstates it by about 2%
    top = float(np.max(data["v(pre_hi)"][(t > start) & (t < start + 1e-6)])) - pre_hi
    extrapolated, step = step, top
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
            "extrapolated": extrapolated,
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
    # a CR-RC with a delay for the start, then the model's own shaper, OTA pole and all
    area, tau1, tau2, delay = crrc_fit(t[first], data["v(sho)"][first] - sho, 4e-6, step)
    tau1, tau2, k_sh, gbw = shaper_fit(t[first], data["v(sho)"][first] - sho, 4e-6, step, c1, (tau1, tau2, area / tau2))
    area = k_sh * tau2
    pulse = (t >= 3.9e-6) & (t < 12e-6)

    # compression: the four steps' excursions of sho as a cubic in the
    # excursion; the fitted C1 R2 is the small signal's, so the first step's
    # own compression is taken out of it
    excursions = []
    for start in STEP_AT:
        level = float(np.mean(data["v(sho)"][(t >= start - 1.5e-6) & (t < start - 0.05e-6)]))
        excursions.append(float(np.min(data["v(sho)"][(t > start) & (t < start + 11.9e-6)])) - level)
    if max(excursions) >= 0:
        raise MeasureError("shaper: a step gives no falling pulse at sho")
    linear, r1, r2 = gain_polynomial(STEPS, excursions)
    k_nl, k_nl3 = r1 / linear, r2 / linear**2
    area /= 1 + r1 + r2
    a_sf, tau_out = lowpass_fit(t[pulse], data["v(sho)"][pulse] - sho, data["v(out)"][pulse] - out)

    # noise referred to pre: white and 1/f at pre, white and 1/f current into
    # the summing node, white at the follower, each through the fitted shaper
    c1_r2, omega = area, (lambda f: 2 * math.pi * f)
    at_sum = (lambda f: (1 + (omega(f) * tau1)**2) / (omega(f) * c1)**2)
    at_out = (lambda f: (1 + (omega(f) * tau1)**2) * (1 + (omega(f) * tau2)**2) / (a_sf * omega(f) * c1_r2)**2)
    bases = [lambda f: np.ones_like(f), lambda f: 1 / f, at_sum, lambda f: at_sum(f) / f, at_out]
    spectrum = read_table(os.path.join(folder, "shaper_noise.txt"), ["frequency", "inoise_spectrum"])
    terms, error = basis_fit(spectrum["frequency"], spectrum["inoise_spectrum"], bases, *BACK_BAND)
    return {"sho": sho, "out": out, "vsh": vsh, "c1": c1, "area": area, "tau1": tau1, "tau2": tau2, "gbw": gbw,
            "delay": delay, "a_sf": a_sf, "tau_out": tau_out, "k_nl": k_nl, "k_nl3": k_nl3,
            "compression": 1 - excursions[-1] / (STEPS[-1] * excursions[0]), "noise": terms, "noise_error": error}


def divider(folder):
    """The pair gate's divider from divider.sp: CA, CB, the gates' capacitance and M22's resistance."""
    frequency, ac = ac_table(os.path.join(folder, "divider.txt"), ["pg", "ca", "cb"])
    return gate_divider(frequency, ac["pg"], capacitance(frequency, ac["ca"]), capacitance(frequency, ac["cb"]))


def feedback(folder, gate):
    """The pair, its PZ replica and the leakage mirror; gate is divider()'s, or None where krum_fb has none."""
    frequency, ac = ac_table(os.path.join(folder, "feedback_ac.txt"), ["g"])
    # the pair's own current must show the divider that pg's ratio gives
    share, _ = divider_fit(frequency, ac["g"])
    if gate is None:
        if share < 1:
            raise MeasureError(f"the pair's current shows a gate divider (share {share:.4g}) in a krum_fb with no CA")
        k_pg, tau_pg = 1.0, None
    else:
        k_pg, tau_pg = gate["k_pg"], gate["tau_pg"]
        if abs(share / k_pg - 1) > DIVIDER_AGREE:
            raise MeasureError(f"the pair's current shares {share:.4g} of pre_hi, pg's ratio {k_pg:.4g}")

    lp = read_table(os.path.join(folder, "feedback_lp.txt"), ["time", "i(vin)", "v(lp)"])
    t = lp["time"]
    rest = (t >= 30e-6) & (t < 49.9e-6)
    lp_rest = float(np.mean(lp["v(lp)"][rest]))
    # the pair's source nodes settle within tens of us; the mirror after them
    tau_lp = mirror_fit(t, lp["i(vin)"], 50e-6, 100e-6, k_pg, tau_pg)

    sweep = read_table(os.path.join(folder, "feedback_dc.txt"), ["v-sweep", "i(vin)", "i(vpz)", "v(vref_pre)"])
    x = sweep["v-sweep"]
    offset, amplitude, centre, scale = tanh_fit(x, sweep["i(vin)"])
    gain, pz_offset = scaled_copy(x, sweep["i(vpz)"], centre, scale)
    return {"lp_rest": lp_rest, "tau_lp": tau_lp, "offset": offset, "ik": 2 * amplitude, "centre": centre,
            "veff": scale / 2, "vref": float(np.mean(sweep["v(vref_pre)"])) + centre,
            "n_pz": gain / amplitude, "i_pz0": pz_offset, "k_pg": k_pg, "tau_pg": tau_pg, "k_pg_pair": share}


def lp_rest_first(folder):
    lp = read_table(os.path.join(folder, "feedback_lp.txt"), ["time", "v(lp)"])
    rest = (lp["time"] >= 30e-6) & (lp["time"] < 49.9e-6)
    return float(np.mean(lp["v(lp)"][rest]))


def preamp_open(folder):
    """Open-loop gain and the input's capacitance less Cf's share, from the .ac of preamp_open.sp."""
    frequency, ac = ac_table(os.path.join(folder, "preamp_open.txt"), ["in", "out"])
    gain = ac["out"] / ac["in"]
    a_pre = flat_gain(frequency, gain, *GAIN_BAND)
    # Iin is 1 A: Y = 1 / v(in), less what Rfb returns from pre_hi
    admittance = 1 / ac["in"] - (1 - gain) / R_FB
    _, total = admittance_rc(frequency, admittance, *INPUT_BAND, spread=0.05, conductance=False)
    return {"a_pre": a_pre, "c_total": total}


def follower(folder):
    """The follower's output resistance and capacitor from the .ac of follower.sp."""
    frequency, ac = ac_table(os.path.join(folder, "follower.txt"), ["z"])
    conductance, capacitance = admittance_rc(frequency, 1 / ac["z"], *FOLLOWER_BAND, spread=0.05)
    if conductance <= 0:
        raise MeasureError("follower: no conductance at out")
    return {"r": 1 / conductance, "c": capacitance}


def supply(folder):
    """Idle supply current of the leaves on their own sources, and the ibias pin."""
    columns = ["i(vbias)", "i(vpre)", "i(vfb)", "i(vsh)", "i(vbuf)", "i(vtune)"]
    data = read_table(os.path.join(folder, "supply.txt"), ["time"] + columns + ["i(vpin)", "v(ibias)"])
    idle = data["time"] >= data["time"][-1] - 10e-6
    if np.count_nonzero(idle) < 3:
        raise MeasureError("supply: fewer than 3 samples in the last 10 us")
    blocks = {name: -float(np.mean(data[name][idle])) for name in columns}
    if min(blocks.values()) <= 0:
        raise MeasureError(f"supply: a block draws no current ({blocks})")
    pin, level = float(np.mean(data["i(vpin)"][idle])), float(np.mean(data["v(ibias)"][idle]))
    if pin <= 0 or level <= 0:
        raise MeasureError(f"supply: ibias takes {pin:.4g} A at {level:.4g} V")
    return {"idd": sum(blocks.values()), "pin": pin, "r_ib": level / pin}


def large_signal(folder, fe, sh, fb):
    """The front end's gain beyond the model's own structure: k_pf1, k_pf2, k_pf3 and tau_rest.

    Each run's currents into C1's copy and from the PZ replica are taken
    through the shaper's fitted time constants to what the shaper receives.
    The model's own is the first run's load current scaled by the charge, with
    the model's replica, a tanh of the same pre_hi through the same divider.
    What the model lacks at each isolated charge's peak is fitted by a linear,
    a square and a cube term of pre_hi's excursion from its low-pass through
    tau_rest, as the pre follower carries them. The linear term is the
    replica's fast share that a static tanh lacks. tau_rest is the one of
    REST_TIMES whose terms give the second charge of SEQUENCE, which arrives
    on what the first left, closest to its run.
    """
    def shaped(grid, load, replica):
        return _lowpass(grid, load + _lowpass(grid, replica, sh["tau1"]), sh["tau2"])

    def through_c1(grid, wave):
        return _lowpass(grid, sh["c1"] * np.gradient(wave, grid), sh["tau1"])

    def read(name):
        data = read_table(os.path.join(folder, f"{name}.txt"), ["time", "v(pre_hi)", "v(pre)", "i(vpz)", "i(vload)"])
        t = data["time"]
        rest = (t >= CHARGE_AT - 3e-6) & (t < CHARGE_AT - 0.1e-6)
        grid = np.arange(CHARGE_AT - 1e-6, t[-1], 2e-9)
        return grid, {name: np.interp(grid, t, data[name] - float(np.mean(data[name][rest])))
                      for name in ("v(pre_hi)", "i(vpz)", "i(vload)")}

    # events: (grid, columns, charge time, the model's own load current)
    first_grid, first = read(f"frontend_charge_{CHARGES[0]}")
    events = []
    for multiple in CHARGES:
        grid, columns = read(f"frontend_charge_{multiple}")
        events.append((grid, columns, CHARGE_AT, multiple / CHARGES[0] * np.interp(grid, first_grid, first["i(vload)"])))
    grid, columns = read("frontend_charge_sequence")
    own = sum(multiple / CHARGES[0] * np.interp(grid - start + CHARGE_AT, first_grid, first["i(vload)"], left=0)
              for multiple, start in zip(SEQUENCE, (CHARGE_AT, SECOND_AT)))
    sequence = (grid, columns, SECOND_AT, own)

    def peak(grid, wave, start, at=None):
        # the response's change from the charge on: at its own peak, or at index at
        level = float(np.interp(start, grid, wave))
        after = np.flatnonzero((grid >= start) & (grid < start + PULSE_SPAN))
        top = after[int(np.argmax(np.abs(wave[after] - level)))] if at is None else at
        return wave[top] - level, top

    def figures(event, tau_rest):
        grid, columns, start, own = event
        pre_hi = columns["v(pre_hi)"]
        gate = pre_hi - (1 - fb["k_pg"]) * (pre_hi - _lowpass(grid, pre_hi, fb["tau_pg"])) if fb["tau_pg"] else pre_hi
        ours = fb["n_pz"] * fb["ik"] / 2 * np.tanh(gate / (2 * fb["veff"]))
        measured, top = peak(grid, shaped(grid, columns["i(vload)"], columns["i(vpz)"]), start)
        modelled, _ = peak(grid, shaped(grid, own, ours), start, top)
        excursion = pre_hi - _lowpass(grid, pre_hi, tau_rest)
        terms = [peak(grid, shaped(grid, through_c1(grid, excursion**power), 0 * grid), start, top)[0]
                 for power in (1, 2, 3)]
        return measured, modelled, terms

    best = None
    for tau_rest in REST_TIMES:
        found = [figures(event, tau_rest) for event in events]
        rows = np.array([terms for _, _, terms in found])
        values = np.array([measured - modelled for measured, modelled, _ in found])
        ks, *_ = np.linalg.lstsq(rows, values, rcond=None)
        measured, modelled, terms = figures(sequence, tau_rest)
        miss = abs((modelled + float(np.dot(ks, terms))) / measured - 1)
        if best is None or miss < best[0]:
            best = (miss, tau_rest, ks, found)
    miss, tau_rest, (k_pf1, k_pf2, k_pf3), found = best
    ratios = [measured / modelled for measured, modelled, _ in found]
    return {"k_pf1": float(k_pf1), "k_pf2": float(k_pf2), "k_pf3": float(k_pf3), "tau_rest": tau_rest,
            "gain_pct": 100 * (ratios[-1] / ratios[0] - 1), "sequence_miss_pct": 100 * miss}


# ---- the model card -------------------------------------------------------------
# the block run each parameter comes from, printed beside it
SOURCES = {
    "cf": "frontend.sp: 25,000 e over pre_hi's top within 1 us, less the finite gain's share",
    "cin": "preamp_open.sp: Im(Y)/w at in, 10-100 kHz, less cf; the wire load on in included",
    "vin0": "frontend.sp: in at rest, 1 nA",
    "gbw_pre": "frontend.sp: 10-90% rise of pre_hi, with cf, cin and the 0.2 pF sensor",
    "a_pre": "preamp_open.sp: |pre_hi / in|, 10-100 Hz",
    "a_pf": "frontend.sp: pre against pre_hi and the load current, from the step on",
    "v_pf": "frontend.sp: as a_pf",
    "r_pf": "frontend.sp: as a_pf",
    "k_pf1": "frontend_charge.sp: shaper input at 1, 4, 7 and 10 x 25,000 e less the model's own, at the peak",
    "k_pf2": "frontend_charge.sp: as k_pf1",
    "k_pf3": "frontend_charge.sp: as k_pf1",
    "tau_rest": "frontend_charge.sp: 250,000 e 40 us after 175,000 e, the best of 2 to 50 us",
    "vref": "feedback_dc.sp: centre of the pair's tanh, above vref_pre",
    "ik": "feedback_dc.sp: twice the tanh's amplitude",
    "veff": "feedback_dc.sp: half the tanh's scale",
    "ca": "divider.sp: CA's copy (krum_fb's own line), Im(I)/w at 0 V",
    "cb": "divider.sp: CB's copy (krum_fb's own line), Im(I)/w at vref_pre",
    "c_gate": "divider.sp: .ac of pg over pre_hi, (1 + s R CA) / (1 + s R C): C less CA and CB",
    "r_pg": "divider.sp: as c_gate, the zero's time constant R CA over CA (M22 at pre_hi's rest)",
    "tau_lp": "feedback_lp.sp: the in current after a 5 mV step of pre_hi",
    "n_pz": "feedback_dc.sp: the PZ current's tanh over the pair's",
    "i_pz0": "feedback_dc.sp: the PZ current's offset",
    "c1": "shaper.sp: C1's copy charged at 1 V/us",
    "tau1": "shaper.sp: the model's shaper fitted to the first step",
    "tau2": "shaper.sp: as tau1",
    "k_sh": "shaper.sp: as tau1, C1 R2 over tau2, less the first step's compression",
    "vsh": "shaper.sp: vref_sh at rest",
    "gbw_sh": "shaper.sp: as tau1",
    "a_sf": "shaper.sp: out against sho, low-pass fit",
    "v_sf": "shaper.sp: out and sho at rest",
    "k_nl": "shaper.sp: sho at 1, 4, 7 and 10 x the 25,000 e step",
    "k_nl3": "shaper.sp: as k_nl",
    "r_out": "shaper.sp: the low-pass fit's time constant over c_out and the bench's 1 pF",
    "c_out": "follower.sp: Im(Y)/w at out, 0.1-3 MHz",
    "r_ib": "supply.sp: ibias over the pin current",
    "ib0": "supply.sp: the pin current",
    "idd": "supply.sp: the leaves' own supplies, added",
    "sin_w": "frontend.sp: .noise at pre, less the sensor's shot noise",
    "sin_f": "frontend.sp: .noise at pre",
    "sen_w": "frontend.sp: .noise at pre, over the input's capacitance",
    "sen_f": "frontend.sp: as sen_w",
    "sb_w": "shaper.sp: .noise at out referred to pre",
    "sb_f": "shaper.sp: as sb_w",
    "si_w": "shaper.sp: as sb_w",
    "si_f": "shaper.sp: as sb_w",
    "so_w": "shaper.sp: as sb_w",
}


def card(fe, sh, fb, op, fo, su, ls, gate=None):
    cin = op["c_total"] - CHARGE / fe["step"]
    if cin <= 0:
        raise MeasureError(f"the input capacitance less Cf reads {cin:.4g} F")
    # step = Q / (cf + (cf + sensor + cin) / a_pre)
    cf = (CHARGE / fe["step"] - (SENSOR_C + cin) / op["a_pre"]) / (1 + 1 / op["a_pre"])
    cin = op["c_total"] - cf
    total = SENSOR_C + cin + cf
    tau_r = fe["rise"] / math.log(9)
    omega = 2 * math.pi * total
    parallel_f, parallel_w, series_f, series_w = fe["noise"]
    back_w, back_f, sum_w, sum_f, out_w = sh["noise"]
    params = {
        "cf": cf, "cin": cin, "vin0": fe["in"], "gbw_pre": total / (2 * math.pi * cf * tau_r), "a_pre": op["a_pre"],
        "a_pf": fe["a_pf"], "v_pf": fe["v_pf"], "r_pf": fe["r_pf"], "k_pf1": ls["k_pf1"], "k_pf2": ls["k_pf2"], "k_pf3": ls["k_pf3"],
        "tau_rest": ls["tau_rest"],
        "vref": fb["vref"], "ik": fb["ik"], "veff": fb["veff"],
        # no divider: CA 0, the gates on pre_hi; r_pg is then unused
        "ca": gate["ca"] if gate else 0.0, "cb": gate["cb"] if gate else 0.0,
        "c_gate": gate["c_gate"] if gate else 0.0, "r_pg": gate["r_pg"] if gate else 1e9,
        "tau_lp": fb["tau_lp"],
        "n_pz": fb["n_pz"], "i_pz0": fb["i_pz0"],
        "c1": sh["c1"], "tau1": sh["tau1"], "tau2": sh["tau2"], "k_sh": sh["area"] / sh["tau2"],
        "vsh": sh["vsh"], "gbw_sh": sh["gbw"],
        "a_sf": sh["a_sf"], "v_sf": sh["out"] - sh["a_sf"] * sh["sho"],
        "k_nl": sh["k_nl"], "k_nl3": sh["k_nl3"], "r_out": sh["tau_out"] / (fo["c"] + LOAD_C), "c_out": fo["c"],
        "r_ib": su["r_ib"], "ib0": su["pin"], "idd": su["idd"],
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
    c1_copy = copy_subcircuit("c1_copy", subcircuit_device(netlist, "crrc_shaper", ["pre", "pz"], "cap_mim"))
    wires = wire_loads()

    # block runs
    run(folder, "frontend", {"r1_load": R1_LOAD, **wires}, header, netlist, c1_copy)
    fe = front_end(folder)
    run(folder, "preamp_open", {"r1_load": R1_LOAD, "prehi_rest": fe["pre_hi"], "in_rest": fe["in"], "r_fb": R_FB,
                                **wires}, header, netlist, c1_copy)
    op = preamp_open(folder)
    run(folder, "shaper", {"pre_rest": fe["pre"], "step": fe["step"] * fe["a_pf"]}, header, netlist, c1_copy)
    sh = shaper(folder, fe["step"] * fe["a_pf"])
    run(folder, "follower", {"sho_rest": sh["sho"]}, header, netlist)
    fo = follower(folder)
    run(folder, "feedback_lp", {"in_rest": fe["in"]}, header, netlist)
    lp_rest = lp_rest_first(folder)
    run(folder, "feedback_dc", {"in_rest": fe["in"], "lp_rest": lp_rest}, header, netlist)
    # the pair gate's divider, where krum_fb has one: CA pre_hi-pg over CB pg-vss
    ca = subcircuit_devices(netlist, "krum_fb", ["pre_hi", "pg"], "cap_mim")
    cb = subcircuit_devices(netlist, "krum_fb", ["pg", "vss"], "cap_mim")
    if len(ca) > 1 or len(cb) > 1 or len(ca) != len(cb):
        raise MeasureError(f"krum_fb: {len(ca)} capacitors from pre_hi to pg and {len(cb)} from pg to vss, "
                           "expected one each or none")
    gate = None
    if ca:
        copies = copy_subcircuit("ca_copy", ca[0]) + "\n" + copy_subcircuit("cb_copy", cb[0])
        run(folder, "divider", {"in_rest": fe["in"], "lp_rest": lp_rest}, header, netlist, copies)
        gate = divider(folder)
    fb = feedback(folder, gate)
    run(folder, "supply", {}, header, netlist)
    su = supply(folder)
    # two at a time, the limit for one bench
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, folder, "frontend_charge", {"r1_load": R1_LOAD, "charge": 25000 * multiple, "second": 0,
                                                             "stop": CHARGE_AT + 8e-6, **wires},
                            header, netlist, c1_copy, f"frontend_charge_{multiple}") for multiple in CHARGES]
        jobs.append(pool.submit(run, folder, "frontend_charge", {"r1_load": R1_LOAD, "charge": 25000 * SEQUENCE[0],
                                                                  "second": 25000 * SEQUENCE[1],
                                                                  "stop": SECOND_AT + 8e-6, **wires},
                                header, netlist, c1_copy, "frontend_charge_sequence"))
        for job in jobs:
            job.result()
    ls = large_signal(folder, fe, sh, fb)

    # the transistor channel and the model
    run(folder, "channel", {}, header, netlist)
    channel = read_table(os.path.join(folder, "channel_tran.txt"), ["time", "v(out)", "v(out2)", "i(vdd)"])
    idle = (channel["time"] >= 2e-6) & (channel["time"] < 4.9e-6)
    idd_channel = -float(np.mean(channel["i(vdd)"][idle])) / 2
    heights, times = pulse_heights(channel["time"], channel["v(out)"], [(5e-6, 25000)])
    full, _ = pulse_heights(channel["time"], channel["v(out2)"], [(5e-6, 250000)])

    params, text = card(fe, sh, fb, op, fo, su, ls, gate)
    with open(os.path.join(folder, "dowsefe_model.spice"), "w", encoding="ascii") as handle:
        handle.write(text + "\n")
    run(folder, "model", {}, header, netlist, text)
    model = read_table(os.path.join(folder, "model_tran.txt"), ["time", "v(out0)", "v(out1)", "v(out2)"])
    model_heights, model_times = pulse_heights(model["time"], model["v(out0)"], [(5e-6, 25000)])
    leak_heights, _ = pulse_heights(model["time"], model["v(out1)"], [(5e-6, 25000)])
    model_full, _ = pulse_heights(model["time"], model["v(out2)"], [(5e-6, 250000)])

    # figures
    sources = dict(SOURCES)
    if gate is None:
        for key in ("ca", "cb", "c_gate", "r_pg"):
            sources[key] = "krum_fb has no capacitor from pre_hi to pg: no divider" + ("; unused" if key == "r_pg" else "")
    for key, value in params.items():
        show(f"p_{key}", value, sources[key])
    show("step_prehi_mv", fe["step"] * 1e3, "front end, 25,000 e with 1 nA, top within 1 us")
    show("step_prehi_line_mv", fe["extrapolated"] * 1e3, "the decay's line back to the charge")
    show("tau_f_us", fe["tau_f"] * 1e6, "front end, decay of pre_hi")
    show("tau_f_pair_us", params["cf"] * 4 * fb["veff"] / (fb["ik"] * fb["k_pg"]) * 1e6,
         "Cf over the pair's slope at balance, seen from pre_hi")
    show("ilim_na", fb["ik"] / 2 * 1e9, "pair's current limit, half its tail")
    show("k_pg", fb["k_pg"], "the pair gate's fast share of pre_hi, ca / (ca + cb + c_gate)")
    show("k_pg_pair", fb["k_pg_pair"], "feedback_dc.sp: .ac of the pair's current, its high-frequency share, against k_pg")
    if gate is not None:
        show("tau_pg_ms", gate["tau_pg"] * 1e3, "pg's return to pre_hi, r_pg (ca + cb + c_gate)")
    show("tau_lp_us", fb["tau_lp"] * 1e6)
    show("rise_ns", fe["rise"] * 1e9, "pre_hi, 10 to 90%")
    show("r_follower_ac", fo["r"], "follower.sp: 1/Re(Y) at out, against r_out")
    show("idd_channel_ua", idd_channel * 1e6, "channel.sp, against idd")
    show("shaper_gain", sh["area"] / sh["tau2"] / math.e, "C1 R2 / (e tau2)")
    show("shaper_compression_pct", sh["compression"] * 100, "gain at ten times the 25,000 e step, less")
    show("front_end_gain_250k_pct", ls["gain_pct"], "shaper input at 250,000 e over the model's own, against 25,000 e")
    show("front_end_sequence_miss_pct", ls["sequence_miss_pct"], "the second charge of two, the fitted terms against the run")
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
    show("gain_250k_transistor_mv_fc", gain_mv_fc(full[250000], 250000), "transistor channel, 0 nA")
    show("gain_250k_model_mv_fc", gain_mv_fc(model_full[250000], 250000), "model, 0 nA")
    show("compression_transistor_pct", 100 * (1 - full[250000] / (10 * transistor)),
         "250,000 e gain under the 25,000 e gain, transistors")
    show("compression_model_pct", 100 * (1 - model_full[250000] / (10 * ours)),
         "250,000 e gain under the 25,000 e gain, model")
    show("tpeak_transistor_us", (times[25000] - 5e-6) * 1e6)
    show("tpeak_model_us", (model_times[25000] - 5e-6) * 1e6)
    for label, stem, height in (("1 nA", "model_noise_1na", leak_heights[25000]),
                                ("0 nA", "model_noise_0na", ours)):
        spectrum = read_table(os.path.join(folder, stem + ".txt"), ["frequency", "onoise_spectrum"])
        enc = enc_electrons(spectrum["frequency"], spectrum["onoise_spectrum"], height / 25000)
        show("enc_model_e" if label == "1 nA" else "enc_model_noleak_e", enc, f"model, {label}")
    show("agree_250k_pct", agree_pct(model_full[250000], full[250000]), "250,000 e peak, model against transistors")
    show("agree_pct", agree_pct(ours, transistor), "25,000 e peak, model against transistors")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
