"""Overload: recovery of the outputs, the lines and the supply after a large input is released."""

import sys

import numpy as np

from . import MeasureError, records, settling
from .modeedge import guard_stopped
from .report import run

OUTPUTS = ("lp", "hp", "bp", "notch", "ap")
LINES = ("vbn", "vbp", "vkn", "vkp")
DRIVE = ("amp", "burst", "drive_peak")
PLAN = ("i0_of_iref", *(f"{name}_1" for name in DRIVE), "t_release_1", *(f"{name}_2" for name in DRIVE), "t_on_2", "t_release_2", "t_stop", "guard_trip")
BAND_OF_I0 = 0.02
SUPPLY_BAND = 0.1
# the release is the last point where the drive is this share of its peak from zero,
# and it must fall within this time of the plan's
RELEASE_SHARE = 0.01
RELEASE_TOLERANCE_S = 2e-3
# the drive's peak against the plan's, for a level off by a factor of the range or of two
DRIVE_TOLERANCE = 0.02


def release_time(time, drive, peak, planned):
    """The end of a drive, the plan's, once the record's drive is checked against its level and time."""
    largest = float(np.max(np.abs(drive)))
    if abs(largest / peak - 1) > DRIVE_TOLERANCE:
        raise MeasureError(f"the drive peaks at {largest:.4g} A, the plan at {peak:.4g} A")
    released = time[np.nonzero(np.abs(drive) > RELEASE_SHARE * largest)[0][-1]]
    if abs(released - planned) > RELEASE_TOLERANCE_S:
        raise MeasureError(f"the drive ends at {released:.4g} s, the plan at {planned:.4g} s")
    # the planned time, on the time step of no run
    return planned


def drives(plan):
    """(name, peak, start, release, end) of each drive: a step or burst and its level, the record's
    part that holds it, and its release; each recovers until the next one starts."""
    if plan["drive_peak_1"] <= 0:
        raise MeasureError(f"the plan's first drive peaks at {plan['drive_peak_1']:g} A")
    found = [(1, 0.0, plan["t_on_2"] if plan["amp_2"] > 0 else plan["t_stop"])]
    if plan["amp_2"] > 0:
        found.append((2, plan["t_on_2"], plan["t_stop"]))
    named = []
    for number, start, end in found:
        name = f"{'burst' if plan[f'burst_{number}'] else 'step'}{plan[f'amp_{number}']:g}"
        if name in [other[0] for other in named]:
            raise MeasureError(f"the plan holds two drives named {name}")
        named.append((name, plan[f"drive_peak_{number}"], start, plan[f"t_release_{number}"], end))
    return named


def measure():
    rest = records.read_point(records.bench_file("overload_op.txt"), [*OUTPUTS, "iref", "supply", *LINES, *PLAN])
    record = records.read_columns(records.bench_file("overload_tran.txt"), ["iin", *OUTPUTS, *LINES, "supply", "supply_guard"], scale="time")
    time = record["time"]
    band = BAND_OF_I0 * rest["i0_of_iref"] * abs(rest["iref"])
    idle = rest["supply"]
    if band == 0 or idle <= 0:
        raise MeasureError(f"the reference ({rest['iref']:g} A) or the idle supply ({idle:g} A) gives no band")
    tripped = guard_stopped(time, record["supply_guard"], rest["t_stop"], rest["guard_trip"])

    recovery, supply_settle = {}, {}
    for name, peak, start, release, end in drives(rest):
        if tripped and time[-1] < end:
            # the loop left its operating point before this drive's window closed, so nothing settled in it
            recovery[name] = supply_settle[name] = end - release
            continue
        part = (time >= start) & (time < end)
        released = release_time(time[part], record["iin"][part], peak, release)
        outputs = settling.worst_settling_time(time[part], [record[output][part] for output in OUTPUTS], [rest[output] for output in OUTPUTS], band, released)
        supply = settling.settling_time(time[part], record["supply"][part], idle, SUPPLY_BAND * idle, released)
        recovery[name] = end - release if outputs is None else outputs
        supply_settle[name] = end - release if supply is None else supply

    figures = {"recovery_ms": 1e3 * max(recovery.values())}
    figures |= {f"recovery_{name}_ms": 1e3 * value for name, value in recovery.items()}
    figures |= {f"{line}_move_mv": 1e3 * float(np.max(np.abs(record[line] - rest[line]))) for line in LINES}
    figures["supply_settle_ms"] = 1e3 * max(supply_settle.values())
    figures |= {f"supply_settle_{name}_ms": 1e3 * value for name, value in supply_settle.items()}
    figures["supply_peak_na"] = 1e9 * float(np.max(record["supply"]))
    figures["guard_stopped"] = float(tripped)
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
