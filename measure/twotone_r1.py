"""The two-tone figures at RANGE=1, with the tones and noise band the deck scaled by its own f0 ratio."""

import sys

from . import MeasureError, records, twotone
from .report import run

PLAN = ["ratio", "tone_low", "tone_high", "start", "stop", "band_low", "band_high"]


def measure():
    plan = records.read_point(records.bench_file("twotone_r1_plan.txt"), PLAN)
    if not 0 < plan["start"] < plan["stop"]:
        raise MeasureError(f"window {plan['start']:g} s to {plan['stop']:g} s is empty")
    tones_hz = (plan["tone_low"], plan["tone_high"])
    window_s = (plan["start"], plan["stop"])
    band_hz = (plan["band_low"], plan["band_high"])
    found = twotone.figures("twotone_r1_noise.txt", "twotone_r1_tran.txt", tones_hz, window_s, band_hz, plan["stop"])
    return {name.replace("_", "_r1_", 1): value for name, value in found.items()}


if __name__ == "__main__":
    sys.exit(run(measure))
