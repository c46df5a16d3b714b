# ------------------------------------------------------------------------------
# datasheet.py: the datasheet, from the sign-off runs
# ------------------------------------------------------------------------------
"""Write doc/datasheet.md and its pictures (generated files) from the runs of
`signoff run` on each configuration in signoff/, left in build/signoff/NAME/.

    python3 tools/datasheet.py --run "clean-clone .ci/run of commit abc1234"

--run names the run in the datasheet. Every input it needs must be there, or
it stops with an error and writes nothing. The model's parameters per corner
are required only with --require-model.
"""
import argparse
import glob
import io
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from dowsefe import MeasureError, read_table  # noqa: E402
from dowsefe import sheet  # noqa: E402
from dowsefe.inl import inl_residuals_pct  # noqa: E402
from dowsefe.post import INL_CHARGES, baseline, inl_events, pulse_heights  # noqa: E402

MAIN = "dowsefe"
RECORDS = "doc/records"
LAYOUT_PICTURES = ["doc/csa_preamp_layout.png", "doc/krum_fb_layout.png"]
VA = "model/dowsefe.va"
OSDI = "build/model/dowsefe.osdi"
MODEL_BENCH = "model"
DPI = 100

PINS = [
    ("in", "input", "sensor node; the sensor sinks its signal charge and its leakage from it"),
    ("out", "output", "shaped pulse into the ADC sampling load, falling 10 mV/fC from its rest level"),
    ("ibias", "input", "bias current of 1 uA, sunk to vss"),
    ("en", "input", "enable, 1.8 V CMOS; low turns off every bias but ref_tune's tuning output, and parks out at vss"),
    ("vdd", "supply", "positive supply"),
    ("vss", "supply", "ground"),
]

# the kit's fixed bipolar is 6.7 um square (libs.ref/sky130_fd_pr/mag/sky130_fd_pr__rf_pnp_05v5_W3p40L3p40.mag)
FOOTPRINTS = {"sky130_fd_pr__pnp_05v5_W3p40L3p40": 6.7 * 6.7}
# drawn area over device area assumed for the blocks not drawn yet
OVERHEAD = 2.0
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}

# how a figure's netlist is named in the table
SOURCES = {"layout": "extracted layout", "configured": "configured netlists", "schematic": "schematic"}


class Sheet:
    """What one generation reads and draws: a missing input stops it, and the
    pictures are kept until the whole datasheet is made."""

    def __init__(self, run_name, out_dir):
        self.run_name, self.out_dir = run_name, out_dir
        self.read, self.pictures = [], {}
        self.plt = None

    def need(self, path, what="file"):
        exists = os.path.isdir(path) if what == "folder" else os.path.isfile(path)
        if not exists:
            raise MeasureError(f"missing input {what}: {shown(path)}")
        self.read.append(path)
        return path

    def summary(self):
        # one corner's folder stands for all of them
        paths = []
        for path in self.read:
            path = re.sub(r"(/spec/\w+/)[^/]+(/[^/]+)?$", r"\1*\2", shown(path))
            if path not in paths:
                paths.append(path)
        # a folder is named only where no file in it is
        return [path for path in paths if not any(other.startswith(path + "/") for other in paths)]

    def figure(self, *args, **kwargs):
        if self.plt is None:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
            plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
            self.plt = plt
        return self.plt.subplots(*args, **kwargs)

    def picture(self, figure, name):
        stream = io.BytesIO()
        figure.tight_layout()
        figure.savefig(stream, dpi=DPI, format="png")
        self.plt.close(figure)
        self.pictures[name] = stream.getvalue()
        return name

    def link(self, target):
        return os.path.relpath(target, self.out_dir).replace(os.sep, "/")


def shown(path):
    # paths in messages and in the header, from the project's root
    path = os.path.relpath(path, ROOT) if os.path.isabs(path) else path
    return path.replace(os.sep, "/")


# ---- small helpers ---------------------------------------------------------------
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def spacer(unit):
    return "" if not unit or unit.startswith("%") else " "


def quantity(value, unit):
    return f"{sheet.fmt(value)}{spacer(unit)}{unit}"


def corner_folders(ds, run, bench, corners):
    return {corner: ds.need(os.path.join(run, "spec", bench, corner), "folder") for corner in corners}


def colours(corners):
    palette = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def agree(name, computed, printed, path):
    # a figure redrawn here must be the one signoff judged, or the run folder is not this run's
    if not any(abs(computed - value) <= 1e-3 * max(abs(value), 1e-3) for value in printed):
        raise MeasureError(f"{shown(path)}: {name} {computed:.6g} here, {printed} in values.csv")


