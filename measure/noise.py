"""Output noise from a .noise spectral density."""

import numpy as np

from . import MeasureError


def integrated_rms(frequency, density, low, high):
    """rms of a spectral density (unit/sqrt(Hz)) integrated over frequency from low to high.

    The ends are interpolated on log-log axes, where a .noise sweep is smooth.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz is empty")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover {low:g} Hz to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")

    power = np.square(density)
    inside = (frequency > low) & (frequency < high)
    ends = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    band = np.concatenate(([low], frequency[inside], [high]))
    spectrum = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(np.sqrt(np.trapezoid(spectrum, band)))
