# ------------------------------------------------------------------------------
# test_divider.py: tests of the pair gate's divider read from its block run
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.characterise import copy_subcircuit, subcircuit_devices
from dowsefe.divider import capacitance, gate_divider, transition

F = np.geomspace(1e-3, 1e4, 71)
W = 2 * np.pi * F


def ratio(r, ca, total):
    # pg over pre_hi: R from pre_hi to pg, CA beside it, the total C to ground
    return (1 + 1j * W * r * ca) / (1 + 1j * W * r * total)


def test_capacitance_known():
    assert capacitance(F, -1j * W * 0.4e-12) == pytest.approx(0.4e-12, rel=1e-9)
    # a source current of the other sign is no capacitor
    with pytest.raises(MeasureError):
        capacitance(F, 1j * W * 0.4e-12)
    # an inductive or resistive part that moves the reading fails
    with pytest.raises(MeasureError):
        capacitance(F, -1j * W * 0.4e-12 * (1 + F / 1e3))
    with pytest.raises(MeasureError):
        capacitance(F[:1], -1j * W[:1] * 0.4e-12)


def test_gate_divider_known():
    # 0.4 pF over 2.2 pF and 0.3 pF of gates through 5 GOhm, and the capacitors swapped
    for ca, cb, gates, r in ((0.4e-12, 2.2e-12, 0.3e-12, 5e9), (2.2e-12, 0.4e-12, 0.3e-12, 0.5e9)):
        total = ca + cb + gates
        found = gate_divider(F, ratio(r, ca, total), ca, cb)
        assert found["r_pg"] == pytest.approx(r, rel=1e-6)
        assert found["c_gate"] == pytest.approx(gates, rel=1e-5)
        assert found["k_pg"] == pytest.approx(ca / total, rel=1e-6)
        assert found["tau_pg"] == pytest.approx(r * total, rel=1e-6)
        low, high = found["band"]
        assert low < 1 / (2 * np.pi * r * total) < high


def test_gate_divider_wrong_inputs_fail():
    good = ratio(5e9, 0.4e-12, 2.9e-12)
    # CB given larger than the node's whole capacitance
    with pytest.raises(MeasureError):
        gate_divider(F, good, 0.4e-12, 3.0e-12)
    # CA and CB swapped: the share is pg's ratio still, but R reads 5.5 times low
    swapped = gate_divider(F, good, 2.2e-12, 0.4e-12)
    assert swapped["k_pg"] == pytest.approx(0.4 / 2.9, rel=1e-6)
    assert swapped["r_pg"] == pytest.approx(5e9 * 0.4 / 2.2, rel=1e-6)
    with pytest.raises(MeasureError):
        gate_divider(F, good, 0.0, 2.2e-12)
    with pytest.raises(MeasureError):
        gate_divider(F[::-1], good, 0.4e-12, 2.2e-12)
    with pytest.raises(MeasureError):
        gate_divider(F, np.full(F.shape, np.nan, dtype=complex), 0.4e-12, 2.2e-12)


def test_transition_misses_fail():
    # no divider: flat
    with pytest.raises(MeasureError):
        transition(F, np.ones_like(F, dtype=complex))
    # a divider whose return lies above the sweep: still falling at the top
    with pytest.raises(MeasureError):
        transition(F, ratio(5e3, 0.4e-12, 2.9e-12))
    # pg not held to pre_hi at DC (a clamp or leak pulling it): does not start at 1
    with pytest.raises(MeasureError):
        transition(F, 0.8 * ratio(5e9, 0.4e-12, 2.9e-12))


NETLIST = """.subckt krum_fb in pre_hi vref_pre ik clamp lp lpg pz vdd vss
XCA pre_hi pg sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCB pg vss sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1 m=1
XM22 pg hold pre_hi pre_hi sky130_fd_pr__pfet_01v8 L=8.0 W=0.5
.ends
"""


def test_divider_capacitors_found(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    (ca,) = subcircuit_devices(str(path), "krum_fb", ["pre_hi", "pg"], "cap_mim")
    (cb,) = subcircuit_devices(str(path), "krum_fb", ["pg", "vss"], "cap_mim")
    assert copy_subcircuit("ca_copy", ca).splitlines()[1] == "XCA a b sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1"
    assert "W=33" in copy_subcircuit("cb_copy", cb)
    # the wrong order of the nodes finds nothing
    assert subcircuit_devices(str(path), "krum_fb", ["pg", "pre_hi"], "cap_mim") == []
    with pytest.raises(MeasureError):
        subcircuit_devices(str(tmp_path / "missing.spice"), "krum_fb", ["pre_hi", "pg"], "cap_mim")
