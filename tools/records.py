# ------------------------------------------------------------------------------
# records.py: INL and count-rate records on the model
# ------------------------------------------------------------------------------
"""The records too long for CI, run on the behavioural model.

    python3 tools/records.py inl     full INL at every corner, into doc/records/inl.md and inl.png
    python3 tools/records.py rate    count-rate behaviour at every corner, into doc/records/rate.md and rate.png
    python3 tools/records.py burst-post
                                     figures of the transistor burst (the post of records/dowsefe.toml)
    --short                          tt alone, fewer charges or rates, into build/records/short/:
                                     a proof of the checks, never a record
    --schematic                      every block as schematic, in the model bench and the
                                     transistor checks alike, while the drawn cells lag it

Each record first runs the signoff bench `model` at every corner into
build/records/model and uses the .model card it writes for each corner; no
card is kept from an earlier run. Each record is checked against the
transistor channel at tt, and fails unless the model is within the bounds
below. A record names the commit it was made from; the tool refuses to run
on a tree with uncommitted changes, so that every record can be made again.
The record is written whatever fails, lists each failure and says whether
it may be published, and the exit status is 1 if anything failed.
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dowsefe import MeasureError, inl_pct, read_table  # noqa: E402
from dowsefe.characterise import SIM_ERRORS  # noqa: E402
from dowsefe.inl import inl_residuals_pct  # noqa: E402
from dowsefe.post import ELECTRON, INL_CHARGES, INL_STARTS, gain_mv_fc, idle_leakage, pulse_heights  # noqa: E402
from dowsefe.rate import arrivals, charge_current, isolated, rate_figures, reached_rate  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_rc_high", "ff_cold_hv", "ff_cold_lv"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:orange", "ff_hot": "tab:red",
           "ff_rc_high": "tab:purple", "ff_cold_hv": "tab:green", "ff_cold_lv": "tab:olive"}
OUT = os.path.join(ROOT, "build", "records")
DOCS = os.path.join(ROOT, "doc", "records")
OSDI = os.path.join(ROOT, "build", "model", "dowsefe.osdi")
SENSOR = os.path.join(ROOT, "spice", "nip_sensor.spice")
MODEL_RUN = "build/records/model"
MODEL_COMMAND = ["signoff", "sim", "signoff/dowsefe.toml", "model", "--corner", ",".join(CORNERS),
                 "-j", "5", "--out", MODEL_RUN]
MODEL_FIGURES = ["gain_transistor_mv_fc", "gain_model_mv_fc", "agree_pct"]
# model decks at once; one more process is the transistor check beside them
WORKERS = 3
# the sensor's charge pulse (spice/nip_sensor.spice): 20 ns of charge, 2 ns edges
PULSE_WIDTH = 20e-9
PULSE_EDGE = 2e-9
LEAKAGES = [(0, "0 nA"), (1e-9, "1 nA")]
# the model decks' tolerance: the benches' reltol=1e-4 lets the output settle
# within about 0.1 mV, 0.03% of full scale, more than the model's own INL
# (tighter abstol and chgtol stop some runs with a time step too small)
MODEL_OPTIONS = "reltol=1e-6"
# a time point this long before each charge, so that no step ends a sliver
# short of the charge's edge (seen to take up to 0.05% off a pulse)
AHEAD = 3e-9

# INL: log-spaced charges, one every 4 ms as the inl bench spaces its eleven,
# so that each meets a channel back at rest; time points every MARK_PITCH from
# 3 us before each charge to 3 us after it, and steps of up to INL_MAX_STEP between
INL_COUNT = 60
INL_FIRST = INL_STARTS[0]
INL_PITCH = INL_STARTS[1] - INL_STARTS[0]
INL_MAX_STEP = "20u"
INL_FULL_SCALE = 250000
# the same deck at tt with time points five times closer, to show the simulation's part
INL_FINE_PITCH = 5e-9
INL_BENCH = ["signoff", "sim", "signoff/dowsefe.toml", "inl", "--corner", "tt", "--out", "build/records/inl_tt"]

# rate: seeded Poisson arrivals of 25,000 e after a lone reference charge
RATE_CHARGE = 25000
RATES = [1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3]
RATE_EVENTS = 1000
RATE_SETTLING = 200
SEED = 20240
REFERENCE = 5e-6
TRAIN_START = 25e-6
ISOLATION = 10e-6
PEAK_WINDOW = 2e-6
LEVELS = [1.0, 2.0]
# time points every 25 ns over the peak window of each charge; longer steps between charges
MARK_PITCH = 25e-9
RATE_MAX_STEP = "10u"
TAIL = 10e-6

# the transistor checks' bounds: the model's INL over the INL bench's eleven
# charges within this of the transistors' (% FS), and its burst's baseline
# shift within this share of theirs
INL_CHECK = 0.1
BURST_CHECK = 0.2
# the blocks the transistor runs use: the drawn core extracted, or (--schematic) every block as schematic
PARTS = "core extracted, the other blocks as schematic"
SCHEMATIC_PARTS = "every block as schematic (`--schematic`: the drawn cells do not match it yet)"
MAKE_FLAGS = ""
# the line each record carries for the datasheet
CHECK_PASSED = "Record check: passed."
CHECK_FAILED = "Record check: failed."
CLEAN = "a clean tree"

# the transistor check: one short burst at 50 kHz at tt, 1 nA, on the model and on the transistors
BURST_RATE = 50e3
BURST_EVENTS = 20
BURST_DECK = "build/records/rate_burst.sp"
BURST_BENCH = ["signoff", "sim", "records/dowsefe.toml", "rate_burst", "--corner", "tt",
               "--out", "build/records/rate_tt"]


# ---- runs ---------------------------------------------------------------------
def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, cwd=ROOT).stdout.strip()


def changes():
    """Uncommitted changes outside the records' own folder, untracked files included."""
    return git("status", "--porcelain", "--", ".", ":!doc/records", ":!build")


