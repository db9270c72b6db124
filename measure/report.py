"""Figures printed for signoff, one 'name = number' line each."""

import math
import sys

from . import MeasureError


def run(measure):
    """Print the figures that measure() returns, or exit 1 with the reason it could not measure."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
