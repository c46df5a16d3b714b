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


# ---- large signal, divider and impedances ------------------------------------------
from dowsefe.characterise import spice_number, wire_loads  # noqa: E402
from dowsefe.fits import _lowpass, admittance_rc, divider_fit, flat_gain, gain_polynomial  # noqa: E402
from dowsefe.fits import mirror_fit  # noqa: E402

F = np.geomspace(1e3, 1e8, 101)


def test_admittance_rc_known():
    # 25 kOhm beside 2 pF, against 2 kOhm beside 20 pF: a swap of R and C shows
    y = 1 / 25e3 + 1j * 2 * np.pi * F * 2e-12
    g, c = admittance_rc(F, y, 1e5, 3e6)
    assert 1 / g == pytest.approx(25e3, rel=1e-9) and c == pytest.approx(2e-12, rel=1e-9)
    g, c = admittance_rc(F, 1 / 2e3 + 1j * 2 * np.pi * F * 20e-12, 1e5, 3e6)
    assert 1 / g == pytest.approx(2e3, rel=1e-9) and c == pytest.approx(20e-12, rel=1e-9)


def test_admittance_rc_not_a_capacitor_fails():
    # a second pole in the band: the capacitance moves
    y = 1 / (25e3 / (1 + 1j * F / 1e6) / (1 + 1j * F / 2e6))
    with pytest.raises(MeasureError):
        admittance_rc(F, y, 1e5, 3e6)
    with pytest.raises(MeasureError):
        admittance_rc(F, 1 / 25e3 + 0j * F, 1e5, 3e6)
    with pytest.raises(MeasureError):
        admittance_rc(F, np.full(F.shape, np.nan, dtype=complex), 1e5, 3e6)
    with pytest.raises(MeasureError):
        admittance_rc(F, 1j * F, 1e9, 1e10)


def test_flat_gain():
    f = np.geomspace(1, 1e7, 71)
    gain = -1737 / (1 + 1j * f / 3e5)
    assert flat_gain(f, gain, 10, 100) == pytest.approx(1737, rel=1e-6)
    with pytest.raises(MeasureError):
        flat_gain(f, gain, 1e5, 1e6)


def divider_transfer(f, share, tau, gain=7e-9):
    omega = 2 * np.pi * f
    return gain * (1 + 1j * share * omega * tau) / (1 + 1j * omega * tau)


def test_divider_known():
    f = np.geomspace(1e-3, 1e3, 61)
    for share, tau in ((1 / 7, 20e-3), (0.4, 5e-3)):
        found_share, found_tau = divider_fit(f, divider_transfer(f, share, tau))
        assert found_share == pytest.approx(share, rel=1e-3)
        assert found_tau == pytest.approx(tau, rel=1e-3)


def test_divider_flat_is_none():
    f = np.geomspace(1e-3, 1e3, 61)
    # the pair's own roll-off far above the band stays inside the flat share
    assert divider_fit(f, 7e-9 / (1 + 1j * f / 50e3)) == (1.0, None)


def test_divider_garbled_fails():
    f = np.geomspace(1e-3, 1e3, 61)
    with pytest.raises(MeasureError):
        divider_fit(f, divider_transfer(f, 1 / 7, 20e-3)[:-1])
    with pytest.raises(MeasureError):
        divider_fit(f[::-1], divider_transfer(f, 1 / 7, 20e-3))
    # a transfer that rises is no divider
    with pytest.raises(MeasureError):
        divider_fit(f, divider_transfer(f, 7, 20e-3))


def mirror_current(t, share, tau_pg, tau_lp, step_at=50e-6):
    s = np.maximum(t - step_at, 0)
    gate = np.where(t >= step_at, 1 - (1 - share) * np.exp(-s / tau_pg), 0)
    return -2e-11 * (gate + _lowpass(t, gate, tau_lp))


def test_mirror_fit_known():
    t = np.linspace(0, 3e-3, 6001)
    assert mirror_fit(t, mirror_current(t, 1, 1, 385e-6), 50e-6, 100e-6) == pytest.approx(385e-6, rel=5e-3)
    found = mirror_fit(t, mirror_current(t, 1 / 7, 20e-3, 385e-6), 50e-6, 100e-6, 1 / 7, 20e-3)
    assert found == pytest.approx(385e-6, rel=5e-3)
    # a slower gate (ff_rc_high's 0.14 and 20.7 ms), where one exponential misses by over 2%:
    # the fit still finds the mirror
    slow = mirror_current(t, 0.1415, 20.7e-3, 293e-6)
    with pytest.raises(MeasureError):
        decay_fit(t, slow, 100e-6)
    assert mirror_fit(t, slow, 50e-6, 100e-6, 0.1415, 20.7e-3) == pytest.approx(293e-6, rel=5e-3)
    # read as no divider, the slow gate would pass for a mirror that is far off
    assert abs(mirror_fit(t, mirror_current(t, 1 / 7, 20e-3, 385e-6), 50e-6, 100e-6) / 385e-6 - 1) > 0.1