def commit_name():
    commit = git("rev-parse", "HEAD") or "unknown"
    return f"{commit}, {CLEAN}" if not changes() else f"{commit} with uncommitted changes"


def inl_check(transistor, model):
    """Failures of the INL check: label -> text, for each leakage missed or not read."""
    failures = {}
    for _, label in LEAKAGES:
        if label not in transistor or label not in model:
            failures[f"tt {label} INL check"] = "not run: the transistors' or the model's INL is missing"
        elif abs(model[label] - transistor[label]) > INL_CHECK:
            failures[f"tt {label} INL check"] = (f"the model's {model[label]:.3f} % FS is "
                                                 f"{model[label] - transistor[label]:+.3f} % FS from the transistors' "
                                                 f"{transistor[label]:.3f}, beyond {INL_CHECK} % FS")
    return failures


def burst_check(transistor, model):
    """Failures of the burst check: label -> text."""
    if not transistor or not model:
        return {"tt burst check": "not run: the transistors' or the model's burst is missing"}
    ours, theirs = model["baseline_shift_pct"], transistor["baseline_shift_pct"]
    if not abs(ours - theirs) <= BURST_CHECK * abs(theirs):
        return {"tt burst check": f"the model's baseline shift {ours:+.3f}% is {ours - theirs:+.3f}% from the "
                                  f"transistors' {theirs:+.3f}%, beyond {BURST_CHECK:.0%} of it"}
    return {}


def figures_of(text):
    """name -> first value of each `name = value` line."""
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)", text, re.M):
        try:
            found.setdefault(match.group(1), float(match.group(2)))
        except ValueError as error:
            raise MeasureError(f"unreadable figure line: {match.group(0)}") from error
    return found


