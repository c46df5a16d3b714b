# ------------------------------------------------------------------------------
# noise.py: equivalent noise charge from .noise spectra
# ------------------------------------------------------------------------------
import math

import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import positive, trace


def enc_electrons(frequency, density, volts_per_electron, fmin=10.0, fmax=100e6):
    """Equivalent noise charge: sqrt(integral of density**2 from fmin to fmax) / volts_per_electron."""
    frequency, density = trace(frequency, density, 2, "frequency", "density")
    volts_per_electron = positive(volts_per_electron, "volts_per_electron")
    fmin, fmax = positive(fmin, "fmin"), positive(fmax, "fmax")
    if fmax <= fmin:
        raise MeasureError(f"fmax {fmax:g} not above fmin {fmin:g}")
    if frequency[0] <= 0 or np.any(density < 0):
        raise MeasureError("frequency must be > 0 and density >= 0")
    slack = 1e-9
    if frequency[0] > fmin * (1 + slack) or frequency[-1] < fmax * (1 - slack):
        raise MeasureError(f"data [{frequency[0]:g}, {frequency[-1]:g}] Hz do not cover [{fmin:g}, {fmax:g}] Hz")
    fmin, fmax = max(fmin, frequency[0]), min(fmax, frequency[-1])
    low = int(np.searchsorted(frequency, fmin, "right")) - 1
    high = int(np.searchsorted(frequency, fmax, "left"))
    if high - low < 20 * (1 - 1e-6) * math.log10(frequency[high] / frequency[low]):
        raise MeasureError("fewer than 20 points per decade between fmin and fmax")

    middle = (frequency > fmin) & (frequency < fmax)
    points = np.concatenate(([fmin], frequency[middle], [fmax]))
    values = np.concatenate(([value_at(fmin, frequency, density)], density[middle], [value_at(fmax, frequency, density)]))
    power = values**2
    total = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))
    return float(math.sqrt(total) / volts_per_electron)


def value_at(f, frequency, density):
    # log-log interpolation (linear where a density is zero)
    right = min(int(np.searchsorted(frequency, f)), len(frequency) - 1)
    if frequency[right] == f or right == 0:
        return density[right]
    f0, f1, d0, d1 = frequency[right - 1], frequency[right], density[right - 1], density[right]
    weight = math.log(f / f0) / math.log(f1 / f0)
    if d0 > 0 and d1 > 0:
        return math.exp(math.log(d0) + weight * math.log(d1 / d0))
    return d0 + weight * (d1 - d0)


# ---- Contributions ----------------------------------------------------------
# sub-sources of a kit MOS (last dotted field) and of a resistor or diode (suffix)
MOS_SOURCES = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
OTHER_SOURCES = ("_thermal", "_1overf", "_id", "_rs")
BLOCKS = {"xbias": "bias", "xpre": "pre", "xfb": "fb", "xsh": "sh", "xbuf": "buf"}
WRAPPERS = {"xopen"}


def read_raw(path):
    """Read a real ngspice binary rawfile: (names, array of points x variables)."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    try:
        lines = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: garbled header") from error
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = index + 1
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variable list")
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: not a real rawfile (flags {fields.get('Flags')!r})")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count") from error
    names = []
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(len(names)):
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1])
    if len(names) != count or len(set(names)) != count:
        raise MeasureError(f"{path}: {len(names)} distinct variables, header says {count}")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} data bytes, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return names, data


def noise_part(name):
    """Group and kind of an ngspice noise vector: (group, "total" | "flicker" | "source"), or None.

    onoise.m.xc1.xopen.xfb.xm6.msky130_fd_pr__nfet_01v8 is the total of fb_M6;
    onoise_r.xc1.xopen.xsh.xr2a.rbody belongs to sh_R2; onoise_d.xs1.dl is the
    sensor diode; onoise_rb1 is a bench element.
    """
    if name.startswith("onoise.m."):
        path = name[len("onoise.m."):].split(".")
        kind = "total"
        if path[-1] in MOS_SOURCES:
            kind = "flicker" if path[-1] == "1overf" else "source"
            path = path[:-1]
        return _group(path[:-1]), kind
    if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total"):
        rest, kind = name[len("onoise_"):], "total"
        for suffix in OTHER_SOURCES:
            if rest.endswith(suffix):
                rest, kind = rest[:-len(suffix)], ("flicker" if suffix == "_1overf" else "source")
                break
        letter, _, path = rest.partition(".")
        if not path:
            return "bench_" + rest.rstrip("0123456789"), kind
        # kit resistors are subcircuits of several pieces; the instance holding them names the part
        path = path.split(".")
        if letter == "d" and len(path) == 2 and path[0].startswith("xs"):
            return "sensor_diode", kind
        return _group(path[:-1] if letter == "r" and len(path) > 1 and path[-2].startswith("x") else path), kind
    return None


def _group(path):
    # channel instance, then block, then device; resistor segments (R2A..R2F) merge
    path = [part for part in path[1:] if part not in WRAPPERS]
    if not path:
        raise MeasureError("noise vector outside any channel block")
    block = BLOCKS.get(path[0], path[0].lstrip("x"))
    device = path[-1].lstrip("x").upper() if len(path) > 1 else "?"
    if len(device) > 2 and device[0] == "R" and device[-1].isalpha() and device[-2].isdigit():
        device = device[:-1]
    return f"{block}_{device}"


def contributions(names, data, volts_per_electron, fmin=10.0, fmax=100e6):
    """ENC of each group of noise sources and of the total, over the same band as enc_electrons.

    Returns (total_e, {group: (enc_e, flicker_e)}). Groups add in power, so the
    rss of the parts equals the total when every source is accounted for.
    """
    if len(names) != data.shape[1] or "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("noise data need frequency and onoise_spectrum")
    frequency = data[:, names.index("frequency")]
    total = enc_electrons(frequency, data[:, names.index("onoise_spectrum")], volts_per_electron, fmin, fmax)
    power, flicker = {}, {}
    for index, name in enumerate(names):
        part = noise_part(name)
        if part is None:
            continue
        group, kind = part
        if kind == "total":
            power[group] = power.get(group, 0.0) + data[:, index]**2
        elif kind == "flicker":
            flicker[group] = flicker.get(group, 0.0) + data[:, index]**2
    if not power:
        raise MeasureError("no per-device noise vectors (run noise with points per summary)")
    parts = {}
    for group, value in power.items():
        share = flicker.get(group)
        parts[group] = (enc_electrons(frequency, np.sqrt(value), volts_per_electron, fmin, fmax),
                        0.0 if share is None else
                        enc_electrons(frequency, np.sqrt(share), volts_per_electron, fmin, fmax))
    return total, parts


def largest(parts, count):
    """The count largest parts by ENC, largest first."""
    if count < 1:
        raise MeasureError(f"count must be at least 1, got {count}")
    return sorted(parts.items(), key=lambda item: (-item[1][0], item[0]))[:count]
