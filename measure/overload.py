"""Overload: recovery of the outputs, the lines and the supply after a large input is released."""

import sys

import numpy as np

from . import MeasureError, records, settling
from .modeedge import guard_stopped
from .report import run

OUTPUTS = ("lp", "hp", "bp", "notch", "ap")
LINES = ("vbn", "vbp", "vkn", "vkp")
PLAN = ("i0_of_iref", "drive_peak", "t_release", "t_stop", "guard_trip")
BAND_OF_I0 = 0.02
SUPPLY_BAND = 0.1
# the release is the last point where the drive is this share of its peak from zero,
# and it must fall within this time of the plan's
RELEASE_SHARE = 0.01
RELEASE_TOLERANCE_S = 2e-3
# the drive's peak against the plan's, for a level off by a factor of the range or of two
DRIVE_TOLERANCE = 0.02


def release_time(time, drive, peak, planned):
    """The end of the drive, the plan's, once the record's drive is checked against its level and time."""
    largest = float(np.max(np.abs(drive)))
    if abs(largest / peak - 1) > DRIVE_TOLERANCE:
        raise MeasureError(f"the drive peaks at {largest:.4g} A, the plan at {peak:.4g} A")
    released = time[np.nonzero(np.abs(drive) > RELEASE_SHARE * largest)[0][-1]]
    if abs(released - planned) > RELEASE_TOLERANCE_S:
        raise MeasureError(f"the drive ends at {released:.4g} s, the plan at {planned:.4g} s")
    # the planned time, on the time step of no run
    return planned


def measure():
    rest = records.read_point(records.bench_file("overload_op.txt"), [*OUTPUTS, "iref", "supply", *LINES, *PLAN])
    record = records.read_columns(records.bench_file("overload_tran.txt"), ["iin", *OUTPUTS, *LINES, "supply", "supply_guard"], scale="time")
    time = record["time"]
    band = BAND_OF_I0 * rest["i0_of_iref"] * abs(rest["iref"])
    idle = rest["supply"]
    if band == 0 or idle <= 0:
        raise MeasureError(f"the reference ({rest['iref']:g} A) or the idle supply ({idle:g} A) gives no band")
    release, stop = rest["t_release"], rest["t_stop"]
    window = stop - release

    figures = {}
    tripped = guard_stopped(time, record["supply_guard"], stop, rest["guard_trip"])
    if tripped:
        # the loop left its operating point, so nothing settled in the case's window
        recovery = supply_settle = window
    else:
        released = release_time(time, record["iin"], rest["drive_peak"], release)
        outputs = settling.worst_settling_time(time, [record[name] for name in OUTPUTS], [rest[name] for name in OUTPUTS], band, released)
        supply = settling.settling_time(time, record["supply"], idle, SUPPLY_BAND * idle, released)
        recovery = window if outputs is None else outputs
        supply_settle = window if supply is None else supply
    figures["recovery_ms"] = 1e3 * recovery
    figures |= {f"{line}_move_mv": 1e3 * float(np.max(np.abs(record[line] - rest[line]))) for line in LINES}
    figures["supply_settle_ms"] = 1e3 * supply_settle
    figures["supply_peak_na"] = 1e9 * float(np.max(record["supply"]))
    figures["guard_stopped"] = float(tripped)
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