def model_cards():
    """Run the model bench at every corner; corner -> card, supply, temperature and figures, or failure."""
    shutil.rmtree(os.path.join(ROOT, MODEL_RUN), ignore_errors=True)
    os.makedirs(OUT, exist_ok=True)
    result = subprocess.run(MODEL_COMMAND, capture_output=True, text=True, cwd=ROOT)
    printed = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    with open(os.path.join(OUT, "model.log"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(printed) + "\n")
    cards, failures = {}, {}
    for corner in CORNERS:
        folder = os.path.join(ROOT, MODEL_RUN, "spec", "model", corner)
        try:
            card = os.path.join(folder, "dowsefe_model.spice")
            with open(card, encoding="ascii") as handle:
                lines = handle.read().splitlines()
            if not lines or lines[0].split() != [".model", "dowsefe_ch", "dowsefe"] \
                    or not any(re.match(r"^\+\s*\w+=\S+", line) for line in lines[1:]):
                raise MeasureError(f"{card} is not a .model dowsefe_ch card")
            with open(os.path.join(folder, "header.spice"), encoding="ascii") as handle:
                header = handle.read()
            supply = re.search(r"^\.param vdd=(\S+)", header, re.M)
            temperature = re.search(r"^\.temp (\S+)", header, re.M)
            if not supply or not temperature:
                raise MeasureError(f"{folder}/header.spice gives no supply or temperature")
            with open(os.path.join(folder, "command.log"), encoding="utf-8", errors="replace") as handle:
                values = figures_of(handle.read())
            missing = [name for name in MODEL_FIGURES if name not in values]
            if missing:
                raise MeasureError(f"{folder}/command.log holds no {', '.join(missing)}")
            cards[corner] = {"card": card, "vdd": supply.group(1), "temp": temperature.group(1),
                             "figures": {name: values[name] for name in MODEL_FIGURES}}
        except (OSError, MeasureError) as error:
            said = [line for line in printed if line.startswith(f"model {corner}:")]
            failures[corner] = "model bench: " + (said[0][len(f"model {corner}: "):] if said else str(error))
    return cards, failures, result.returncode


def run_ngspice(folder, name, text):
    """Write NAME.sp into folder and run ngspice there; a failed run raises."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w", encoding="ascii") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log, encoding="ascii", errors="replace") as handle:
        found = SIM_ERRORS.search(handle.read())
    if result.returncode != 0 or found:
        raise MeasureError(f"ngspice failed ({found.group(0) if found else 'exit ' + str(result.returncode)}), "
                           f"see {os.path.relpath(log, ROOT)}")


def start_bench(command, name):
    """Start a signoff run in the background, its output into build/records/NAME.log."""
    os.makedirs(OUT, exist_ok=True)
    log = open(os.path.join(OUT, name + ".log"), "w", encoding="utf-8")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log


def finish_bench(process, log):
    code = process.wait()
    log.close()
    with open(log.name, encoding="utf-8", errors="replace") as handle:
        return code, handle.read()


# ---- decks --------------------------------------------------------------------
def train_deck(title, card, channels, times, charges, stop, columns, output, max_step=None, marks=()):
    """A deck of channels (leakage, 'model' or 'transistor') sharing one charge train.

    A model deck carries the corner's card, supply and temperature; a
    transistor deck takes them from signoff. Each sensor is nip_sensor with
    its own charges off; the train comes from one piecewise-linear source,
    copied into each sensor by a transconductance of 1 nA per volt.
    """
    marks = np.concatenate([np.asarray(times, float) - AHEAD, np.asarray(marks, float)])
    knots, current = charge_current(times, np.asarray(charges, float) * ELECTRON, PULSE_WIDTH, PULSE_EDGE, marks)
    model = all(kind == "model" for _, kind in channels)
    lines = [title, f".include {SENSOR}"]
    if model:
        lines += [f".include {card['card']}", f".param vdd={card['vdd']}", f".temp {card['temp']}",
                  f".options {MODEL_OPTIONS}"]
    else:
        lines += [".include ../../spice/dowsefe_channel.spice"]
    lines += ["Vdd vdd 0 {vdd}", "Ven en_src 0 {vdd}", "Ren en_src en 1k", "Vq charge 0 pwl(0 0"]
    lines += [f"+ {knot:.12g} {amps * 1e9:.9g}" for knot, amps in zip(knots, current)] + ["+ )"]
    for index, (leak, kind) in enumerate(channels):
        channel = (f"N{index} in{index} out{index} ibias{index} en vdd 0 dowsefe_ch" if kind == "model"
                   else f"Xc{index} in{index} out{index} ibias{index} en vdd 0 dowsefe_channel")
        lines += [f"Ib{index} 0 ibias{index} 1u", f"Rb{index} ibias{index} 0 100meg",
                  f"Xs{index} in{index} sens{index} nip_sensor leak={leak:g}", f"Vs{index} sens{index} 0 0",
                  f"G{index} in{index} sens{index} charge 0 1n", channel, f"Cl{index} out{index} 0 1p"]
    lines += [".save " + " ".join(columns), ".control"]
    if model:
        lines += [f"pre_osdi {OSDI}"]
    lines += ["set wr_singlescale", "set wr_vecnames", "set num_threads=1",
              f"tran 10n {stop:.9g}" + (f" 0 {max_step}" if max_step else ""),
              f"wrdata {output} " + " ".join(columns), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_leak(data, before):
    current = idle_leakage(data, before)
    if not abs(current - 1e-9) <= 0.01e-9:
        raise MeasureError(f"sensor leakage is {current:.4g} A, not 1 nA within 1%")
    return current


# ---- INL ----------------------------------------------------------------------
def inl_charges():
    return [int(value) for value in np.round(np.geomspace(1000, INL_FULL_SCALE, INL_COUNT))]


def inl_worker(name, corner, card, charges, pitch=MARK_PITCH):
    """Peak heights of charges, 4 ms apart, on the model with 0 and 1 nA: label -> list."""
    starts = [INL_FIRST + INL_PITCH * index for index in range(len(charges))]
    folder = os.path.join(OUT, "inl", corner if name == "inl" else f"{corner}_{name}")
    columns = ["v(out0)", "v(out1)", "i(vs1)"]
    marks = np.concatenate([start + np.arange(-3e-6, 3e-6, pitch) for start in starts])
    text = train_deck(f"{name}: {len(charges)} charges on the model at {corner}, 0 and 1 nA", card,
                      [(leak, "model") for leak, _ in LEAKAGES], starts, charges,
                      starts[-1] + 12e-6, columns, f"{name}.txt", INL_MAX_STEP, marks)
    run_ngspice(folder, name, text)
    data = read_table(os.path.join(folder, f"{name}.txt"), ["time"] + columns)
    check_leak(data, INL_FIRST)
    heights = {}
    for index, (_, label) in enumerate(LEAKAGES):
        found, _ = pulse_heights(data["time"], data[f"v(out{index})"], list(zip(starts, charges)))
        heights[label] = [found[charge] for charge in charges]
    return heights


def inl_figures(charges, heights):
    charges, heights = np.asarray(charges, float), np.asarray(heights, float)
    residuals = inl_residuals_pct(charges, heights)
    slope = np.polyfit(charges, heights, 1)[0]
    worst = int(np.argmax(np.abs(residuals)))
    return {"inl": inl_pct(charges, heights), "worst": int(charges[worst]), "sign": residuals[worst],
            "gain": gain_mv_fc(slope, 1), "full_scale_mv": heights[-1] * 1e3, "residuals": residuals}


def inl_record():
    began = time.time()
    cards, failures, model_code = model_cards()
    bench, bench_log = start_bench(INL_BENCH, "inl_tt")
    charges = inl_charges()
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(inl_worker, "inl", corner, cards[corner], charges): corner
                for corner in CORNERS if corner in cards}
        if "tt" in cards:
            jobs[pool.submit(inl_worker, "inl_bench", "tt", cards["tt"], INL_CHARGES)] = "tt bench"
            jobs[pool.submit(inl_worker, "inl_fine", "tt", cards["tt"], charges, INL_FINE_PITCH)] = "tt fine"
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except (MeasureError, OSError) as error:
                failures[jobs[job]] = f"model INL: {error}"
    code, bench_text = finish_bench(bench, bench_log)
    transistor = {}
    try:
        with open(os.path.join(OUT, "inl_tt", "spec", "inl", "tt", "post.log"), encoding="utf-8") as handle:
            for match in re.finditer(r"^inl_pct = (\S+)\s+\* (0 nA|1 nA)$", handle.read(), re.M):
                transistor[match.group(2)] = float(match.group(1))
        if code != 0 or sorted(transistor) != ["0 nA", "1 nA"]:
            raise MeasureError(f"`{' '.join(INL_BENCH)}` exited with {code} and gave inl_pct for "
                               f"{', '.join(sorted(transistor)) or 'no channel'}")
    except (OSError, MeasureError) as error:
        failures["tt transistors"] = f"transistor INL: {error}"

    figures = {(corner, label): inl_figures(charges, results[corner][label])
               for corner in CORNERS if corner in results for label in results[corner]}
    fine = ({label: inl_figures(charges, results["tt fine"][label]) for label in results["tt fine"]}
            if "tt fine" in results else {})
    nine = ({label: inl_pct(INL_CHARGES, results["tt bench"][label]) for label in results["tt bench"]}
            if "tt bench" in results else {})
    failures.update(inl_check(transistor, nine))
    minutes = (time.time() - began) / 60
    write_inl(charges, figures, fine, cards, failures, model_code, transistor, nine, bench_text, minutes)
    inl_picture(charges, figures)
    print(f"wrote {os.path.relpath(DOCS, ROOT)}/inl.md and inl.png in {minutes:.1f} min; {len(failures)} failures")
    for where, text in failures.items():
        print(f"failed: {where}: {text}")
    return 1 if failures else 0


def run_lines(record, command_line, cards, model_code):
    """The lines that name the run and its cards."""
    lines = [f"Generated by `{command_line}{MAKE_FLAGS}`; do not edit by hand.", "", "{status}", "",
             f"**The figures below are the behavioural model's** (`model/dowsefe.va`, compiled by `make model`), "
             f"run on the project at commit {commit_name()}. Each corner's parameters are the .model card "
             f"that the model bench wrote in the same make invocation, just before the {record} decks ran: "
             f"`{' '.join(MODEL_COMMAND)}` (exit {model_code}; {PARTS}), cards in "
             f"`{MODEL_RUN}/spec/model/CORNER/dowsefe_model.spice`. The model bench also compares the model "
             "with the transistor channel on one 25,000 e charge at each corner:", "",
             "| Corner | Supply (V) | Temperature (C) | Gain, transistors (mV/fC) | Gain, model (mV/fC) "
             "| Agreement (%) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner in cards:
            values = cards[corner]["figures"]
            lines.append(f"| {corner} | {cards[corner]['vdd']} | {cards[corner]['temp']} "
                         f"| {values['gain_transistor_mv_fc']:.3f} | {values['gain_model_mv_fc']:.3f} "
                         f"| {values['agree_pct']:.2f} |")
        else:
            lines.append(f"| {corner} | | | no card | no card | |")
    return lines


def signed(value, places=3):
    # a signed figure; one that rounds to zero is shown unsigned
    text = f"{value:+.{places}f}"
    return text[1:] if float(text) == 0 else text


def status_line(failures):
    if failures:
        return (f"{CHECK_FAILED} {len(failures)} failure{'s' if len(failures) > 1 else ''} (see Failures): "
                "the datasheet leaves this record out.")
    return f"{CHECK_PASSED} Every corner ran and every transistor check holds."


def write_record(name, lines, bench_text, failures, minutes):
    # the transistor bench's own lines, the failures and the wall time close every record
    lines = [status_line(failures) if line == "{status}" else line for line in lines]
    if SHORT:
        lines.insert(2, "A short run (`--short`) to prove the checks: not a record, never published.")
        lines.insert(3, "")
    lines = lines + ["", "The transistor bench printed:", "", "```"]
    lines += [line for line in bench_text.splitlines() if line.strip()] + ["```", ""]
    lines += failure_lines(failures)
    lines += ["", f"The make target took {minutes:.1f} min of wall time."]
    os.makedirs(DOCS, exist_ok=True)
    with open(os.path.join(DOCS, name), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def failure_lines(failures):
    if not failures:
        return ["## Failures", "", "None: every corner ran and every check was read."]
    return ["## Failures", ""] + [f"- {where}: {text}" for where, text in failures.items()]


def write_inl(charges, figures, fine, cards, failures, model_code, transistor, nine, bench_text, minutes):
    lines = ["# INL record, on the model", ""]
    lines += run_lines("INL", "make inl-record", cards, model_code)
    lines += ["", "## INL from 1,000 to 250,000 e", "",
              f"{len(charges)} charges, log-spaced from {charges[0]:,} to {charges[-1]:,} e, in rising order "
              f"one every {INL_PITCH * 1e3:.0f} ms from {INL_FIRST * 1e6:.0f} us (`pre_hi` holds a charge for about "
              "0.4 ms, so each charge meets a channel back at rest), on two channels, with 0 and 1 nA of sensor leakage. Each height is "
              "the peak within 10 us of the charge from the mean output over the 2 us before it, as the inl "
              "bench measures (`dowsefe.post.pulse_heights`). INL is the largest deviation from the "
              "least-squares line over the whole range, in % of that line at 250,000 e "
              "(`dowsefe.inl.inl_pct`); the gain is the line's slope; the sign is that of the worst "
              "residual (height above the line is +).", "",
              "| Corner | Leakage | INL (% FS) | Worst at (e) | Sign | Gain, slope (mV/fC) "
              "| 250,000 e height (mV) |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for _, label in LEAKAGES:
            if (corner, label) in figures:
                item = figures[(corner, label)]
                lines.append(f"| {corner} | {label} | {item['inl']:.3f} | {item['worst']:,} "
                             f"| {'+' if item['sign'] > 0 else '-'} | {item['gain']:.3f} "
                             f"| {item['full_scale_mv']:.1f} |")
            else:
                lines.append(f"| {corner} | {label} | failed | | | | |")
    worst = max(figures.items(), key=lambda item: item[1]["inl"], default=None)
    if worst:
        lines += ["", f"Worst over the corners: {worst[1]['inl']:.3f} % FS at {worst[0][0]}, {worst[0][1]}, "
                  f"at {worst[1]['worst']:,} e (the specification's limit is 2 % FS, its stretch 1 % FS)."]
    lines += ["", f"The model decks run with `.options {MODEL_OPTIONS}`, time points every "
              f"{MARK_PITCH * 1e9:.0f} ns from 3 us before each charge to 3 us after it, steps of up to "
              f"{INL_MAX_STEP[:-1]} us between, and a time point {AHEAD * 1e9:.0f} ns before each charge (the benches use reltol=1e-4, which lets the output "
              "settle within about 0.1 mV, 0.03% of full scale). Single charges whose height falls below the "
              "curve of their neighbours by up to a few hundredths of a % FS are the simulator's: where a "
              "time step ends just short of a charge's edge, the pulse comes out up to 0.05% low."]
    if ("tt", "0 nA") in figures and fine:
        moved = max(abs(fine[label]["inl"] - figures[("tt", label)]["inl"]) for label in fine)
        lines += [f"The same deck at tt with time points every {INL_FINE_PITCH * 1e9:.0f} ns gives "
                  + ", ".join(f"{fine[label]['inl']:.4f} % FS with {label}" for label in fine)
                  + f" ({MARK_PITCH * 1e9:.0f} ns: " + ", ".join(f"{figures[('tt', label)]['inl']:.4f}" for label in fine)
                  + f"): differences of this size, up to {moved:.4f} % FS, are the simulation's, not the model's."]
    lines += ["", "![INL residuals](inl.png)", "", "## Check against the transistor channel at tt", "",
              f"The transistor INL bench, `{' '.join(INL_BENCH)}` ({PARTS}), gives inl_pct over its eleven charges ({', '.join(f'{q:,}' for q in INL_CHARGES)} e, 4 ms apart). "
              "The model ran the same eleven charges at the same times at tt, with its tt card; its INL over "
              f"them is taken the same way, and must be within {INL_CHECK} % FS of the transistors' with "
              "each leakage.", "",
              "| Leakage | Transistors (% FS) | Model (% FS) | Model less transistors (% FS) |", "|---|---|---|---|"]
    for _, label in LEAKAGES:
        if label in transistor and label in nine:
            lines.append(f"| {label} | {transistor[label]:.3f} | {nine[label]:.3f} "
                         f"| {nine[label] - transistor[label]:+.3f} |")
        else:
            shown = [f"{value[label]:.3f}" if label in value else "failed" for value in (transistor, nine)]
            lines.append(f"| {label} | {shown[0]} | {shown[1]} | |")
    write_record("inl.md", lines, bench_text, failures, minutes)


def inl_picture(charges, figures):
    figure, axis = plt.subplots(figsize=(7.5, 4.5))
    for corner in CORNERS:
        for (_, label), style in zip(LEAKAGES, ("--", "-")):
            if (corner, label) in figures:
                axis.plot(charges, figures[(corner, label)]["residuals"], style, color=COLOURS[corner],
                          marker=".", markersize=3, linewidth=1, label=f"{corner}, {label}")
    axis.set_xscale("log")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("charge (e)")
    axis.set_ylabel("residual from best-fit line (% FS)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("dowsefe INL residuals on the behavioural model (each corner's card)", fontsize=10)
    figure.tight_layout()
    os.makedirs(DOCS, exist_ok=True)
    figure.savefig(os.path.join(DOCS, "inl.png"), dpi=100)
    plt.close(figure)


# ---- rate ---------------------------------------------------------------------
def train(rate, count):
    """Arrival times and stop time of the seeded train at rate."""
    times = arrivals(rate, count, SEED, TRAIN_START)
    return times, float(times[-1]) + TAIL


def rate_worker(corner, card, rate):
    """Rate figures at one rate on the model with 0 and 1 nA: label -> figures."""
    times, stop = train(rate, RATE_EVENTS)
    every = np.concatenate([[REFERENCE], times])
    marks = np.concatenate([start + np.arange(0, PEAK_WINDOW + MARK_PITCH, MARK_PITCH) for start in every])
    folder = os.path.join(OUT, "rate", corner, f"{rate / 1e3:g}k")
    columns = ["v(out0)", "v(out1)", "i(vs1)"]
    text = train_deck(f"rate: {RATE_EVENTS} charges of {RATE_CHARGE} e at {rate / 1e3:g} kHz on the model at "
                      f"{corner}, 0 and 1 nA", card, [(leak, "model") for leak, _ in LEAKAGES], every,
                      [RATE_CHARGE] * len(every), stop, columns, "rate.txt", RATE_MAX_STEP, marks)
    run_ngspice(folder, "rate", text)
    data = read_table(os.path.join(folder, "rate.txt"), ["time"] + columns)
    check_leak(data, REFERENCE)
    return {label: rate_figures(data["time"], data[f"v(out{index})"], REFERENCE, times, RATE_SETTLING,
                                ISOLATION, PEAK_WINDOW, -1)
            for index, (_, label) in enumerate(LEAKAGES)}


def burst_deck(kind, card=None):
    times, stop = train(BURST_RATE, BURST_EVENTS)
    every = np.concatenate([[REFERENCE], times])
    return train_deck(f"rate_burst: {BURST_EVENTS} charges of {RATE_CHARGE} e at {BURST_RATE / 1e3:g} kHz "
                      f"after a lone one, 1 nA, on the {kind}", card, [(1e-9, kind)], every,
                      [RATE_CHARGE] * len(every), stop, ["v(out0)", "i(vs0)"], "burst.txt")


def burst_figures(path):
    """Burst figures from a burst.txt: rate figures, reference gain and leakage."""
    times, _ = train(BURST_RATE, BURST_EVENTS)
    data = read_table(path, ["time", "v(out0)", "i(vs0)"])
    leak = check_leak({"time": data["time"], "i(vs1)": data["i(vs0)"]}, REFERENCE)
    found = rate_figures(data["time"], data["v(out0)"], REFERENCE, times, 0, ISOLATION, PEAK_WINDOW, -1)
    found["reference_gain"] = gain_mv_fc(found["reference_height"], RATE_CHARGE)
    found["leak_na"] = leak * 1e9
    return found


def burst_model_worker(card):
    folder = os.path.join(OUT, "rate", "tt_burst")
    run_ngspice(folder, "burst", burst_deck("model", card))
    return burst_figures(os.path.join(folder, "burst.txt"))


def burst_post():
    """Post of the transistor burst: print its figures (run in $SIGNOFF_DIR's bench)."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    found = burst_figures(os.path.join(folder, "burst.txt"))
    for name in ("leak_na", "reference_gain", "gain_change_pct", "baseline_shift_pct", "isolated"):
        print(f"burst_{name} = {found[name]:.6g}")
    return 0


def thresholds(rates, gains, shifts, level):
    """Lowest rate where the gain change or the baseline shift reaches level: (text, figure)."""
    found = {name: reached_rate(rates, values, level) for name, values in (("gain", gains), ("baseline", shifts))}
    reached = {name: item for name, item in found.items() if item[0] is not None}
    if not reached:
        return f"not reached below {rates[-1] / 1e3:g} kHz", ""
    name = min(reached, key=lambda key: reached[key][0])
    rate, how = reached[name]
    return (f"at or below {rate / 1e3:g} kHz" if how == "lowest" else f"{rate / 1e3:.3g} kHz"), name


def rate_record():
    began = time.time()
    cards, failures, model_code = model_cards()
    os.makedirs(os.path.dirname(os.path.join(ROOT, BURST_DECK)), exist_ok=True)
    with open(os.path.join(ROOT, BURST_DECK), "w", encoding="ascii") as handle:
        handle.write(burst_deck("transistor"))
    bench, bench_log = start_bench(BURST_BENCH, "rate_tt")
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(rate_worker, corner, cards[corner], rate): (corner, rate)
                for corner in CORNERS if corner in cards for rate in RATES}
        if "tt" in cards:
            jobs[pool.submit(burst_model_worker, cards["tt"])] = ("tt", "burst")
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except (MeasureError, OSError) as error:
                corner, rate = jobs[job]
                where = f"{corner} burst" if rate == "burst" else f"{corner} at {rate / 1e3:g} kHz"
                failures[where] = f"model rate: {error}"
    code, bench_text = finish_bench(bench, bench_log)
    transistor = None
    try:
        if code != 0:
            raise MeasureError(f"`{' '.join(BURST_BENCH)}` exited with {code}")
        transistor = burst_figures(os.path.join(OUT, "rate_tt", "spec", "rate_burst", "tt", "burst.txt"))
    except (OSError, MeasureError) as error:
        failures["tt transistors"] = f"transistor burst: {error}"
    failures.update(burst_check(transistor, results.get(("tt", "burst"))))

    curves = {}
    for corner in CORNERS:
        if all((corner, rate) in results for rate in RATES):
            for _, label in LEAKAGES:
                curves[(corner, label)] = [results[(corner, rate)][label] for rate in RATES]
        elif corner in cards:
            failures.setdefault(f"{corner} curve", "not every rate ran, so no threshold is given")
    minutes = (time.time() - began) / 60
    write_rate(curves, cards, failures, model_code, transistor, results.get(("tt", "burst")), bench_text, minutes)
    rate_picture(curves)
    print(f"wrote {os.path.relpath(DOCS, ROOT)}/rate.md and rate.png in {minutes:.1f} min; {len(failures)} failures")
    for where, text in failures.items():
        print(f"failed: {where}: {text}")
    return 1 if failures else 0


def write_rate(curves, cards, failures, model_code, transistor, model_burst, bench_text, minutes):
    times, _ = train(RATES[0], RATE_EVENTS)
    lines = ["# Count-rate record, on the model", ""]
    lines += run_lines("rate", "make rate-record", cards, model_code)
    lines += ["", "## Method", "",
              f"At each rate, {RATE_EVENTS:,} charges of {RATE_CHARGE:,} e arrive at Poisson times "
              f"(`numpy.random.default_rng({SEED})`, exponential gaps of mean 1/rate, the same draws scaled "
              f"at every rate and corner), the first {TRAIN_START * 1e6:.0f} us after the start. A lone "
              f"reference charge at {REFERENCE * 1e6:.0f} us, at rest, gives the zero-rate height and "
              "baseline. Each charge is the sensor's 20 ns pulse; two channels run, with 0 and 1 nA of "
              "sensor leakage.", "",
              f"- Level: the output at the instant a charge arrives. Height: the lowest output within "
              f"{PEAK_WINDOW * 1e6:.0f} us after it, below that level (the local baseline).",
              f"- Pile-up: a charge with another less than {ISOLATION * 1e6:.0f} us before it or less than "
              f"{PEAK_WINDOW * 1e6:.0f} us after it is piled up, and is left out of both figures; the tables "
              "give how many were kept.",
              f"- Settling: the first {RATE_SETTLING} charges of each train are left out, so that the slow "
              "loops have settled to the rate; the figures are means over the isolated charges among the "
              f"other {RATE_EVENTS - RATE_SETTLING}.",
              "- Gain change: the mean height over the reference height, less one, in %.",
              "- Baseline shift: the mean level less the reference's level, in % of the reference height; "
              "positive in the pulses' direction (the output falls), negative when the output rises.",
              "- Thresholds: the lowest rate at which either figure reaches 1% and 2% in size, "
              "interpolated linearly in log rate between the two rates around it.",
              "- The model's transient is noiseless: every spread comes from the arrival pattern.",
              f"- The model decks run with `.options {MODEL_OPTIONS}`, with a time point every "
              f"{MARK_PITCH * 1e9:.0f} ns over the {PEAK_WINDOW * 1e6:.0f} us after each charge, one "
              f"{AHEAD * 1e9:.0f} ns before it, and steps of up "
              f"to {RATE_MAX_STEP[:-1]} us between charges.", "",
              "Isolated charges kept, of the " + f"{RATE_EVENTS - RATE_SETTLING} after settling: " +
              ", ".join(f"{rate / 1e3:g} kHz {count}" for rate, count in
                        zip(RATES, isolated_counts())) + ".", "",
              "## Rates at which the gain or the baseline moves by 1% and 2%", "",
              "| Corner | Leakage | 1% reached | first by | 2% reached | first by |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for _, label in LEAKAGES:
            if (corner, label) in curves:
                items = curves[(corner, label)]
                gains = [item["gain_change_pct"] for item in items]
                shifts = [item["baseline_shift_pct"] for item in items]
                cells = [thresholds(RATES, gains, shifts, level) for level in LEVELS]
                lines.append(f"| {corner} | {label} | " + " | ".join(f"{text} | {name}" for text, name in cells)
                             + " |")
            else:
                lines.append(f"| {corner} | {label} | failed | | failed | |")
    for title, key in (("Gain change (%)", "gain_change_pct"),
                       ("Baseline shift (% of the 25,000 e height; + toward the pulses)", "baseline_shift_pct")):
        lines += ["", f"## {title}", "", "| Corner | Leakage | " + " | ".join(f"{rate / 1e3:g} kHz" for rate in RATES)
                  + " |", "|---|---|" + "---|" * len(RATES)]
        for corner in CORNERS:
            for _, label in LEAKAGES:
                if (corner, label) in curves:
                    lines.append(f"| {corner} | {label} | " + " | ".join(signed(item[key])
                                                                         for item in curves[(corner, label)]) + " |")
                else:
                    lines.append(f"| {corner} | {label} | failed |" + " |" * (len(RATES) - 1))
    lines += ["", "![count rate](rate.png)", "", "## Check against the transistor channel at tt", "",
              f"One burst of {BURST_EVENTS} charges of {RATE_CHARGE:,} e at {BURST_RATE / 1e3:g} kHz (the same "
              f"seed, so the first {BURST_EVENTS} arrivals of that train) after the lone reference charge, "
              "with 1 nA, measured as above but with no settling left out, ran on the transistor channel "
              f"(`{' '.join(BURST_BENCH)}`: the bench rate_burst of `records/dowsefe.toml`, its deck "
              f"`{BURST_DECK}` written by this tool; {PARTS}) and on "
              "the model with its tt card, on the same deck but for the channel. The model's baseline shift "
              f"must be within {BURST_CHECK:.0%} of the transistors'.", "",
              "| Figure | Transistors | Model | Model less transistors |", "|---|---|---|---|"]
    rows = [("Reference gain (mV/fC)", "reference_gain", "{:.3f}"), ("Gain change (%)", "gain_change_pct", "{:+.3f}"),
            ("Baseline shift (% of height)", "baseline_shift_pct", "{:+.3f}"),
            ("Isolated charges kept", "isolated", "{:.0f}"), ("Sensor leakage (nA)", "leak_na", "{:.4f}")]
    for title, key, form in rows:
        shown = [form.format(item[key]) if item else "failed" for item in (transistor, model_burst)]
        difference = (signed(model_burst[key] - transistor[key]) if transistor and model_burst
                      and key not in ("isolated", "leak_na") else "")
        lines.append(f"| {title} | {shown[0]} | {shown[1]} | {difference} |")
    write_record("rate.md", lines, bench_text, failures, minutes)


def isolated_counts():
    counts = []
    for rate in RATES:
        times, _ = train(rate, RATE_EVENTS)
        alone = isolated(np.concatenate([[REFERENCE], times]), ISOLATION, PEAK_WINDOW)[1:]
        counts.append(int(np.count_nonzero(alone[RATE_SETTLING:])))
    return counts


def rate_picture(curves):
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2))
    for corner in CORNERS:
        for (_, label), style in zip(LEAKAGES, ("--", "-")):
            if (corner, label) in curves:
                items = curves[(corner, label)]
                for axis, key in ((left, "gain_change_pct"), (right, "baseline_shift_pct")):
                    axis.plot(np.array(RATES) / 1e3, [item[key] for item in items], style, color=COLOURS[corner],
                              marker=".", linewidth=1, label=f"{corner}, {label}")
    left.set_ylim(-2.5, 2.5)
    right.set_yscale("symlog", linthresh=1)
    for axis, title in ((left, "gain change (%)"), (right, "baseline shift (% of height, + toward pulses)")):
        axis.set_xscale("log")
        for level in LEVELS:
            for side in (-1, 1):
                axis.axhline(side * level, color="grey", linewidth=0.6, linestyle=":")
        axis.axhline(0, color="black", linewidth=0.6)
        axis.set_xlabel("mean rate of 25,000 e charges (kHz)")
        axis.set_ylabel(title)
        axis.grid(alpha=0.3, which="both")
    left.legend(fontsize=7, ncol=2)
    figure.suptitle("dowsefe count-rate behaviour on the behavioural model (each corner's card)", fontsize=10)
    figure.tight_layout()
    os.makedirs(DOCS, exist_ok=True)
    figure.savefig(os.path.join(DOCS, "rate.png"), dpi=100)
    plt.close(figure)


