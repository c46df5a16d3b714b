# ------------------------------------------------------------------------------
# sheet.py: readers and summaries for the datasheet
# ------------------------------------------------------------------------------
"""What tools/datasheet.py reads from a sign-off run and the project's files.

Every reader raises MeasureError on a missing or garbled input, so that the
datasheet is never written from a part of a run.
"""
import csv
import fnmatch
import math
import os
import re
import tomllib

from dowsefe import MeasureError

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
TYPICAL = "tt"


def _open(path):
    try:
        return open(path, encoding="utf-8", newline="")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


# ---- signoff configurations ----------------------------------------------------
def read_config(path, root="."):
    """A signoff configuration with its includes merged (lists add up, tables merge)."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    merged = {}
    for include in _as_list(config.pop("include", [])):
        _merge(merged, read_config(os.path.join(root, include), root))
    _merge(merged, config)
    return merged


def _as_list(value):
    return value if isinstance(value, list) else [value]


def _merge(into, config):
    for key, value in config.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            _merge(into[key], value)
        else:
            into[key] = value


def drawn_cells(config):
    """Cells that a configuration simulates from their layout ([[cell]] or [library] layout keys)."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    library = config.get("library", {})
    if library.get("layout"):
        drawn += [name for name in library.get("cells", []) if name not in drawn]
    return drawn


