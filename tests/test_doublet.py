# ------------------------------------------------------------------------------
# test_doublet.py: tests of the gate divider's doublet fit (stability bench, model bench)
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.divider import scaled_doublet

FREQ = np.logspace(-1, 3, 81)


def divider(tau_zero, tau_pole, k=1.0, freq=FREQ):
    s = 2j * np.pi * freq
    return k * (1 + s * tau_zero) / (1 + s * tau_pole)


@pytest.mark.parametrize("k, zero, pole", [(1.0, 2.8e-3, 18.2e-3), (0.999, 2.8e-3, 18.2e-3),
                                           (0.97, 1.4e-3, 36.4e-3)])
def test_known_doublet_and_its_dc_ratio(k, zero, pole):
    # CA 0.4 pF, CB 2.2 pF, R 7 GOhm: zero 2.8 ms, pole 18.2 ms; a DC ratio under 1 is a leak elsewhere
    scale, tau_zero, tau_pole = scaled_doublet(FREQ, divider(zero, pole, k), 1.0, 200.0)
    assert scale == pytest.approx(k, abs=1e-7)
    assert (tau_zero, tau_pole) == (pytest.approx(zero, rel=1e-5), pytest.approx(pole, rel=1e-5))


def test_zero_above_pole_fails():
    # a lead, not a lag: pole and zero swapped
    with pytest.raises(MeasureError, match="lagging"):
        scaled_doublet(FREQ, divider(18.2e-3, 2.8e-3), 1.0, 200.0)


def test_second_path_fails():
    # a second pole (a switch half on, another path) is not one doublet
    ratio = divider(2.8e-3, 18.2e-3) / (1 + 2j * np.pi * FREQ * 2e-3)
    with pytest.raises(MeasureError):
        scaled_doublet(FREQ, ratio, 1.0, 200.0)


def test_no_frequency_under_the_band_fails():
    above = FREQ > 2
    with pytest.raises(MeasureError, match="one of them under"):
        scaled_doublet(FREQ[above], divider(2.8e-3, 18.2e-3)[above], 1.0, 200.0)


def test_garbled_input_fails():
    ratio = divider(2.8e-3, 18.2e-3)
    ratio[40] = np.nan
    with pytest.raises(MeasureError):
        scaled_doublet(FREQ, ratio, 1.0, 200.0)
    with pytest.raises(MeasureError):
        scaled_doublet(FREQ[:-1], divider(2.8e-3, 18.2e-3), 1.0, 200.0)