SHORT = False


def shorten():
    """tt alone, fewer INL charges and rates, into build/records/short/."""
    global SHORT, CORNERS, MODEL_COMMAND, INL_COUNT, RATES, RATE_EVENTS, RATE_SETTLING, DOCS
    SHORT = True
    CORNERS = ["tt"]
    MODEL_COMMAND = ["signoff", "sim", "signoff/dowsefe.toml", "model", "--corner", "tt", "--out", MODEL_RUN]
    INL_COUNT = 12
    RATES = [10e3, 50e3]
    RATE_EVENTS, RATE_SETTLING = 300, 60
    DOCS = os.path.join(OUT, "short")


def on_schematic():
    """Every signoff run of the records with --schematic, and the records saying so."""
    global MODEL_COMMAND, INL_BENCH, BURST_BENCH, PARTS, MAKE_FLAGS
    MODEL_COMMAND = MODEL_COMMAND + ["--schematic"]
    INL_BENCH = INL_BENCH + ["--schematic"]
    BURST_BENCH = BURST_BENCH + ["--schematic"]
    PARTS = SCHEMATIC_PARTS
    MAKE_FLAGS = " RECORDS_FLAGS=--schematic"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"inl": inl_record, "rate": rate_record, "burst-post": burst_post}
    short, schematic = "--short" in argv, "--schematic" in argv
    argv = [arg for arg in argv if arg not in ("--short", "--schematic")]
    if len(argv) != 1 or argv[0] not in commands or ((short or schematic) and argv[0] == "burst-post"):
        print(f"usage: {sys.argv[0]} inl|rate [--short] [--schematic] | burst-post", file=sys.stderr)
        return 2
    os.chdir(ROOT)
    if argv[0] != "burst-post" and changes():
        print("error: the tree has uncommitted changes; commit them first, so that the record names a run "
              "that can be repeated:\n" + changes(), file=sys.stderr)
        return 2
    if short:
        shorten()
    if schematic:
        on_schematic()
    try:
        return commands[argv[0]]()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
