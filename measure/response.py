"""Band-pass figures from an ac magnitude."""

import numpy as np

from . import MeasureError

HALF_POWER_DB = 10 * np.log10(2)

# the peak frequency is the geometric mean of the crossings this far below the sampled peak,
# which is finer than the sweep's grid and exact for a second-order band-pass
NEAR_TOP_DB = 0.1


def _crossings(frequency, level_db, level):
    """Frequencies where the response rises through level below its peak and falls through it above."""
    peak = int(np.argmax(level_db))
    below = np.nonzero(level_db[:peak] < level)[0]
    above = np.nonzero(level_db[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError(f"the response does not fall {level_db[peak] - level:.3g} dB below its peak on both sides within the sweep")

    def between(first, second):
        # linear in log frequency and dB between two sweep points
        share = (level - level_db[first]) / (level_db[second] - level_db[first])
        return float(np.exp(np.log(frequency[first]) + share * np.log(frequency[second] / frequency[first])))

    low = below[-1]
    high = peak + above[0]
    return between(low, low + 1), between(high - 1, high)


def bandpass(frequency, magnitude):
    """(f0 in Hz, Q, peak gain in dB) of a band-pass magnitude response."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if np.any(magnitude <= 0):
        raise MeasureError("zero or negative magnitude in the ac response")
    level_db = 20 * np.log10(magnitude)
    gain_db = float(np.max(level_db))

    top_low, top_high = _crossings(frequency, level_db, gain_db - NEAR_TOP_DB)
    f0 = float(np.sqrt(top_low * top_high))
    half_low, half_high = _crossings(frequency, level_db, gain_db - HALF_POWER_DB)
    return f0, f0 / (half_high - half_low), gain_db
