# ------------------------------------------------------------------------------
# loop.py: phase margin from a return ratio
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import trace

# a negative-feedback loop's T at the lowest frequency of the sweep
LOW_PHASE_DEG = 10.0


def phase_margin(frequency, loop_gain):
    """Phase margin of return ratio T: (pm_degrees, crossover_hz_or_dc_gain, crossed).

    PM = 180 + phase of T where |T| first falls through 1; phase unwrapped from
    the lowest frequency, starting in (-180, 180]. If |T| < 1 everywhere:
    (180.0, |T| at the lowest frequency, False). T must be positive and real
    at the lowest frequency (within LOW_PHASE_DEG): a loop opened the wrong
    way round gives -T/(1+2T), which is negative there.
    """
    frequency, loop_gain = trace(frequency, loop_gain, 2, "frequency", "loop_gain", complex)
    if frequency[0] <= 0:
        raise MeasureError("frequency must be > 0")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero")
    start = np.degrees(np.angle(loop_gain[0]))
    if abs(start) > LOW_PHASE_DEG:
        raise MeasureError(f"the return ratio is not positive and real at {frequency[0]:g} Hz "
                           f"(phase {start:.1f} deg): the loop is opened backwards or starts too high")
    if np.all(magnitude < 1):
        return 180.0, float(magnitude[0]), False
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        raise MeasureError("|T| never falls through 1 in the frequency range")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    i = falls[0]
    if np.any(phase[:i + 1] >= 180):
        raise MeasureError("the phase rises past +180 deg while |T| > 1 below the crossover: no margin can be read")
    level = np.log(magnitude[i:i + 2])
    weight = -level[0] / (level[1] - level[0])
    crossover = np.exp(np.log(frequency[i]) + weight * np.log(frequency[i + 1] / frequency[i]))
    margin = 180 + phase[i] + weight * (phase[i + 1] - phase[i])
    if margin > 180:
        raise MeasureError(f"the phase leads at the crossover ({margin - 180:.1f} deg): no margin can be read")
    return float(margin), float(crossover), True