# ---- what a run left ----------------------------------------------------------------
class Config:
    """One configuration and its run: specification rows, values, pending reasons, report."""

    def __init__(self, ds, name, pending, build):
        self.name = name
        self.path = ds.need(f"signoff/{name}.toml")
        self.config = sheet.read_config(self.path)
        self.run = ds.need(os.path.join(build, "signoff", name), "folder")
        self.values = sheet.read_values(ds.need(os.path.join(self.run, "spec", "values.csv")))
        self.report = read_report(ds.need(os.path.join(self.run, "report.json")))
        self.specs = self.config.get("spec", [])
        self.corners = [corner["name"] for corner in self.config.get("corner", [])]
        self.drawn = sheet.drawn_cells(self.config)
        names = {spec["name"] for spec in self.specs}
        if unknown := sorted({item["row"] for item in self.values} - names):
            raise MeasureError(f"{shown(self.run)}/spec/values.csv: rows {unknown} are not in {self.path}")
        self.rows = []
        for spec in self.specs:
            values = [item for item in self.values if item["row"] == spec["name"]]
            reason = sheet.pending_reason(pending, name, spec["name"])
            self.rows.append((spec, values, sheet.summarize(spec, values, reason)))

    def source(self, spec, values):
        if spec["name"] == "model_agree" or spec.get("figure", "").startswith(MODEL_BENCH + "."):
            return "model"
        kinds = dict.fromkeys(item["netlist"] for item in values)
        words = []
        for kind in kinds:
            if kind == "schematic" and self.drawn and self.config.get("kind") == "models":
                words.append("extracted core")
            elif kind == "configured" and set(self.config.get("library", {}).get("cells", [])) <= set(self.drawn):
                words.append("extracted layout")
            else:
                words.append(SOURCES[kind])
        return ", ".join(words)

    def figures(self, row):
        return [item for item in self.values if item["row"] == row]


def read_report(path):
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {shown(path)}: {error}") from error
    if "verdict" not in report or "figures" not in report:
        raise MeasureError(f"{shown(path)}: no verdict or figures")
    return report


# ---- 1. the channel ------------------------------------------------------------------------
def block_diagram(ds):
    text = open(ds.need("README.md"), encoding="utf-8").read()
    match = re.search(r"^##[^\n]*Block diagram[^\n]*\n.*?^```\n(.*?)^```", text, re.M | re.S)
    if not match:
        raise MeasureError("README.md: no fenced block diagram under a 'Block diagram' heading")
    return match[1].rstrip("\n")


def rest_levels(ds, main, corners):
    levels = []
    for corner, folder in corner_folders(ds, main.run, "pulses", corners).items():
        data = read_table(ds.need(os.path.join(folder, "pulses.txt")), ["time", "v(out0)", "v(out1)"])
        levels += [baseline(data["time"], data[column], 5e-6, 3e-6) for column in ("v(out0)", "v(out1)")]
    return min(levels), max(levels)


def section_ip(ds, main):
    corners = main.config["corner"]
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]
    low, high = rest_levels(ds, main, main.corners)
    pins = [(f"`{name}`", direction, text) for name, direction, text in PINS]
    pins[1] = (pins[1][0], pins[1][1], pins[1][2] + f"; at rest {low:.2f} to {high:.2f} V over the corners")
    out = ["## 1. The channel", "",
           "dowsefe is a charge-sensitive readout channel for a thin-film a-Si:H X-ray line sensor, on "
           "SKY130 with 1.8 V devices. It takes the charge of one sensor pixel on `in`, shapes it with "
           "1 us peaking at 10 mV/fC, and drives an ADC's 1 pF sampling load from `out`. Its range runs "
           "from its noise floor to 250,000 e (40 fC). It has no reset switch and no clock. A Krummenacher "
           "feedback pair discharges the feedback capacitor with a constant current and sinks the sensor's "
           "leakage, and a scaled copy of that pair cancels the pole-zero of that slow discharge in the "
           "shaper. The shaper's resistors are tuned against a bandgap reference.", "",
           "The blocks of the channel are shown below. A charge pulls `in` down, and the shaped pulse at "
           "`out` falls.", "", "```", block_diagram(ds), "```", "",
           "The pins are given in the table below.", ""]
    out += table(["Pin", "Direction", "Description"], pins)
    out += ["", "The channel is specified over the operating conditions in the table below.", ""]
    out += table(["Condition", "Range"], [
        ["Supply, vdd to vss", f"{min(vdd):g} to {max(vdd):g} V"],
        ["Temperature", f"{min(temp):g} to {max(temp):g} C"],
        ["Bias current into ibias", "1 uA"],
        ["Sensor on in", "0.2 pF, leakage 0 to 1 nA"],
        ["Load on out", "1 pF"],
    ])
    out += ["", "Each figure of this datasheet is judged at the corners in the table below.", ""]
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    out += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"], rows)
    return out


# ---- 2. electrical characteristics ------------------------------------------------------
def row_lines(config, rows):
    lines = []
    for spec, values, summary in rows:
        lines.append([f"`{spec['name']}`", spec.get("about", spec["name"]), sheet.fmt(summary["min"]),
                      sheet.fmt(summary["typ"]), sheet.fmt(summary["max"]), sheet.limit_text(spec),
                      spec.get("unit", values[0]["unit"] if values else ""), summary["status"],
                      config.source(spec, values)])
    return lines


HEADER = ["Row", "Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Status", "From"]


