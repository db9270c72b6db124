"""Settling time of a record against a reference that the bench gives."""

import numpy as np

from . import MeasureError

# a signal has settled only if it then stays in its band for this share of the record after start
HOLD_SHARE = 0.1


def settling_time(time, signal, reference, band, start):
    """Time from start after which |signal - reference| stays within band, or None if it does not.

    The last exit from the band is interpolated between samples. A signal that passes
    through the band near the end of the record has not settled.
    """
    time, error = np.asarray(time, float), np.abs(np.asarray(signal, float) - reference)
    if band <= 0:
        raise MeasureError(f"band {band:g} must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record, {time[0]:g} s to {time[-1]:g} s")
    if error[-1] > band:
        return None

    outside = np.nonzero((error > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < HOLD_SHARE * (time[-1] - start):
        return None
    return float(settled - start)


def worst_settling_time(time, signals, references, band, start):
    """Longest settling time of several signals, or None if any one has not settled."""
    times = [settling_time(time, signal, reference, band, start) for signal, reference in zip(signals, references, strict=True)]
    return None if None in times else max(times)
