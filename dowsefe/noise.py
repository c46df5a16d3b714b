# ------------------------------------------------------------------------------
# noise.py: equivalent noise charge from .noise spectra
# ------------------------------------------------------------------------------
import math

import numpy as np

from dowsefe import MeasureError
from dowsefe.checks import positive, trace


def enc_electrons(frequency, density, volts_per_electron, fmin=10.0, fmax=100e6):
    """Equivalent noise charge: sqrt(integral of density**2 from fmin to fmax) / volts_per_electron."""
    frequency, density = trace(frequency, density, 2, "frequency", "density")
    volts_per_electron = positive(volts_per_electron, "volts_per_electron")
    fmin, fmax = positive(fmin, "fmin"), positive(fmax, "fmax")
    if fmax <= fmin:
        raise MeasureError(f"fmax {fmax:g} not above fmin {fmin:g}")
    if frequency[0] <= 0 or np.any(density < 0):
        raise MeasureError("frequency must be > 0 and density >= 0")
    slack = 1e-9
    if frequency[0] > fmin * (1 + slack) or frequency[-1] < fmax * (1 - slack):
        raise MeasureError(f"data [{frequency[0]:g}, {frequency[-1]:g}] Hz do not cover [{fmin:g}, {fmax:g}] Hz")
    fmin, fmax = max(fmin, frequency[0]), min(fmax, frequency[-1])
    low = int(np.searchsorted(frequency, fmin, "right")) - 1
    high = int(np.searchsorted(frequency, fmax, "left"))
    if high - low < 20 * (1 - 1e-6) * math.log10(frequency[high] / frequency[low]):
        raise MeasureError("fewer than 20 points per decade between fmin and fmax")

    middle = (frequency > fmin) & (frequency < fmax)
    points = np.concatenate(([fmin], frequency[middle], [fmax]))
    values = np.concatenate(([value_at(fmin, frequency, density)], density[middle], [value_at(fmax, frequency, density)]))
    power = values**2
    total = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))
    return float(math.sqrt(total) / volts_per_electron)


def value_at(f, frequency, density):
    # log-log interpolation (linear where a density is zero)
    right = min(int(np.searchsorted(frequency, f)), len(frequency) - 1)
    if frequency[right] == f or right == 0:
        return density[right]
    f0, f1, d0, d1 = frequency[right - 1], frequency[right], density[right - 1], density[right]
    weight = math.log(f / f0) / math.log(f1 / f0)
    if d0 > 0 and d1 > 0:
        return math.exp(math.log(d0) + weight * math.log(d1 / d0))
    return d0 + weight * (d1 - d0)
