"""Tone amplitudes of a transient record by projection over whole periods."""

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError

# a tone holds whole periods when f*T is an integer to this fraction of a period
WHOLE_PERIODS = 1e-6


def phasors(time, signal, frequencies, start, stop):
    """Complex amplitude c of each tone over [start, stop), with signal ~ Re(c*exp(j*2*pi*f*t)).

    ngspice steps are not uniform, so the record is resampled on a uniform grid by a cubic
    spline first. Every tone must hold whole periods in the window, which makes the
    projections exactly orthogonal to one another and to the signal's mean.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    span = stop - start
    if span <= 0:
        raise MeasureError(f"empty window {start:g} s to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the record, {time[0]:g} s to {time[-1]:g} s")
    for frequency in frequencies:
        periods = frequency * span
        if frequency <= 0 or abs(periods - round(periods)) > WHOLE_PERIODS * max(1.0, periods):
            raise MeasureError(f"{frequency:g} Hz holds {periods:.6g} periods in {span:g} s, not a whole number")

    inside = np.count_nonzero((time >= start) & (time <= stop))
    samples = max(8192, 4 * inside)
    grid = start + span * np.arange(samples) / samples
    uniform = CubicSpline(time, signal)(grid)
    return np.array([2.0 / samples * np.sum(uniform * np.exp(-2j * np.pi * frequency * grid)) for frequency in frequencies])


def amplitudes(time, signal, frequencies, start, stop):
    """Peak amplitude of each tone over [start, stop)."""
    return np.abs(phasors(time, signal, frequencies, start, stop))


def imd3_percent(lower_product, tone_low, tone_high, upper_product):
    """Worse third-order product (2*f1 - f2 or 2*f2 - f1) over the mean of the two tones, in percent."""
    return 100.0 * max(lower_product, upper_product) / (0.5 * (tone_low + tone_high))


def imd2_percent(difference_product, tone_low, tone_high, sum_product):
    """Worse second-order product (f2 - f1 or f1 + f2) over the mean of the two tones, in percent."""
    return 100.0 * max(difference_product, sum_product) / (0.5 * (tone_low + tone_high))


def rms_of_tones(*peaks):
    """rms of a sum of sines of distinct frequencies."""
    return float(np.sqrt(np.sum(np.square(peaks)) / 2.0))


def frequency_from_crossings(time, signal, start):
    """Frequency of a clean sine from its rising zero crossings after start, about its mean."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    keep = time >= start
    time, signal = time[keep], signal[keep] - np.mean(signal[keep])
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if len(rising) < 3:
        raise MeasureError(f"{len(rising)} rising zero crossings after {start:g} s, too few for a frequency")
    crossings = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])
