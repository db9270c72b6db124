"""Start-up: time for every output to reach its quiescent current after a supply ramp."""

import sys

from . import records, settling
from .report import run

OUTPUTS = ("lp", "hp", "bp", "notch", "ap")
BAND_OF_I0 = 0.02
MAX_OFFSET_V = 20e-3

# stop time of the deck's transient
STOP_S = 0.8


def settling_figures(op_name, tran_name, start, stop):
    """Settling of every output from start to its quiescent current, and the integrators' offsets at the end.

    A start of None is the record's first sample, where a transient that begins at power-up starts.
    """
    quiescent = records.read_point(records.bench_file(op_name), [*OUTPUTS, "iref"])
    record = records.read_columns(records.bench_file(tran_name), [*OUTPUTS, "offset_bp", "offset_lp"], scale="time", until=stop)
    time = record["time"]
    start = time[0] if start is None else start

    # quiescent currents come from a converged operating point, never from the record's end
    band = BAND_OF_I0 * abs(quiescent["iref"])
    settle = settling.worst_settling_time(time, [record[name] for name in OUTPUTS], [quiescent[name] for name in OUTPUTS], band, start)
    end_offsets = (record["offset_bp"][-1], record["offset_lp"][-1])
    offsets_ok = all(abs(offset) <= MAX_OFFSET_V for offset in end_offsets)

    # a hung integrator or an output that never settles reports the whole record
    started = settle is not None and offsets_ok
    return {
        "settle_ms": 1e3 * (settle if started else time[-1] - start),
        "settled": float(settle is not None),
        "offsets_ok": float(offsets_ok),
        "end_offset_bp_mv": 1e3 * end_offsets[0],
        "end_offset_lp_mv": 1e3 * end_offsets[1],
    }


def measure():
    return settling_figures("startup_op.txt", "startup_tran.txt", None, STOP_S)


if __name__ == "__main__":
    sys.exit(run(measure))
