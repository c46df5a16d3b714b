# ------------------------------------------------------------------------------
# test_loop.py: tests of the phase margin
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.loop import phase_margin

FREQUENCY = np.logspace(0, 8, 1601)
POLE = 1e3


def test_two_equal_poles():
    # |T| = 1 at POLE*sqrt(3), phase -2*60 deg, PM 60 deg
    loop_gain = 4.0 / (1 + 1j * FREQUENCY / POLE) ** 2
    margin, crossover, crossed = phase_margin(FREQUENCY, loop_gain)
    assert crossed
    assert margin == pytest.approx(60.0, abs=0.05)
    assert crossover == pytest.approx(POLE * np.sqrt(3), rel=1e-3)


def test_three_poles_need_unwrapping():
    # A0=27: |T| = 1 at POLE*sqrt(8), phase -3*atan(sqrt(8)), PM negative
    loop_gain = 27.0 / (1 + 1j * FREQUENCY / POLE) ** 3
    margin, crossover, crossed = phase_margin(FREQUENCY, loop_gain)
    assert crossed
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(8))), abs=0.05)
    assert margin < 0
    assert crossover == pytest.approx(POLE * np.sqrt(8), rel=1e-3)


def test_gain_below_one_everywhere():
    loop_gain = 0.5 / (1 + 1j * FREQUENCY / POLE)
    assert phase_margin(FREQUENCY, loop_gain) == (180.0, pytest.approx(0.5, rel=1e-6), False)


def test_never_falls_below_one():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, 1e9 / (1 + 1j * FREQUENCY / POLE))


def test_bad_input():
    loop_gain = 4.0 / (1 + 1j * FREQUENCY / POLE) ** 2
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[:-1], loop_gain)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[::-1], loop_gain)
    broken = loop_gain.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, broken)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[:1], loop_gain[:1])


def test_dc_phase_just_above_or_below_zero():
    # a negative-feedback loop's T is real at DC; a hair of phase either way must not shift the margin by 360
    frequency = np.logspace(-1, 9, 201)
    s = 2j * np.pi * frequency
    loop = 1000 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 1e6))
    margins = [phase_margin(frequency, loop * np.exp(1j * np.radians(tilt)))[0] for tilt in (0.01, -0.01)]
    assert margins[0] == pytest.approx(margins[1], abs=0.05)
    assert 40 < margins[0] < 60


def test_right_half_plane_pole_is_undecided():
    # three slow poles in the right half plane: the phase runs past +180 while |T| is far above 1
    frequency = np.logspace(-1, 9, 201)
    s = 2j * np.pi * frequency
    loop = 1e6 / (1 - s / (2 * np.pi * 10)) ** 3 / (1 + s / (2 * np.pi * 1e6))
    with pytest.raises(MeasureError, match="180"):
        phase_margin(frequency, loop)


def test_loop_opened_backwards_is_refused():
    # opened the right way the loop reads T; the reverse opening reads -T/(1+2T), negative at DC
    frequency = np.logspace(-1, 6, 141)
    s = 2j * np.pi * frequency
    loop = 1.03 / (1 + s / (2 * np.pi * 2.0)) / (1 + s / (2 * np.pi * 1e4))
    margin, crossover, crossed = phase_margin(frequency, 30 * loop)
    assert crossed and 80 < margin < 100
    assert phase_margin(frequency, 0.5 * loop) == (180.0, pytest.approx(0.515, rel=3e-3), False)
    for reverse in (-loop / (1 + 2 * loop), -30 * loop / (1 + 60 * loop)):
        with pytest.raises(MeasureError, match="backwards"):
            phase_margin(frequency, reverse)


def test_phase_limit_at_low_frequency_both_ways():
    # a lag of 9 deg at the first point passes, 11 deg either way fails
    frequency = np.logspace(0, 6, 121)
    loop = 100 / (1 + 1j * frequency / 1e3) ** 2
    for tilt, refused in ((9, False), (-9, False), (11, True), (-11, True)):
        tilted = loop * np.exp(1j * np.radians(tilt))
        if refused:
            with pytest.raises(MeasureError):
                phase_margin(frequency, tilted)
        else:
            phase_margin(frequency, tilted)
