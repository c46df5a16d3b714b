# ------------------------------------------------------------------------------
# test_linear.py: tests of the transconductance ratio
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.linear import mim_capacitance, ramp_transconductance, transconductance_ratio, transconductance_span

GATE = np.linspace(0.9, 1.3, 801)


def test_tanh_pair():
    # I = I0 tanh((V - V0) / 2VL): the slope falls as sech^2
    rest, scale = 0.98, 0.05
    current = 2e-9 * np.tanh((GATE - rest) / scale)
    near, far, ratio = transconductance_ratio(GATE, current, rest, 0.1)
    assert near == pytest.approx(2e-9 / scale, rel=1e-4)
    assert ratio == pytest.approx(1 / np.cosh(0.1 / scale) ** 2, rel=1e-3)


def test_linear_and_sign():
    near, far, ratio = transconductance_ratio(GATE, -3e-9 * GATE, 1.0, 0.2)
    assert near == pytest.approx(-3e-9) and ratio == pytest.approx(1.0)


def test_points_swapped_give_the_inverse():
    current = np.tanh((GATE - 1.0) / 0.05)
    up = transconductance_ratio(GATE, current, 1.0, 0.08)[2]
    down = transconductance_ratio(GATE, current, 1.08, 0.0001)[2]
    assert up < 0.2 and down > 0.99


def test_bad_input():
    current = np.tanh((GATE - 1.0) / 0.05)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, current, 1.0, 0.5)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, current, 1.0, -0.1)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE[::-1], current, 1.0, 0.1)
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, np.zeros_like(GATE), 1.0, 0.1)
    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        transconductance_ratio(GATE, broken, 1.0, 0.1)


def test_sample_crowding_does_not_move_the_slope():
    # a transient puts samples 0.16 uV apart at its breakpoints
    current = 2e-9 * np.tanh((GATE - 0.98) / 0.05)
    crowded = np.sort(np.concatenate([GATE, [1.0000002, 1.0800002]]))
    bumped = 2e-9 * np.tanh((crowded - 0.98) / 0.05)
    bumped[np.searchsorted(crowded, 1.0000002)] += 1e-14
    clean = transconductance_ratio(GATE, current, 1.0, 0.08)
    noisy = transconductance_ratio(crowded, bumped, 1.0, 0.08)
    assert noisy[0] == pytest.approx(clean[0], rel=1e-3)
    assert noisy[2] == pytest.approx(clean[2], rel=1e-3)


def test_span_of_one_pair_is_its_two_ends():
    current = 2e-9 * np.tanh((GATE - 0.98) / 0.05)
    lowest, highest = transconductance_span(GATE, current, 0.98, 0.1)
    assert lowest == pytest.approx(1 / np.cosh(0.1 / 0.05) ** 2, rel=1e-3)
    assert highest == pytest.approx(1.0, rel=1e-6)


def test_span_finds_the_dip_between_offset_pairs():
    # two pairs 0.12 V apart: the ends sit on the two humps, the dip lies between
    scale, offset = 0.05, 0.06
    current = np.tanh((GATE - 1.1 + offset) / scale) + np.tanh((GATE - 1.1 - offset) / scale)
    ratio = transconductance_ratio(GATE, current, 1.1 - offset, 2 * offset)[2]
    lowest, highest = transconductance_span(GATE, current, 1.1 - offset, 2 * offset)
    hump = 1 + 1 / np.cosh(2 * offset / scale) ** 2
    dip = 2 / np.cosh(offset / scale) ** 2
    assert ratio == pytest.approx(1.0, rel=1e-3)
    assert lowest == pytest.approx(dip / hump, rel=2e-3) and lowest < 0.6
    assert highest == pytest.approx(1.0, abs=2e-3)


def test_span_through_the_peak_in_either_direction():
    # from below the centre of a pair through it: the slope rises, then falls back
    current = np.tanh((GATE - 1.1) / 0.05)
    lowest, highest = transconductance_span(GATE, current, 1.06, 0.08)
    assert lowest == pytest.approx(1.0, abs=2e-3)
    assert highest == pytest.approx(np.cosh(0.04 / 0.05) ** 2, rel=2e-3)
    lowest, highest = transconductance_span(GATE, -current, 1.06, 0.08)
    assert highest == pytest.approx(np.cosh(0.04 / 0.05) ** 2, rel=2e-3)


def test_span_refuses_bad_input():
    current = np.tanh((GATE - 1.0) / 0.05)
    with pytest.raises(MeasureError):
        transconductance_span(GATE, current, 1.0, 0.5)
    with pytest.raises(MeasureError):
        transconductance_span(GATE, current, 1.0, 0.0)
    with pytest.raises(MeasureError):
        transconductance_span(GATE, np.zeros_like(GATE), 1.0, 0.1)
    with pytest.raises(MeasureError):
        transconductance_span(GATE[:3], current[:3], 1.0, 0.1)


