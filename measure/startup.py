"""Start-up: time for every output to reach its quiescent current after a supply ramp."""

import sys

from . import records, settling
from .report import run

OUTPUTS = ("lp", "hp", "bp", "notch", "ap")
BAND_OF_I0 = 0.02
MAX_OFFSET_V = 20e-3

# stop time of the deck's transient
STOP_S = 0.8


def measure():
    quiescent = records.read_point(records.bench_file("startup_op.txt"), [*OUTPUTS, "iref"])
    record = records.read_columns(records.bench_file("startup_tran.txt"), [*OUTPUTS, "offset_bp", "offset_lp"], scale="time", until=STOP_S)
    time = record["time"]

    # quiescent currents come from a converged operating point, never from the record's end
    band = BAND_OF_I0 * abs(quiescent["iref"])
    settle = settling.worst_settling_time(time, [record[name] for name in OUTPUTS], [quiescent[name] for name in OUTPUTS], band, time[0])
    end_offsets = (record["offset_bp"][-1], record["offset_lp"][-1])
    offsets_ok = all(abs(offset) <= MAX_OFFSET_V for offset in end_offsets)

    # a hung integrator or an output that never settles reports the whole record
    started = settle is not None and offsets_ok
    return {
        "settle_ms": 1e3 * (settle if started else time[-1] - time[0]),
        "settled": float(settle is not None),
        "offsets_ok": float(offsets_ok),
        "end_offset_bp_mv": 1e3 * end_offsets[0],
        "end_offset_lp_mv": 1e3 * end_offsets[1],
    }


if __name__ == "__main__":
    sys.exit(run(measure))