def section_electrical(ds, main, cells):
    parasitics = {cell.get("parasitics", "") for cell in main.config.get("cell", []) if cell.get("layout")}
    extracted = " and ".join(main.drawn)
    words = ", ".join(PARASITICS.get(kind, kind) for kind in sorted(parasitics))
    out = ["## 2. Electrical characteristics", "",
           "The rows are for charges on a channel at rest. `pre_hi` holds each charge for about 0.4 ms, so a "
           "large charge that follows another sooner rides on it and reads low, and the count-rate record "
           "covers 25,000 e charges only.", "",
           f"The figures of this section come from `signoff run signoff/{main.name}.toml` in the {ds.run_name}, "
           f"which ended SIGNOFF {main.report['verdict']}. Min and max are the least and greatest figure over "
           "the corners, and over both channels where a bench runs one with 0 nA and one with 1 nA of "
           "leakage. Typ is the figure at tt. Where a bench gives more than one figure at tt, typ is the one "
           "nearest the limit. A row judged at one corner only gives that corner's figure as min, typ and max.", ""]
    if main.drawn:
        out += [f"In this configuration {extracted} are simulated from their extracted layouts ({words}) and "
                "the other blocks from their schematics. signoff's values.csv calls such a run schematic, since "
                "not every block is drawn. The table names it the extracted core. The model row judges the "
                "Verilog-A model.", ""]
    corner_rows = [row for row in main.rows if not row[0].get("samples")]
    sample_rows = [row for row in main.rows if row[0].get("samples")]
    out += ["The channel's rows at every corner are given in the table below.", ""]
    out += table(HEADER, row_lines(main, corner_rows))
    if sample_rows:
        counts = sorted({row[0]["samples"] for row in sample_rows})
        out += ["", f"The mismatch rows run {', '.join(str(count) for count in counts)} fixed-seed samples at tt. "
                "For them min and max are over the samples and typ is their mean. A row with a statistic, such "
                "as one sigma, gives that one figure. They are given in the table below.", ""]
        out += table(HEADER, row_lines(main, sample_rows))
    for cell in cells:
        where = ", ".join(cell.corners)
        out += ["", f"The drawn block {', '.join(cell.drawn)} has its own configuration, "
                f"`signoff/{cell.name}.toml`, which ended SIGNOFF {cell.report['verdict']} in the same run. "
                f"Its row, on the extracted block at {where}, is given in the table below.", ""]
        out += table(HEADER, row_lines(cell, cell.rows))
    out += open_rows([main, *cells])
    return out


def open_rows(configs):
    out = []
    for config in configs:
        for spec, values, summary in config.rows:
            if summary["status"] not in ("open", "missed", "not measured"):
                continue
            if not out:
                out += ["", "The rows below are not met yet. Each gives its best figure, and the reason "
                        "recorded in signoff/pending.", ""]
            unit = spec.get("unit", "")
            if summary["best"] is None:
                best = "It has no figure yet."
            else:
                best = f"Its best figure is {quantity(summary['best'], unit)} at {summary['best_where']}, " \
                       f"its worst {quantity(summary['worst'], unit)} at {summary['worst_where']}, " \
                       f"against {sheet.limit_text(spec)}{spacer(unit)}{unit}."
            reason = summary["reason"] or "signoff/pending has no entry for it, so the run fails on it."
            out += [f"* `{config.name}` row `{spec['name']}` is {summary['status']}. {best}", "",
                    f"  > {reason}", ""]
    return out[:-1] if out else out


# ---- 3. curves ------------------------------------------------------------------------------
def figure_pulses(ds, main):
    shades = colours(main.corners)
    figure, (whole, zoom) = ds.figure(1, 2, figsize=(7.5, 2.6), gridspec_kw={"width_ratios": [2, 1]})
    for corner, folder in corner_folders(ds, main.run, "pulses", main.corners).items():
        data = read_table(ds.need(os.path.join(folder, "pulses.txt")), ["time", "v(out1)"])
        t, v = data["time"], data["v(out1)"]
        whole.plot(t * 1e6, v, color=shades[corner], lw=0.8, label=corner)
        near = (t > 44e-6) & (t < 52e-6)
        zoom.plot((t[near] - 45e-6) * 1e6, (v[near] - baseline(t, v, 45e-6, 2e-6)) * 1e3,
                  color=shades[corner], lw=0.8)
    whole.set_xlabel("time (us); 1,000, 25,000 and 250,000 e at 5, 45 and 85 us")
    whole.set_ylabel("out, 1 nA leakage (V)")
    whole.legend(loc="lower right", ncol=len(main.corners))
    zoom.set_xlabel("time after the 25,000 e charge (us)")
    zoom.set_ylabel("out from its baseline (mV)")
    for axis in (whole, zoom):
        axis.grid(alpha=0.3)
    name = ds.picture(figure, "datasheet_pulses.png")
    return ["### 3.1 Pulses", "",
            "Figure 1 shows the output of the channel with 1 nA of leakage at each corner, for charges of "
            "1,000, 25,000 and 250,000 e, and the 25,000 e pulse from its baseline.", "",
            f"![pulses at each corner]({name})", "",
            f"*Figure 1. Pulses bench at each corner, {ds.run_name}.*"]