def test_slope_at_the_start_of_the_sweep_is_one_sided():
    # a quadratic has an exact second-order forward difference
    current = 3e-9 * (GATE - 0.8) ** 2
    near = transconductance_ratio(GATE, current, GATE[0], 0.1)[0]
    assert near == pytest.approx(6e-9 * (GATE[0] - 0.8), rel=1e-6)


def ramp(offset=0.04, scale=0.14, kick=5e-12):
    # a tanh pair ramped from its rest point, `offset` above its centre, with a kick at the start
    gate = 1.0 + np.arange(0, 0.3, 0.75e-4)
    current = -1e-9 * np.tanh((gate - 1.0 + offset) / scale) - kick * np.exp(-(gate - 1.0) / 0.5e-3)
    return gate, current


def test_ramp_of_a_tanh_pair_with_a_start_kick():
    gate, current = ramp()
    near, far, ratio, lowest, highest = ramp_transconductance(gate, current, 0.13)
    assert near == pytest.approx(-1e-9 / 0.14 / np.cosh(0.04 / 0.14) ** 2, rel=2e-3)
    expected = (np.cosh(0.04 / 0.14) / np.cosh(0.17 / 0.14)) ** 2
    assert ratio == pytest.approx(expected, rel=1e-3)
    assert lowest == pytest.approx(expected, rel=1e-3) and highest == 1.0
    # the kick alone would double the slope of a plain difference at the start
    plain = transconductance_ratio(gate, current, gate[0], 0.13)[0]
    assert abs(plain / near - 1) > 0.5


def test_ramp_below_the_centre_rises_then_falls():
    # rest 40 mV below the centre: the slope peaks 40 mV into the ramp
    gate, current = ramp(offset=-0.04)
    near, _, ratio, lowest, highest = ramp_transconductance(gate, current, 0.13)
    assert highest == pytest.approx(np.cosh(0.04 / 0.14) ** 2, rel=2e-3)
    assert ratio == pytest.approx((np.cosh(0.04 / 0.14) / np.cosh(0.09 / 0.14)) ** 2, rel=2e-3)
    assert lowest == pytest.approx(ratio, rel=1e-9)


def test_ramp_refuses_bad_input():
    gate, current = ramp()
    with pytest.raises(MeasureError):
        ramp_transconductance(gate, current, 0.5)
    with pytest.raises(MeasureError):
        ramp_transconductance(gate, current, -0.1)
    with pytest.raises(MeasureError):
        ramp_transconductance(gate[:40], current[:40], 0.001)
    with pytest.raises(MeasureError):
        ramp_transconductance(gate, np.zeros_like(gate), 0.1)


NETLIST = """* cells
.subckt csa_preamp in pre pre_hi cf vdd vss
X9 in cf sky130_fd_pr__cap_mim_m3_1 l=12.5
+ w=12
X10 cf vss sky130_fd_pr__cap_mim_m3_1 l=50 w=50
.ends
.subckt crrc_shaper pre pz
XC1 pre pz sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 MF=9 m=9
.ends
"""


def test_mim_capacitance_of_the_drawn_cf():
    # 2 fF/um2 with 0.15 um added to each side, nominal; and the cap-high corner
    assert mim_capacitance(NETLIST, "csa_preamp", ("in", "cf"), 2e-15, 0.15e-6) == pytest.approx(
        2e-15 * 12.15 * 12.65, rel=1e-12)
    assert mim_capacitance(NETLIST, "csa_preamp", ("cf", "in"), 2.23e-15, 0.245e-6) == pytest.approx(
        2.23e-15 * 12.245 * 12.745, rel=1e-12)
    assert mim_capacitance(NETLIST, "crrc_shaper", ("pre", "pz"), 2e-15, 0.15e-6) == pytest.approx(
        9 * 2e-15 * 29.0 ** 2, rel=1e-12)


def test_mim_capacitance_refuses_a_missing_device():
    with pytest.raises(MeasureError):
        mim_capacitance(NETLIST, "csa_preamp", ("in", "pre"), 2e-15, 0.15e-6)
    with pytest.raises(MeasureError):
        mim_capacitance(NETLIST, "krum_fb", ("in", "cf"), 2e-15, 0.15e-6)
    with pytest.raises(MeasureError):
        mim_capacitance(NETLIST.replace("+ w=12", "+ x=12"), "csa_preamp", ("in", "cf"), 2e-15, 0.15e-6)
    with pytest.raises(MeasureError):
        mim_capacitance(NETLIST, "csa_preamp", ("in", "cf"), 0.0, 0.15e-6)
