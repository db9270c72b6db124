"""Settling of the low-pass output after an input step."""

import sys

import numpy as np

from . import MeasureError, records, settling
from .report import run

BAND = 0.02
# the step starts where the input has moved by this share of its whole change
EDGE_START = 0.01

# stop time of the deck's transient
STOP_S = 1.5


def measure():
    final = records.read_point(records.bench_file("step_op.txt"), ["lp"])["lp"]
    record = records.read_columns(records.bench_file("step_tran.txt"), ["iin", "lp"], scale="time", until=STOP_S)
    time, drive, lp = record["time"], record["iin"], record["lp"]

    moved = np.nonzero(np.abs(drive - drive[0]) > EDGE_START * abs(drive[-1] - drive[0]))[0]
    change = final - lp[0]
    if drive[-1] == drive[0] or len(moved) == 0:
        raise MeasureError("the input never steps")
    if change == 0:
        raise MeasureError("the low-pass output has no final change to settle to")
    start = time[moved[0]]

    settle = settling.settling_time(time, lp, final, BAND * abs(change), start)
    return {
        "settle_ms": 1e3 * (time[-1] - start if settle is None else settle),
        "settled": float(settle is not None),
        "step_pa": 1e12 * change,
    }


if __name__ == "__main__":
    sys.exit(run(measure))