def test_gain_polynomial_known():
    # y = x (1 + b1 x + b2 x^2), x = m x1: the fit gives x1, b1 x1, b2 x1^2
    x1, b1, b2 = -0.043, 0.145, 0.085
    m = np.array([1, 4, 7, 10])
    y = m * x1 * (1 + b1 * m * x1 + b2 * (m * x1)**2)
    c0, r1, r2 = gain_polynomial(m, y)
    assert c0 == pytest.approx(x1, rel=1e-9)
    assert r1 / c0 == pytest.approx(b1, rel=1e-6) and r2 / c0**2 == pytest.approx(b2, rel=1e-6)
    # the same sizes in the other order
    c0, r1, r2 = gain_polynomial(m[::-1], y[::-1])
    assert r1 / c0 == pytest.approx(b1, rel=1e-6)


def test_gain_polynomial_garbled_fails():
    with pytest.raises(MeasureError):
        gain_polynomial([1, 4], [1.0, 4.0])
    with pytest.raises(MeasureError):
        gain_polynomial([1, 4, 7, 10], [1.0, 4.0, -7.0, 10.0])
    with pytest.raises(MeasureError):
        gain_polynomial([1, 1, 1, 1], [1.0, 1.0, 1.0, 1.0])
    # far from a quadratic gain
    with pytest.raises(MeasureError):
        gain_polynomial([1, 2, 3, 4, 5], [1.0, 1.0, 9.0, 1.0, 25.0])


def test_spice_numbers():
    assert spice_number("30f") == pytest.approx(30e-15)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2.5e-3") == pytest.approx(2.5e-3)
    with pytest.raises(MeasureError):
        spice_number("abc")


def test_wire_loads(tmp_path):
    netlist = tmp_path / "channel.spice"
    netlist.write_text(".subckt dowsefe_open in out cf vss\nCw_in in vss 30f\nCw_prehi cf vss 20f\n"
                       "Cw_out out vss 30f\n.ends\n")
    assert wire_loads(str(netlist)) == {"cw_in": pytest.approx(30e-15), "cw_prehi": pytest.approx(20e-15)}
    netlist.write_text(".subckt dowsefe_open in out cf vss\nCw_in in vss 30f\n.ends\n")
    with pytest.raises(MeasureError):
        wire_loads(str(netlist))
    with pytest.raises(MeasureError):
        wire_loads(str(tmp_path / "missing.spice"))


def test_shaper_fit_known():
    from scipy import signal
    from dowsefe.fits import shaper_fit, shaper_transfer
    c1, step = 15e-12, 0.0128
    t = np.linspace(0, 11.9e-6, 2381)
    for tau1, tau2, k_sh, gbw in ((0.72e-6, 0.74e-6, 10.0, 22e6), (0.5e-6, 1.1e-6, 6.0, 80e6)):
        _, response = signal.step(shaper_transfer(c1, tau1, tau2, k_sh, gbw), T=t)
        v = np.concatenate([np.zeros(200), response * step])
        times = np.concatenate([np.linspace(-2e-6, -1e-8, 200), t]) + 4e-6
        found = shaper_fit(times, v, 4e-6, step, c1, (0.8e-6, 0.8e-6, 9.0))
        # the response, not each parameter, is what the fit must give back
        _, again = signal.step(shaper_transfer(c1, *found), T=t)
        assert np.max(np.abs(again - response)) < 5e-3 * np.ptp(response)
    # the shaper inverts: a rising pulse cannot be fitted with the step's sign
    with pytest.raises(MeasureError):
        shaper_fit(times, -v, 4e-6, step, c1, (0.8e-6, 0.8e-6, 9.0))
    with pytest.raises(MeasureError):
        shaper_fit(times[:10], v[:10], 4e-6, step, c1, (0.8e-6, 0.8e-6, 9.0))


def test_large_signal_missing_runs_fail(tmp_path):
    from dowsefe.characterise import large_signal
    fb = {"k_pg": 1.0, "tau_pg": None, "n_pz": 46, "ik": 2e-9, "veff": 0.07}
    with pytest.raises(MeasureError):
        large_signal(str(tmp_path), {"step": 0.013, "a_pf": 0.98}, {"tau1": 7e-7, "tau2": 7e-7, "c1": 15e-12}, fb)