def figure_inl(ds, main):
    shades = colours(main.corners)
    printed = main.figures("inl")
    figure, axis = ds.figure(figsize=(5.5, 2.6))
    events = inl_events()
    for corner, folder in corner_folders(ds, main.run, "inl", main.corners).items():
        path = ds.need(os.path.join(folder, "inl.txt"))
        data = read_table(path, ["time", "v(out0)", "v(out1)"])
        for column, style in (("v(out0)", "--"), ("v(out1)", "-")):
            heights, _ = pulse_heights(data["time"], data[column], events)
            residuals = inl_residuals_pct(INL_CHARGES, [heights[q] for q in INL_CHARGES])
            agree(f"inl at {corner}", float(np.max(np.abs(residuals))),
                  [item["value"] for item in printed if item["corner"] == corner], path)
            axis.plot(INL_CHARGES, residuals, style, marker="o", ms=2.5, lw=0.8, color=shades[corner],
                      label=corner if column == "v(out1)" else None)
    axis.set_xlabel("charge (e)")
    axis.set_ylabel("residual from the best-fit line (% FS)")
    axis.legend(ncol=3)
    axis.grid(alpha=0.3)
    name = ds.picture(figure, "datasheet_inl.png")
    return ["### 3.2 Linearity", "",
            "Figure 2 shows each pulse height's residual from the best-fit line through the eleven charges (1,000 e, "
            "then 25,000 to 250,000 e in steps of 25,000, each 4 ms after the last, on a channel back at rest), in "
            "percent of full scale, at each corner. The INL row takes the largest residual.", "",
            f"![INL at each corner]({name})", "",
            f"*Figure 2. INL bench at each corner, 1 nA solid and 0 nA dashed, {ds.run_name}.*"]


def figure_enc(ds, main):
    shades = colours(main.corners)
    printed = main.figures("enc")
    figure, axis = ds.figure(figsize=(4.5, 2.6))
    rows = []
    for corner, folder in corner_folders(ds, main.run, "noise", main.corners).items():
        path = ds.need(os.path.join(folder, "post.log"))
        figures = sheet.read_figures(path)
        noleak, leak = sheet.figure(figures, "enc_noleak_e", path), sheet.figure(figures, "enc_e", path)
        agree(f"enc at {corner}", leak, [item["value"] for item in printed if item["corner"] == corner], path)
        axis.plot([0, 1], [noleak, leak], marker="o", ms=3, lw=0.8, color=shades[corner], label=corner)
        rows.append([corner, f"{noleak:.0f}", f"{leak:.0f}"])
    limits = {spec["name"]: spec for spec in main.specs}
    if "enc" in limits:
        axis.axhline(limits["enc"]["max"], color="k", lw=0.6, ls="--")
        axis.annotate(f"limit {limits['enc']['max']:g} e", (1, limits["enc"]["max"]), xytext=(-4, -9),
                      textcoords="offset points", ha="right", fontsize=7)
    if "enc_stretch" in limits:
        axis.plot([0], [limits["enc_stretch"]["max"]], marker="_", ms=14, color="k")
        axis.annotate(f"stretch {limits['enc_stretch']['max']:g} e", (0, limits["enc_stretch"]["max"]),
                      xytext=(9, -3), textcoords="offset points", fontsize=7)
    axis.set_xticks([0, 1])
    axis.set_xlabel("sensor leakage (nA)")
    axis.set_ylabel("ENC (e rms)")
    axis.legend(ncol=2)
    axis.grid(alpha=0.3)
    name = ds.picture(figure, "datasheet_enc.png")
    out = ["### 3.3 Noise against leakage", "",
           "Figure 3 shows the equivalent noise charge with the 0.2 pF sensor at 0 and 1 nA of leakage at each "
           "corner, from .noise at `out` over the 25,000 e pulse's height. The dashed line is the 250 e limit "
           "at 1 nA and the bar at 0 nA the 150 e stretch goal.", "",
           f"![ENC against leakage]({name})", "",
           f"*Figure 3. Noise bench at each corner, {ds.run_name}.*", "",
           "The same figures are given in the table below.", ""]
    out += table(["Corner", "ENC at 0 nA (e rms)", "ENC at 1 nA (e rms)"], rows)
    return out


# a record is published only when its own check passed and it names a commit
# made from a clean tree (tools/records.py writes both lines)
RECORD_PASSED = "Record check: passed."
RECORD_COMMIT = re.compile(r"at commit ([0-9a-f]{40}), a clean tree")