# ---- values.csv -----------------------------------------------------------------
def read_values(path):
    """Rows of signoff's spec/values.csv: dicts with row, where, corner, sample, value, unit, netlist."""
    with _open(path) as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, need {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not re.fullmatch(r"\w+", row):
            raise MeasureError(f"{path} line {number}: row name {row!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: value {text!r} is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise MeasureError(f"{path} line {number}: netlist {netlist!r} is none of {sorted(NETLISTS)}")
        corner, sample = parse_where(where)
        if corner is None:
            raise MeasureError(f"{path} line {number}: where {where!r} names no corner")
        values.append({"row": row, "where": where, "corner": corner, "sample": sample,
                       "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def parse_where(where):
    """Corner and sample number of a where field: 'tt', 'ss_cold temp=85', 'tt sample 11',
    'tt, sigma of 16 samples'. The sample is None where the value is not one sample's."""
    match = re.match(r"\s*(\w+)", where)
    if not match:
        return None, None
    sample = re.search(r"\bsample (\d+)\b", where)
    return match[1], int(sample[1]) if sample else None


# ---- one row of the specification ----------------------------------------------
def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}"
    if low is not None:
        return f"at least {fmt(low)}"
    if high is not None:
        return f"at most {fmt(high)}"
    return "none"


def within(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def margin(spec, value):
    # distance to the nearer limit, negative outside
    sides = [value - spec["min"]] if spec.get("min") is not None else []
    sides += [spec["max"] - value] if spec.get("max") is not None else []
    return min(sides) if sides else math.inf


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(row, parts[2]) \
                and (fnmatch.fnmatchcase(config, parts[0]) or parts[0].startswith(config + "-")):
            return reason
    return None


def summarize(spec, values, reason=None):
    """Least, typical and greatest figure of one row, its status and the best figure.

    typ is the figure at tt; where the row has several there (the 0 nA and 1 nA
    channels, several loops) it is the one nearest the limit, and for a row of
    mismatch samples it is their mean.
    """
    numbers = [item["value"] for item in values]
    summary = {"min": None, "typ": None, "max": None, "best": None, "best_where": None,
               "worst": None, "worst_where": None, "samples": 0}
    if numbers:
        summary["min"], summary["max"] = min(numbers), max(numbers)
        typical = [item for item in values if item["corner"] == TYPICAL]
        samples = [item for item in typical if item["sample"] is not None]
        summary["samples"] = len(samples)
        if samples:
            summary["typ"] = sum(item["value"] for item in samples) / len(samples)
        elif typical:
            summary["typ"] = min(typical, key=lambda item: margin(spec, item["value"]))["value"]
        worst = min(values, key=lambda item: margin(spec, item["value"]))
        best = max(values, key=lambda item: margin(spec, item["value"]))
        summary["worst"], summary["worst_where"] = worst["value"], worst["where"]
        summary["best"], summary["best_where"] = best["value"], best["where"]
    stretch = " (stretch)" if spec.get("stretch") else ""
    if not numbers:
        status = "open" if reason else "not measured"
    elif all(within(spec, value) for value in numbers):
        status = "met" + stretch
    elif stretch:
        status = "missed" + stretch
    else:
        status = "open" if reason else "missed"
    summary["status"] = status
    summary["reason"] = reason
    return summary


def fmt(value, digits=4):
    """A figure for a table: four significant digits, no exponent in the usual range."""
    if value is None:
        return ""
    value = float(value)
    if value == 0:
        return "0"
    if 10**digits <= abs(value) < 1e6:
        return f"{value:,.0f}"
    return f"{value:.{digits}g}"


# ---- signoff/pending ------------------------------------------------------------
def read_pending(path):
    """(key, reason) for each line of signoff/pending; blank and # lines skipped."""
    entries = []
    with _open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            parts = text.split(None, 1)
            if len(parts) != 2:
                raise MeasureError(f"{path} line {number}: a key with no reason")
            entries.append((parts[0], parts[1].strip()))
    return entries


# ---- figures printed as name = value ----------------------------------------------
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+\*\s*(.*))?$")


def read_figures(path):
    """name -> [(value, note)] from a log's 'name = value    * note' lines."""
    figures = {}
    with _open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                continue
            figures.setdefault(match[1], []).append((value, match[3] or ""))
    return figures


def figure(figures, name, path, note=None):
    """The one value of name (the one whose note starts with note, if given)."""
    found = [value for value, text in figures.get(name, []) if note is None or text.startswith(note)]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} values of {name}" + (f" ({note})" if note else "") + ", need 1")
    return found[0]


# ---- Verilog-A parameters ------------------------------------------------------------
PARAMETER = re.compile(r"^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^;]+);\s*(?://\s*(.*))?$")


def read_va_parameters(path):
    """(name, default, range, unit, description) of each 'parameter real NAME = VALUE; // text (unit)';
    range is what follows from or exclude in VALUE."""
    parameters = []
    with _open(path) as handle:
        for line in handle:
            match = PARAMETER.match(line)
            if not match:
                continue
            comment = (match[3] or "").strip()
            unit = re.search(r"\(([^()]*)\)\s*$", comment)
            description = comment[:unit.start()].strip() if unit else comment
            value = re.split(r"\s+(?=from\b|exclude\b)", match[2].strip(), maxsplit=1)
            parameters.append((match[1], value[0], value[1] if len(value) > 1 else "", unit[1] if unit else "",
                               description))
    return parameters


# ---- device area of a leaf netlist ---------------------------------------------------
def _joined(path):
    lines = []
    with _open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def device_areas(path, footprints):
    """Drawn device area (um2) of an xschem leaf netlist, by kind: mos (W x L, W being the
    total width over nf fingers), mim (W x L), resistor (W x L), each times mult; a device
    of fixed size takes its footprint from footprints (model -> um2)."""
    areas = {"mos": 0.0, "mim": 0.0, "resistor": 0.0, "fixed": 0.0}
    found = 0
    for line in _joined(path):
        if not line or line.startswith("*") or line.startswith("."):
            continue
        model = re.search(r"\s(sky130_fd_pr__\w+)", line)
        if not model:
            continue
        model = model[1]
        values = dict((key.lower(), value) for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line))
        count = _number(values.get("mult", values.get("m", "1")), path, line)
        found += 1
        if model in footprints:
            areas["fixed"] += footprints[model] * count
            continue
        width, length = (_number(values.get(key), path, line) for key in ("w", "l"))
        kind = "mim" if "cap_mim" in model else "resistor" if "__res_" in model else \
            "mos" if re.search(r"__[np]fet_", model) else None
        if kind is None:
            raise MeasureError(f"{path}: no area rule for {model}")
        areas[kind] += width * length * count
    if not found:
        raise MeasureError(f"{path}: no kit device")
    return areas


def _number(text, path, line):
    try:
        return float(text)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {text!r} is not a number in {line[:60]!r}") from error
