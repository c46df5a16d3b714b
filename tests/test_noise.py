# ------------------------------------------------------------------------------
# test_noise.py: tests of the ENC integration
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.noise import enc_electrons


def sweep(start, stop, per_decade=20):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


def test_white_noise_default_band():
    frequency = sweep(1.0, 1e9)
    density = np.full_like(frequency, 10e-9)
    # rms = 10 nV * sqrt(100 MHz - 10 Hz), 1 uV per electron
    expected = 10e-9 * np.sqrt(100e6 - 10) / 1e-6
    assert enc_electrons(frequency, density, 1e-6) == pytest.approx(expected, rel=1e-9)


def test_white_noise_band_edges_between_samples():
    frequency = sweep(1.0, 1e9)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * np.sqrt(3e7 - 15) / 2e-6
    assert enc_electrons(frequency, density, 2e-6, fmin=15.0, fmax=3e7) == pytest.approx(expected, rel=1e-9)


def test_exact_ngspice_range():
    frequency = sweep(10.0, 100e6)
    density = np.full_like(frequency, 10e-9)
    assert enc_electrons(frequency, density, 1e-6) == pytest.approx(10e-9 * np.sqrt(100e6 - 10) / 1e-6)


def test_flicker_noise():
    # density**2 = K**2 / f integrates to K**2 * ln(fmax / fmin)
    frequency = sweep(1.0, 1e9, 50)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-6 * np.sqrt(np.log(100e6 / 10)) / 1e-6
    assert enc_electrons(frequency, density, 1e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("change", ["short", "sparse", "negative", "nan", "length", "order"])
def test_bad_input(change):
    frequency = sweep(1.0, 1e9)
    density = np.full_like(frequency, 10e-9)
    if change == "short":
        frequency = sweep(1.0, 1e7)
        density = density[:len(frequency)]
    if change == "sparse":
        frequency = sweep(1.0, 1e9, 10)
        density = density[:len(frequency)]
    if change == "negative":
        density[40] = -1e-9
    if change == "nan":
        density[40] = np.nan
    if change == "length":
        density = density[:-1]
    if change == "order":
        frequency = frequency[::-1]
    with pytest.raises(MeasureError):
        enc_electrons(frequency, density, 1e-6)


def test_bad_scale_and_band():
    frequency = sweep(1.0, 1e9)
    density = np.full_like(frequency, 10e-9)
    for volts in (0.0, -1e-6, np.inf):
        with pytest.raises(MeasureError):
            enc_electrons(frequency, density, volts)
    with pytest.raises(MeasureError):
        enc_electrons(frequency, density, 1e-6, fmin=1e6, fmax=1e3)


def test_band_edges_interpolated_in_log_log():
    # both edges inside one sample step; density**2 = K**2 f**-4
    frequency = sweep(1.0, 1e9)
    density = 1e-6 * frequency**-2.0
    expected = 1e-6 * np.sqrt((15.0**-3 - 15.5**-3) / 3) / 1e-6
    assert enc_electrons(frequency, density, 1e-6, fmin=15.0, fmax=15.5) == pytest.approx(expected, rel=1e-2)