def record_state(path):
    """None where the record at path may be published, else the reason it may not."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {shown(path)}: {error}") from error
    if RECORD_PASSED not in text:
        return "its check against the transistors failed or was not read"
    if not RECORD_COMMIT.search(text):
        return "it names no commit made from a clean tree"
    return None


def section_records(ds, folder=RECORDS):
    out = ["### 3.4 Records", ""]
    files = sorted(filter(os.path.isfile, glob.glob(os.path.join(folder, "*"))))
    if not files:
        return out + [f"The count-rate and full INL records are not recorded yet ({folder}/ is empty)."]
    states = {os.path.splitext(path)[0]: record_state(path) for path in files if path.lower().endswith(".md")}
    shown_files = [path for path in files if os.path.splitext(path)[0] in states
                   and states[os.path.splitext(path)[0]] is None]
    withheld = sorted((stem, reason) for stem, reason in states.items() if reason)
    if shown_files:
        out += [f"The records in {folder}/ that passed their checks are listed below.", ""]
    for path in shown_files:
        ds.read.append(path)
        title = os.path.splitext(os.path.basename(path))[0].replace("_", " ")
        if path.lower().endswith(".png"):
            out += [f"![{title}]({ds.link(path)})", "", f"*Record {os.path.basename(path)}.*", ""]
        else:
            out += [f"* [{os.path.basename(path)}]({ds.link(path)})", ""]
    for stem, reason in withheld:
        out += [f"The record {os.path.basename(stem)}.md is left out because {reason}.", ""]
    return out[:-1]


def section_layouts(ds):
    out = ["### 3.5 Layouts", "",
           "The drawn blocks are shown below, from the GDS that signoff writes of each Magic layout "
           "(`make layout-png`).", ""]
    for path in LAYOUT_PICTURES:
        cell = os.path.basename(path).replace("_layout.png", "")
        out += [f"![{cell}]({ds.link(ds.need(path))})", "", f"*Layout of {cell}.*", ""]
    return out[:-1]


# ---- 4. power ----------------------------------------------------------------------------------
def section_power(ds, main):
    folders = sorted(glob.glob(os.path.join(main.run, "spec", "power", "*")))
    if not folders:
        raise MeasureError(f"missing input folder: {main.run}/spec/power/CORNER")
    printed = main.figures("power")
    out = ["## 4. Power", "",
           "The power bench runs a second copy of the blocks beside the channel, each on its own supply, "
           "and checks that together they draw what the channel draws within 0.5%. The power row counts the "
           f"1 uA bias current at vdd. The split by block in the {ds.run_name} is given in the table below.", ""]
    for folder in folders:
        corner = os.path.basename(folder)
        path = ds.need(os.path.join(folder, "post.log"))
        figures = sheet.read_figures(path)
        total = sheet.figure(figures, "power_uw", path)
        agree(f"power at {corner}", total, [item["value"] for item in printed if item["corner"] == corner], path)
        blocks = {name[len("power_"):-len("_uw")]: values[0][0] for name, values in figures.items()
                  if name.startswith("power_") and name.endswith("_uw") and name != "power_uw"}
        if not blocks:
            raise MeasureError(f"{path}: no power_BLOCK_uw figures")
        rows = [[f"`{block}`", f"{value:.1f}", f"{100 * value / total:.1f}"]
                for block, value in sorted(blocks.items(), key=lambda item: -item[1])]
        rest = total - sum(blocks.values())
        rows.append(["bias current into ibias, and en", f"{rest:.1f}", f"{100 * rest / total:.1f}"])
        rows.append([f"total at {corner}", f"{total:.1f}", "100"])
        out += table(["Block", f"Power at {corner} (uW)", "Share (%)"], rows) + [""]
    return out[:-1]


# ---- 5. area ------------------------------------------------------------------------------------
def section_area(ds, main, cells, build):
    areas = {}
    for config in cells:
        for cell in config.drawn:
            area = config.report["figures"].get(f"{cell}.area_um2")
            if area is not None:
                areas[cell] = area["value"] if isinstance(area, dict) else area
    if missing := [cell for cell in main.drawn if cell not in areas]:
        raise MeasureError(f"no signoff area figure for the drawn cells {missing}")
    rows, total, devices_undrawn, estimate, ratios = [], 0.0, 0.0, 0.0, []
    for block in main.config["library"]["cells"]:
        parts = sheet.device_areas(ds.need(os.path.join(build, "xschem", f"{block}.spice")), FOOTPRINTS)
        devices = sum(parts.values())
        numbers = [f"{parts[kind]:,.0f}" for kind in ("mos", "mim", "resistor", "fixed")] + [f"{devices:,.0f}"]
        if block in areas:
            ratios.append((block, areas[block] / devices))
            rows.append([f"`{block}`", *numbers, f"{areas[block]:,.0f}", f"drawn, {areas[block] / devices:.2f} "
                         "times its devices"])
            total += areas[block]
        else:
            rows.append([f"`{block}`", *numbers, f"{devices * OVERHEAD:,.0f}", f"estimated, {OVERHEAD:g} times "
                         "its devices"])
            devices_undrawn += devices
            estimate += devices * OVERHEAD
    rows.append(["channel", "", "", "", "", "", f"{total + estimate:,.0f}", "estimated, the drawn blocks as drawn"])
    out = ["## 5. Area", "",
           f"The drawn blocks' areas are signoff's figures for their layouts ({', '.join(sorted(areas))}). The "
           "blocks not drawn yet are estimated from the devices of their schematics (build/xschem/BLOCK.spice). "
           "A transistor counts W x L times its multiplier, W being its total width over its fingers. A MIM "
           "capacitor and a poly resistor count W x L times theirs, and the kit's fixed bipolar its 6.7 um "
           f"square. That device area is multiplied by {OVERHEAD:g} for wiring, spacing, wells and guard rings. "
           "The areas are given in the table below, in um2.", ""]
    out += table(["Block", "Transistors", "MIM", "Resistors", "Bipolar", "Devices", "Area", "How"], rows)
    if ratios:
        low, high = min(ratio for _, ratio in ratios), max(ratio for _, ratio in ratios)
        words = " and ".join(f"{block} {ratio:.2f}" for block, ratio in ratios)
        out += ["", f"The drawn blocks came out at {words} times their device area. Arrays of small unit "
                "devices in rings of dummies take the most room for their devices, and the blocks still to draw "
                f"hold mostly large transistors and MIM capacitors. At {low:.2f} to {high:.2f} times, the channel "
                "would take "
                f"{total + devices_undrawn * low:,.0f} to {total + devices_undrawn * high:,.0f} um2. The wiring "
                "between the blocks is not counted."]
    return out


# ---- 6. start-up -----------------------------------------------------------------------------------
CASES = [("en rising", "e", "en rises at 10 us with the supply up"),
         ("supply ramp, en high", "s", "the supply ramps from 0 at 10 us to 20 us, en tied to it")]


def section_startup(ds, main):
    shades = colours(main.corners)
    folders = corner_folders(ds, main.run, "startup", main.corners)
    figure, axes = ds.figure(1, 2, figsize=(7.5, 2.6), sharey=True)
    rows = []
    for corner, folder in folders.items():
        path = ds.need(os.path.join(folder, "post.log"))
        figures = sheet.read_figures(path)
        row = [corner]
        for label, _, _ in CASES:
            settle = sheet.figure(figures, "settle_ms", path, label + ",")
            tune = sheet.figure(figures, "tune_settle_ms", path, label + ",")
            nodes = [(name[len("settle_"):-len("_ms")], value) for name, entries in figures.items()
                     if name.startswith("settle_") and name != "settle_ms"
                     for value, note in entries if note.startswith(label + ",")]
            node, slowest = max(nodes, key=lambda item: item[1]) if nodes else ("", float("nan"))
            row += [f"{settle:.2f}", f"{tune:.2f}", f"{node} {slowest:.2f}"]
        row += [f"{sheet.figure(figures, 'gain_mv_fc', path, 'en rising'):.2f}",
                f"{sheet.figure(figures, 'tpeak_us', path, 'en rising'):.3f}"]
        rows.append(row)
        data = read_table(ds.need(os.path.join(folder, "startup.txt")), ["time", "v(outr)", "v(oute)", "v(outs)"])
        t, plotted = data["time"], data["time"] < 5e-3
        for axis, (_, key, _) in zip(axes, CASES):
            axis.plot(t[plotted] * 1e3, (data[f"v(out{key})"] - data["v(outr)"])[plotted] * 1e3, lw=0.8,
                      color=shades[corner], label=corner)
    for axis, (label, _, _) in zip(axes, CASES):
        axis.axhspan(-8, 8, color="0.85", lw=0)
        axis.set_ylim(-60, 60)
        axis.set_title(label)
        axis.set_xlabel("time (ms)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("out less the running channel's (mV)")
    axes[1].legend(ncol=2)
    name = ds.picture(figure, "datasheet_startup.png")
    limit = {spec["name"]: spec for spec in main.specs}.get("startup", {}).get("max")
    out = ["## 6. Start-up, overload and enable", "",
           "The start-up bench runs three channels with 1 nA of leakage. One starts from its operating point "
           f"with en high and serves as the reference. In the second {CASES[0][2]}, and in the third "
           f"{CASES[1][2]}. A channel has started when its output stays within 2% of full scale (8 mV) of "
           "the reference's" + (f", which the start-up row asks within {limit:g} ms" if limit else "") + ". "
           "The bias nodes count as settled within 2 mV, and the tuning voltage `vtune` within 5 mV. A "
           "25,000 e charge at 9 ms then checks gain and peaking.", "",
           "The start-up times at each corner are given in the table below, in ms, with gain in mV/fC and "
           "peaking in us after en rising.", ""]
    header = ["Corner", "out, en rising", "vtune, en rising", "slowest bias node, en rising",
              "out, supply ramp", "vtune, supply ramp", "slowest bias node, supply ramp", "Gain", "Peaking"]
    out += table(header, rows)
    out += ["", "Figure 4 shows the output against the reference's at each corner. The grey band is 8 mV either "
            "side.", "", f"![start-up at each corner]({name})", "",
            f"*Figure 4. Start-up bench at each corner, {ds.run_name}.*", "",
            "With en low `out` is held at vss, and every bias is off but ref_tune's tuning output, where MU5 "
            "keeps driving `vtune` against MTOFF, so the channel still draws current. No bench measures that "
            "current."]
    return out + [""] + section_events(ds, main)


# each column of the events table: bench, figure, note prefix (or None), heading, format
EVENT_COLUMNS = [
    ("startup", "release_ms", "en rising", "Clamp release after en (ms)", "{:.2f}"),
    ("overload", "back_us", None, "Overload: out back (us)", "{:.0f}"),
    ("overload", "gain_back_us", None, "Overload: gain back (us)", "{:.0f}"),
    ("overload", "gain_late_pct", None, "Overload: gain from 0.9 ms (%)", "{:.2f}"),
    ("enable", "in_low_max_v", None, "en low: highest in (V)", "{:.3f}"),
    ("enable", "back_us", None, "en glitch: out back (us)", "{:.0f}"),
    ("enable", "gain_shorted_pct", None, "en glitch: gain, clamp on (%)", "{:.2f}"),
    ("enable", "gain_released_pct", None, "en glitch: gain, released (%)", "{:.3f}"),
    ("leakstep", "departure_pct", None, "Leakage step: departure (% FS)", "{:.2f}"),
    ("leakstep", "gain_back_pct", None, "Leakage step: gain (%)", "{:.3f}"),
]


def section_events(ds, main):
    """The overload, en glitch and leakage step at each corner, from their benches."""
    benches = sorted({bench for bench, *_ in EVENT_COLUMNS})
    folders = {bench: corner_folders(ds, main.run, bench, main.corners) for bench in benches}
    rows = []
    for corner in main.corners:
        row = [corner]
        for bench, name, note, _, form in EVENT_COLUMNS:
            path = ds.need(os.path.join(folders[bench][corner], "post.log"))
            row.append(form.format(sheet.figure(sheet.read_figures(path), name, path, note)))
        rows.append(row)
    out = ["The feedback's start-up clamp shorts its gate divider from `en` rising until bias_gen's delay "
           "releases it; `en` low resets the delay, so a glitch on `en` re-arms the clamp. Three more benches "
           "each run one event on the 1 nA channel, followed by 25,000 e probes against the gain of a "
           "reference charge before it: a 2,500,000 e charge (ten times full scale), a 2 us low glitch on "
           "`en`, and a step of the leakage from 1 to 1.1 nA. 'Back' is the time until `out` stays within 2% "
           "of full scale of its baseline. After an overload `out` can be back while `pre_hi` still sits "
           "at the supply, so the gain returns later: 'gain back' "
           "is the first probe (150 us apart) from which every later one reads within 1% of the running gain. "
           "While `en` is low the biases are off (all but ref_tune's tuning output), and `in`, held only "
           "through Cf, follows `pre_hi` to the "
           "supply by Cf's share of its capacitance. The gains are the largest change of a probe's gain "
           "against the running gain; with the clamp on after a glitch the pair sees the whole step of "
           "`pre_hi` and the gain reads higher. The rows on these figures are in section 2.", ""]
    out += table(["Corner"] + [heading for *_, heading, _ in EVENT_COLUMNS], rows)
    return out


# ---- 7. model ----------------------------------------------------------------------------------------
# figures of the model bench shown against the transistors, with their headings
MODEL_CHECKS = [("gain_transistor_mv_fc", "Gain, transistors (mV/fC)"), ("gain_model_mv_fc", "Gain, model (mV/fC)"),
                ("tpeak_transistor_us", "Peaking, transistors (us)"), ("tpeak_model_us", "Peaking, model (us)"),
                ("enc_model_e", "ENC 1 nA, model (e)"), ("tau_f_us", "tau_f, front end (us)"),
                ("ilim_na", "Current limit (nA)"), ("agree_pct", "agree_pct (%)")]


def model_parameters(ds, main, require):
    """corner -> {NAME: value} printed by the model bench (p_NAME and the checks), or None where it has not run."""
    bench = os.path.join(main.run, "spec", MODEL_BENCH)
    if not os.path.isdir(bench):
        if require:
            raise MeasureError(f"missing input folder: {shown(bench)}")
        return None
    values = {}
    for corner in main.corners:
        folder = ds.need(os.path.join(bench, corner), "folder")
        # a command bench's output is command.log; a deck's post is post.log, the deck's own run.log
        logs = [os.path.join(folder, name) for name in ("command.log", "post.log", "run.log")]
        found = {}
        wanted = {name for name, _ in MODEL_CHECKS}
        for path in filter(os.path.isfile, logs):
            found |= {name: entries[-1][0] for name, entries in sheet.read_figures(path).items()
                      if name.startswith("p_") or name in wanted}
        if not any(name.startswith("p_") for name in found):
            raise MeasureError(f"{shown(folder)}: no 'p_NAME = value' line in command.log, post.log or run.log")
        if require and (missing := sorted(wanted - set(found))):
            raise MeasureError(f"{shown(folder)}: the model bench printed no {', '.join(missing)}")
        values[corner] = found
    return values


def section_model(ds, main, require):
    values = model_parameters(ds, main, require)
    typical = values.get(sheet.TYPICAL) if values else None
    card = " ".join(f"{name[2:]}={value:.6g}" for name, value in typical.items() if name.startswith("p_")) \
        if typical else \
        "<parameters of the corner>"
    out = ["## 7. Verilog-A model", "",
           f"The behavioural model is {VA}. `make model` compiles it with OpenVAF into {OSDI}. ngspice loads "
           f"it with `osdi {OSDI}` in .spiceinit, or with `pre_osdi` in a netlist's .control section, which "
           "loads it before the netlist is read and takes a relative path from the netlist's folder. The "
           "channel is then one instance, with its pins in the order of section 1. The lines below show a "
           "netlist in the project's root" + (", with the parameters of tt" if typical else "") + ".", "", "```",
           ".control", f"pre_osdi {OSDI}", ".endc", "N1 in out ibias en vdd vss dowsefe_ch",
           f".model dowsefe_ch dowsefe {card}", "```", ""]
    if os.path.isfile(VA):
        parameters = sheet.read_va_parameters(ds.need(VA))
        if not parameters:
            raise MeasureError(f"{VA}: no 'parameter real NAME = VALUE;' line")
        ranges = any(bounds for _, _, bounds, _, _ in parameters)
        out += [f"The parameters of {VA} are given in the table below.", ""]
        out += table(["Parameter", "Default", *(["Range"] if ranges else []), "Unit", "Description"],
                     [[f"`{name}`", default, *([bounds] if ranges else []), unit, text]
                      for name, default, bounds, unit, text in parameters])
    elif require:
        raise MeasureError(f"missing input file: {VA}")
    else:
        out += [f"{VA} is not in this tree yet, so its parameters are not listed."]
    if values:
        enc = {item["where"]: item["value"] for item in main.figures("enc")}
        out += ["", "The model bench derives the parameters from block runs of the csa_preamp and krum_fb "
                "extractions and the other blocks' schematics, then runs the model and the transistor channel "
                f"on 25,000 e with no leakage. Its figures in the {ds.run_name} are given in the table below, "
                "with the ENC of the transistor channel from the noise bench.", ""]
        heads = [head for _, head in MODEL_CHECKS]
        out += table(["Corner", *heads[:5], "ENC 1 nA, transistors (e)", *heads[5:]],
                     [[corner, *(sheet.fmt(values[corner].get(name)) for name, _ in MODEL_CHECKS[:5]),
                       sheet.fmt(enc.get(corner)), *(sheet.fmt(values[corner].get(name)) for name, _ in MODEL_CHECKS[5:])]
                      for corner in main.corners])
        names = list(dict.fromkeys(name for found in values.values() for name in found if name.startswith("p_")))
        out += ["", f"The model bench prints the parameters of each corner. Those of the {ds.run_name} are given "
                "in the table below.", ""]
        out += table(["Parameter", *main.corners],
                     [[f"`{name[2:]}`", *(sheet.fmt(values[c].get(name)) for c in main.corners)] for name in names])
    else:
        out += ["", f"The model bench has not run in the {ds.run_name} "
                f"({shown(os.path.join(main.run, 'spec', MODEL_BENCH))} is missing), so no corner's parameters "
                "are listed."]
    for spec, figures, summary in main.rows:
        if spec["name"] != "model_agree":
            continue
        if figures:
            out += ["", f"The model agrees with the transistors within {quantity(summary['worst'], '%')} on the "
                    f"25,000 e peak at {summary['worst_where']}, against {sheet.limit_text(spec)}%. The row is "
                    f"{summary['status']}."]
        else:
            out += ["", f"The row `model_agree` (model against transistors, {sheet.limit_text(spec)}%) has no "
                    f"figure yet and is {summary['status']}."]
    return out


# ---- 8. open items ----------------------------------------------------------------------------------
def section_open(pending):
    out = ["## 8. Open items", ""]
    if not pending:
        return out + ["signoff/pending is empty. Nothing is open."]
    out += ["Every line of signoff/pending is given in the table below.", ""]
    return out + table(["Item", "State"], [[f"`{key}`", reason] for key, reason in pending])


# ---- the whole sheet -----------------------------------------------------------------------------------
def configurations():
    names = [os.path.basename(path)[:-len(".toml")] for path in sorted(glob.glob("signoff/*.toml"))
             if not path.endswith(".limits.toml")]
    if MAIN not in names:
        raise MeasureError(f"missing input file: signoff/{MAIN}.toml")
    return [MAIN] + [name for name in names if name != MAIN]


def build_sheet(ds, build, require_model):
    pending = sheet.read_pending(ds.need("signoff/pending"))
    main, *cells = [Config(ds, name, pending, build) for name in configurations()]
    body = [f"This datasheet gives the figures of the {ds.run_name}.", ""]
    body += section_ip(ds, main) + [""]
    body += section_electrical(ds, main, cells) + [""]
    body += ["## 3. Curves", ""]
    body += figure_pulses(ds, main) + [""]
    body += figure_inl(ds, main) + [""]
    body += figure_enc(ds, main) + [""]
    body += section_records(ds) + [""]
    body += section_layouts(ds) + [""]
    body += section_power(ds, main) + [""]
    body += section_area(ds, main, cells, build) + [""]
    body += section_startup(ds, main) + [""]
    body += section_model(ds, main, require_model) + [""]
    body += section_open(pending)
    header = ["<!--", "Generated by tools/datasheet.py (make datasheet); do not edit by hand.",
              f"Run: {ds.run_name}.", "Inputs:"] + [f"  {path}" for path in ds.summary()] + ["-->", "",
              "# dowsefe datasheet", ""]
    return "\n".join(header + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the sign-off runs in build/signoff/.")
    parser.add_argument("--run", required=True, help="name of the run, printed with every figure")
    parser.add_argument("--build", default="build", help="folder holding signoff/ and xschem/ (default build)")
    parser.add_argument("--out", default="doc/datasheet.md", help="the datasheet; pictures go beside it")
    parser.add_argument("--require-model", action="store_true",
                        help="fail if model/dowsefe.va or the model bench's run folders are missing")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")
    out_path = os.path.abspath(args.out)
    build = os.path.abspath(args.build)
    os.chdir(ROOT)
    ds = Sheet(args.run.strip(), os.path.dirname(out_path))
    try:
        text = build_sheet(ds, build, args.require_model)
    except MeasureError as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    # nothing is written until every part is made
    for name, data in ds.pictures.items():
        with open(os.path.join(ds.out_dir, name), "wb") as handle:
            handle.write(data)
    with open(out_path, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"wrote {shown(out_path)} and {', '.join(ds.pictures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
