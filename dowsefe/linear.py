# ------------------------------------------------------------------------------
# linear.py: incremental transconductance along a DC sweep
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import number, trace


# half-width of the central difference; a transient's samples crowd at its
# breakpoints (steps under 1 uV), where a sample-to-sample slope jumps by 100%
HALF_WIDTH = 0.5e-3


def _slopes(gate, current, points):
    """dI/dV at each point over +-HALF_WIDTH (or the sweep's largest step).

    A central difference inside the sweep; at its start, where a ramp from
    rest begins, a one-sided difference of second order.
    """
    half = max(HALF_WIDTH, float(np.max(np.diff(gate))))
    points = np.asarray(points, dtype=float)
    central = points - half >= gate[0]
    reach = np.where(central, points + half, points + 2 * half)
    if np.any(points < gate[0]) or np.any(reach > gate[-1]):
        raise MeasureError(f"points {points.min():g} to {points.max():g} V are not inside "
                           f"the sweep [{gate[0]:g}, {gate[-1]:g}] V by {half:g} V")

    def at(x):
        return np.interp(x, gate, current)
    both = (at(points + half) - at(points - half)) / (2 * half)
    forward = (-3 * at(points) + 4 * at(points + half) - at(points + 2 * half)) / (2 * half)
    return np.where(central, both, forward)


def _checked(gate, current, rest, excursion):
    gate, current = trace(gate, current, 5, "gate", "current")
    rest = number(rest, "rest")
    excursion = number(excursion, "excursion")
    if excursion <= 0:
        raise MeasureError(f"excursion must be > 0, got {excursion}")
    return gate, current, rest, excursion


def transconductance_ratio(gate, current, rest, excursion):
    """(g_rest, g_far, ratio): dI/dV at `rest` and at `rest + excursion`, and their ratio."""
    gate, current, rest, excursion = _checked(gate, current, rest, excursion)
    near, far = (float(value) for value in _slopes(gate, current, [rest, rest + excursion]))
    if near == 0:
        raise MeasureError("the transconductance at rest is zero")
    return near, far, far / near


def transconductance_span(gate, current, rest, excursion):
    """(lowest, highest): dI/dV over [rest, rest + excursion] against dI/dV at rest.

    A ratio taken at the two ends misses a dip or a hump in between, as in an
    arrangement of offset pairs; these bound the whole excursion.
    """
    gate, current, rest, excursion = _checked(gate, current, rest, excursion)
    near = transconductance_ratio(gate, current, rest, excursion)[0]
    points = np.linspace(rest, rest + excursion, max(3, int(np.ceil(excursion / (HALF_WIDTH / 2))) + 1))
    ratios = _slopes(gate, current, points) / near
    return float(np.min(ratios)), float(np.max(ratios))


def mim_capacitance(netlist, cell, nodes, area, edge):
    """Capacitance (F) of the one MIM device of `cell` between `nodes` in a SPICE netlist's text.

    area: the kit's capacitance per um2 (F); edge: its growth of each side (m);
    the device's w and l are in um, m its multiplier.
    """
    area, edge = number(area, "area"), number(edge, "edge")
    if area <= 0:
        raise MeasureError(f"MIM capacitance per area must be > 0, got {area}")
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x") and "cap_mim" in line and set(fields[1:3]) == set(nodes):
            found.append(fields)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} MIM devices between {' and '.join(nodes)} in {cell}, need one")
    values = {}
    for field in found[0][3:]:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    try:
        width, length = float(values["w"]), float(values["l"])
        copies = float(values.get("m", 1))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"MIM device in {cell} has no readable w, l: {' '.join(found[0])}") from error
    return area * (width + edge * 1e6) * (length + edge * 1e6) * copies


# A ramp that starts from rest kicks the held block's inner nodes: for about
# 3 mV of ramp (4 us) the current carries a capacitive transient (linear
# bench, tt). The slope at rest is taken from a cubic fit past it, which
# puts it within 0.03% on a tanh pair offset as the pair is at rest.
SETTLE = 5e-3
FIT_SPAN = 10e-3


def ramp_transconductance(gate, current, excursion, settle=SETTLE, span=FIT_SPAN):
    """(g_rest, g_far, ratio, lowest, highest) along a ramp that starts at rest.

    g_rest: dI/dV at the ramp's start, from a cubic fit of I(V) over
    [start + settle, start + settle + span], taken back to the start; g_far:
    dI/dV at start + excursion; lowest and highest: dI/dV over the excursion
    past the settling, against g_rest (each counts the rest itself, 1).
    """
    gate, current, _, excursion = _checked(gate, current, gate[0] if len(gate) else 0.0, excursion)
    start = float(gate[0])
    inside = (gate >= start + settle) & (gate <= start + settle + span)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 samples {settle * 1e3:g} to {(settle + span) * 1e3:g} mV into the ramp")
    scale = float(np.max(np.abs(current[inside]))) or 1.0
    curve = np.polyfit(gate[inside] - start, current[inside] / scale, 3)
    near = float(curve[2]) * scale
    if near == 0:
        raise MeasureError("the transconductance at rest is zero")
    far = float(_slopes(gate, current, [start + excursion])[0])
    if excursion > settle:
        points = np.linspace(start + settle, start + excursion,
                             max(3, int(np.ceil((excursion - settle) / (HALF_WIDTH / 2))) + 1))
        ratios = np.append(_slopes(gate, current, points) / near, 1.0)
    else:
        ratios = np.array([1.0, far / near])
    return near, far, far / near, float(np.min(ratios)), float(np.max(ratios))
