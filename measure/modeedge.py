"""Mode edges: time for every output to settle after each K code and RANGE edge."""

import sys

import numpy as np

from . import MeasureError, records, settling
from .report import run

OUTPUTS = ("lp", "hp", "bp", "notch", "ap")
PINS = ("range", "k2", "k1", "k0")
BAND_OF_I0 = 0.02
# I0 over iref at each range
I0_OF_IREF = {0: 1.0, 1: 10.0}
# the final value is the mean over this last share of each interval, where no output
# may stray from it by more than this share of the band
FINAL_SHARE = 0.2
FINAL_SPREAD = 0.5
# an edge is found where its pins cross half their swing, but the outputs move from the
# start of their ramp, so each interval stops this long before the next edge
GUARD_S = 1e-3

# (range, K code) before the first edge and after each one, with the figure's name
STATES = [(0, 2), (0, 5), (0, 0), (0, 2), (1, 2), (0, 2)]
NAMES = ["k5", "k0", "k2", "r1", "r0"]

# the deck's edges and the stop time of its transient
EDGES_S = (0.2, 1.7, 3.2, 4.7, 5.7)
STOP_S = 7.7
# the deck stops its transient when the supply current, through 1 ms, passes this
GUARD_TRIP_A = 2e-6


def states(record):
    """(range, K code) at every time point, the pins read as logic levels."""
    bits = {}
    for pin in PINS:
        level = record[pin]
        # levels in volts, not over vdd, would pass the threshold unseen
        if np.min(level) < -0.05 or np.max(level) > 1.05:
            raise MeasureError(f"pin {pin} spans {np.min(level):g} to {np.max(level):g}, not a level over vdd")
        bits[pin] = (level > 0.5).astype(int)
    return bits["range"], 4 * bits["k2"] + 2 * bits["k1"] + bits["k0"]


def edges(time, range_bit, code, tripped=False):
    """Time of each change of state, which must step through the plan's states, or a part of them
    that ends in the state where the oscillation guard stopped the run."""
    changed = np.nonzero((np.diff(range_bit) != 0) | (np.diff(code) != 0))[0] + 1
    found = [(int(range_bit[0]), int(code[0]))] + [(int(range_bit[i]), int(code[i])) for i in changed]
    if found != STATES and not (tripped and 1 < len(found) < len(STATES) and found == STATES[:len(found)]):
        raise MeasureError(f"the pins step through (range, code) {found}, expected {STATES}")
    return time[changed]


def interval_settling(time, signals, band):
    """Settling time of the slowest output in one interval from its first point, or None if one has not settled."""
    final_start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    tail = time >= final_start
    finals = [float(np.mean(signal[tail])) for signal in signals]
    # an output that still drifts in the final window has no final value
    if any(np.max(np.abs(signal[tail] - final)) > FINAL_SPREAD * band for signal, final in zip(signals, finals)):
        return None
    settle = settling.worst_settling_time(time, signals, finals, band, time[0])
    if settle is None or time[0] + settle > final_start:
        return None
    return settle


def measure():
    iref = abs(records.read_point(records.bench_file("modeedge_op.txt"), [*OUTPUTS, "iref"])["iref"])
    record = records.read_columns(records.bench_file("modeedge_tran.txt"), [*OUTPUTS, *PINS, "supply_guard"], scale="time")
    time = record["time"]
    if iref == 0:
        raise MeasureError("the reference current is zero, so the band is empty")

    # a record that ends early is cut short, unless the deck's oscillation guard stopped it
    tripped = time[-1] < STOP_S * (1 - 1e-6)
    if tripped and record["supply_guard"][-1] <= GUARD_TRIP_A:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the analysis' stop at {STOP_S:g} s")
    range_bit, code = states(record)
    starts = edges(time, range_bit, code, tripped)
    stops = np.append(starts[1:] - GUARD_S, time[-1])
    figures, settled = {}, 0
    for number, (name, start, stop, (level, _)) in enumerate(zip(NAMES, starts, stops, STATES[1:])):
        if tripped and number == len(starts) - 1:
            # the loop left its operating point here, so this edge never settled in its interval
            end = EDGES_S[number + 1] if number + 1 < len(EDGES_S) else STOP_S
            figures[f"settle_{name}_ms"] = 1e3 * (end - GUARD_S - start)
            continue
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"the interval after the {name} edge holds {np.count_nonzero(inside)} points")
        band = BAND_OF_I0 * I0_OF_IREF[level] * iref
        settle = interval_settling(time[inside], [record[output][inside] for output in OUTPUTS], band)
        # an output that never settles reports the whole interval
        figures[f"settle_{name}_ms"] = 1e3 * (time[inside][-1] - start if settle is None else settle)
        settled += settle is not None
    figures["settle_worst_ms"] = max(figures.values())
    figures["edges_settled"] = float(settled)
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
