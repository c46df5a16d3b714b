# ------------------------------------------------------------------------------
# test_doublet.py: tests of the gate divider's doublet, read from the stability bench
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.divider import doublet

FREQ = np.logspace(-1, 3, 81)


def divider(tau_zero, tau_pole, freq=FREQ):
    s = 2j * np.pi * freq
    return (1 + s * tau_zero) / (1 + s * tau_pole)


def test_known_doublet():
    # CA 0.4 pF, CB 2.2 pF, R 7 GOhm: zero 2.8 ms, pole 18.2 ms
    zero, pole = doublet(FREQ, divider(2.8e-3, 18.2e-3), 1.0, 200.0)
    assert zero == pytest.approx(2.8e-3, rel=1e-6)
    assert pole == pytest.approx(18.2e-3, rel=1e-6)


def test_other_values_other_answer():
    zero, pole = doublet(FREQ, divider(1.4e-3, 36.4e-3), 1.0, 200.0)
    assert (zero, pole) == (pytest.approx(1.4e-3, rel=1e-6), pytest.approx(36.4e-3, rel=1e-6))


def test_zero_above_pole_fails():
    # a lead, not a lag: pole and zero swapped
    with pytest.raises(MeasureError, match="lagging"):
        doublet(FREQ, divider(18.2e-3, 2.8e-3), 1.0, 200.0)


def test_second_path_fails():
    # a second pole (a switch half on, another path) spreads the time constants
    ratio = divider(2.8e-3, 18.2e-3) / (1 + 2j * np.pi * FREQ * 2e-3)
    with pytest.raises(MeasureError):
        doublet(FREQ, ratio, 1.0, 200.0)


def test_missing_band_fails():
    with pytest.raises(MeasureError, match="fewer than three"):
        doublet(FREQ, divider(2.8e-3, 18.2e-3), 2000.0, 5000.0)


def test_garbled_input_fails():
    ratio = divider(2.8e-3, 18.2e-3)
    ratio[40] = np.nan
    with pytest.raises(MeasureError):
        doublet(FREQ, ratio, 1.0, 200.0)
    with pytest.raises(MeasureError):
        doublet(FREQ[:-1], ratio, 1.0, 200.0)


def test_scaled_doublet_reads_the_loss():
    from dowsefe.divider import scaled_doublet
    for k in (1.0, 0.999, 0.97):
        scale, zero, pole = scaled_doublet(FREQ, k * divider(2.8e-3, 18.2e-3), 1.0, 200.0)
        assert scale == pytest.approx(k, abs=1e-7)
        assert (zero, pole) == (pytest.approx(2.8e-3, rel=1e-5), pytest.approx(18.2e-3, rel=1e-5))


def test_scaled_doublet_needs_a_frequency_under_the_band():
    from dowsefe.divider import scaled_doublet
    with pytest.raises(MeasureError, match="one of them under"):
        scaled_doublet(FREQ[FREQ > 2], divider(2.8e-3, 18.2e-3)[FREQ > 2], 1.0, 200.0)


def test_scaled_doublet_refuses_a_second_path():
    from dowsefe.divider import scaled_doublet
    ratio = divider(2.8e-3, 18.2e-3) / (1 + 2j * np.pi * FREQ * 2e-3)
    with pytest.raises(MeasureError):
        scaled_doublet(FREQ, ratio, 1.0, 200.0)


def test_scaled_doublet_refuses_a_lead():
    from dowsefe.divider import scaled_doublet
    with pytest.raises(MeasureError, match="lagging"):
        scaled_doublet(FREQ, divider(18.2e-3, 2.8e-3), 1.0, 200.0)
