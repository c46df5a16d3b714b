# ------------------------------------------------------------------------------
# test_fits.py: tests of the model's block fits
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.characterise import subcircuit_device
from dowsefe.fits import agree_pct, basis_fit, crrc_fit, decay_fit, lowpass_fit, power_law_fit, rise_time, scaled_copy
from dowsefe.fits import tanh_fit

X = np.linspace(-0.3, 0.3, 151)


def test_tanh_pair():
    current = 5e-11 + 1e-9 * np.tanh((X - 0.01) / 0.14)
    offset, amplitude, centre, scale = tanh_fit(X, current)
    assert amplitude == pytest.approx(1e-9, rel=1e-4)
    assert scale == pytest.approx(0.14, rel=1e-4)
    assert centre == pytest.approx(0.01, abs=1e-5)
    assert offset == pytest.approx(5e-11, abs=1e-13)


def test_tanh_falling_fails():
    with pytest.raises(MeasureError):
        tanh_fit(X, -np.tanh(X / 0.1))
    with pytest.raises(MeasureError):
        tanh_fit(X, np.zeros_like(X))


def test_scaled_copy_and_sign():
    pair = np.tanh((X - 0.01) / 0.14)
    gain, offset = scaled_copy(X, 48e-9 * pair - 7e-10, 0.01, 0.14)
    assert gain == pytest.approx(48e-9) and offset == pytest.approx(-7e-10)
    gain, _ = scaled_copy(X, -48e-9 * pair, 0.01, 0.14)
    assert gain == pytest.approx(-48e-9)
    # a copy that saturates on one side is not a copy
    with pytest.raises(MeasureError):
        scaled_copy(X, np.minimum(48e-9 * pair, 1e-9), 0.01, 0.14)


def test_decay():
    t = np.linspace(0, 3e-3, 3001)
    current = 0.129e-9 - 0.033e-9 * np.exp(-t / 385e-6)
    amplitude, tau, offset = decay_fit(t, current, 100e-6)
    assert tau == pytest.approx(385e-6, rel=1e-4)
    assert amplitude == pytest.approx(-0.033e-9 * math.exp(-100e-6 / 385e-6), rel=1e-4)
    assert offset == pytest.approx(0.129e-9, rel=1e-5)
    # a rising and a falling step give the same tau with opposite amplitudes
    up, down = decay_fit(t, -current, 100e-6), decay_fit(t, current, 100e-6)
    assert up[1] == pytest.approx(down[1]) and up[0] == pytest.approx(-down[0])


def test_decay_bad_input():
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError):
        decay_fit(t, np.ones_like(t), 0)
    with pytest.raises(MeasureError):
        decay_fit(t, np.exp(-t / 1e-4), 2e-3)
    with pytest.raises(MeasureError):
        decay_fit(t, np.sin(t / 5e-5), 0)


def test_crrc_step():
    t = np.linspace(0, 26e-6, 5201)
    s = np.maximum(t - 4e-6, 0)
    area, tau1, tau2 = 7.3e-6, 0.75e-6, 0.85e-6
    sho = -0.0128 * area * (np.exp(-s / tau1) - np.exp(-s / tau2)) / (tau1 - tau2)
    got = crrc_fit(t, sho, 4e-6, 0.0128)
    assert got[0] == pytest.approx(area, rel=1e-3)
    assert got[1] == pytest.approx(tau1, rel=1e-3) and got[2] == pytest.approx(tau2, rel=1e-3)
    # the shaper inverts: a pulse of the step's own sign is refused
    with pytest.raises(MeasureError):
        crrc_fit(t, -sho, 4e-6, 0.0128)


def test_lowpass():
    t = np.linspace(0, 6e-6, 3001)
    source = -0.04 * (t / 0.8e-6) * np.exp(1 - t / 0.8e-6)
    tau = 90e-9
    follower = np.zeros_like(t)
    for index in range(1, len(t)):
        dt = t[index] - t[index - 1]
        follower[index] = follower[index - 1] + (1 - np.exp(-dt / tau)) * (0.96 * source[index - 1] - follower[index - 1])
    gain, fitted = lowpass_fit(t, source, follower)
    assert gain == pytest.approx(0.96, rel=1e-3) and fitted == pytest.approx(tau, rel=1e-2)
    # a follower that leads its source is no low-pass of it
    with pytest.raises(MeasureError):
        lowpass_fit(t, follower, np.roll(source, -200))
    with pytest.raises(MeasureError):
        lowpass_fit(t, np.zeros_like(t), follower)


def test_rise_time():
    t = np.linspace(0, 2e-6, 4001)
    v = 0.95 + 0.013 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / 10e-9)) * np.exp(-np.maximum(t - 1e-6, 0) / 60e-6)
    assert rise_time(t, v, 1e-6) == pytest.approx(10e-9 * math.log(9), rel=0.02)
    with pytest.raises(MeasureError):
        rise_time(t, v, 1.9999e-6)


def test_noise_fit():
    f = np.logspace(2, 8, 121)
    density = np.sqrt(8e-28 + 6.7e-25 / f + 2.7e-39 * f**2)
    terms, error = power_law_fit(f, density, [-1, 0, 1, 2], 1e3, 1e7)
    assert terms[0] == pytest.approx(6.7e-25, rel=1e-3) and terms[1] == pytest.approx(8e-28, rel=1e-3)
    assert terms[2] == pytest.approx(0, abs=1e-36) and terms[3] == pytest.approx(2.7e-39, rel=1e-3)
    assert error < 1e-6
    terms, _ = basis_fit(f, density, [lambda f: f**2, lambda f: 1 / f], 1e3, 1e7)
    assert terms[0] > 0 and terms[1] > 0
    with pytest.raises(MeasureError):
        power_law_fit(f, density, [0], 1e9, 1e10)
    with pytest.raises(MeasureError):
        power_law_fit(f, -density, [0], 1e3, 1e7)


def test_agreement():
    assert agree_pct(10.2, 10.0) == pytest.approx(2.0)
    assert agree_pct(9.8, 10.0) == pytest.approx(2.0)
    assert agree_pct(10.0, 9.8) == pytest.approx(100 * 0.2 / 9.8)
    with pytest.raises(MeasureError):
        agree_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        agree_pct(float("nan"), 1.0)


def test_device_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt crrc_shaper pre pz sho\nXC1 pre pz sky130_fd_pr__cap_mim_m3_1 W=28.7\n+ L=28.7 MF=9 m=9\n"
                       "XC2 sum sho sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.05\n.ends\n")
    assert subcircuit_device(str(netlist), "crrc_shaper", ["pre", "pz"], "cap_mim")[3:] == \
        ["sky130_fd_pr__cap_mim_m3_1", "W=28.7", "L=28.7", "MF=9", "m=9"]
    with pytest.raises(MeasureError):
        subcircuit_device(str(netlist), "crrc_shaper", ["pz", "pre"], "cap_mim")
    with pytest.raises(MeasureError):
        subcircuit_device(str(netlist), "missing_cell", ["pre", "pz"], "cap_mim")
    with pytest.raises(MeasureError):
        subcircuit_device(str(tmp_path / "missing.spice"), "crrc_shaper", ["pre", "pz"], "cap_mim")
