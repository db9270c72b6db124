"""Output noise from a .noise spectral density."""

import math
import re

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


# a MOSFET's own total in ngspice's noise summary, its parts (id, 1overf, ...) follow after one more dot
DEVICE_TOTAL = re.compile(r"^onoise_total\.m\.(\S+)\.msky130_fd_pr__\w+$")
# a resistor's total, r.PATH inside a subcircuit, with its parts as _thermal and _1overf
RESISTOR_TOTAL = re.compile(r"^onoise_total_(?:r\.)?(?!\S*_(?:thermal|1overf)$)(\S+)$")
SUMMARY_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def share(summary, instance):
    """Fraction of the output noise power that comes from the devices under an instance path.

    summary is the text that 'print all' writes of a noise2 plot (pts_per_summary set),
    instance a path such as xdut.xbias. The devices and resistors found must add up to the total,
    so that a renamed kind of device can't drop out of the sum unseen.
    """
    total, parts, inside = None, 0.0, 0.0
    for line in summary.splitlines():
        if not line.strip():
            continue
        match = SUMMARY_LINE.match(line)
        if not match:
            raise MeasureError(f"unreadable noise summary line: {line.strip()!r}")
        name, text = match.groups()
        if not name.startswith("onoise_total"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"unreadable noise summary value: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise summary value out of range: {line.strip()!r}")
        if name == "onoise_total":
            total = value
            continue
        device = DEVICE_TOTAL.match(name) or RESISTOR_TOTAL.match(name)
        if device:
            parts += value**2
            if (device.group(1) + ".").startswith(instance.rstrip(".") + "."):
                inside += value**2
    if total is None or total <= 0:
        raise MeasureError("the noise summary has no positive onoise_total")
    if abs(parts / total**2 - 1) > 0.01:
        raise MeasureError(f"devices add up to {100 * parts / total**2:.1f}% of the total noise power, not 100%")
    if inside == 0:
        raise MeasureError(f"no noise from devices under {instance}")
    return inside / total**2
