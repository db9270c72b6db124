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


def edges(time, range_bit, code, plan, tripped=False):
    """Time of each change of state, which must step through plan, or a part of it that ends in
    the state where the oscillation guard stopped the run, which may be before the first edge."""
    changed = np.nonzero((np.diff(range_bit) != 0) | (np.diff(code) != 0))[0] + 1
    found = [(int(range_bit[0]), int(code[0]))] + [(int(range_bit[i]), int(code[i])) for i in changed]
    if found != plan and not (tripped and len(found) < len(plan) and found == plan[:len(found)]):
        raise MeasureError(f"the pins step through (range, code) {found}, expected {plan}")
    return time[changed]


def interval_settling(time, signals, band, finals=None):
    """Settling time of the slowest output in one interval from its first point, or None if one has not settled.

    finals are the outputs' levels in the new state; without them each output's own mean over the
    interval's end stands for its final value, which it may not leave in that window.
    """
    final_start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    if finals is None:
        tail = time >= final_start
        finals = [float(np.mean(signal[tail])) for signal in signals]
        # an output that still drifts in the final window has no final value
        if any(np.max(np.abs(signal[tail] - final)) > FINAL_SPREAD * band for signal, final in zip(signals, finals)):
            return None
    settle = settling.worst_settling_time(time, signals, finals, band, time[0])
    if settle is None or time[0] + settle > final_start:
        return None
    return settle


def guard_stopped(time, guard, stop, trip):
    """Whether the deck's supply guard stopped the transient; a record cut short without it is refused."""
    if time[-1] >= stop * (1 - 1e-6):
        return False
    if guard[-1] <= trip:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the analysis' stop at {stop:g} s")
    return True


def settle_edges(record, iref, plan, names, edges_s, stop_s, trip_a, leads_s=None, finals=None):
    """{settle_NAME_ms: each edge's settling, settle_worst_ms, edges_settled} of a record whose pins
    step through plan, the (range, K code) before the first edge and after each one.

    edges_s are the planned starts of the edges' ramps and leads_s the time from each start to
    the pins' half swing, where the record finds the edge; the outputs move from the start.
    finals, where the deck found them, are the outputs' levels after each edge ({output: level}).
    The edge in whose interval the supply guard stopped the run, or the first one if it stopped
    before, reports its whole planned interval; the edges that never came have no figure.
    """
    leads_s = np.zeros(len(edges_s)) if leads_s is None else np.asarray(leads_s, float)
    if iref == 0:
        raise MeasureError("the reference current is zero, so the band is empty")
    time = record["time"]
    tripped = guard_stopped(time, record["supply_guard"], stop_s, trip_a)
    range_bit, code = states(record)
    starts = edges(time, range_bit, code, plan, tripped)
    stops = np.append(starts[1:] - GUARD_S - leads_s[1 : len(starts)], time[-1])
    ends = np.append(np.asarray(edges_s[1:], float) - GUARD_S, stop_s)
    figures, settled = {}, 0
    if tripped and len(starts) == 0:
        # the loop left its operating point before the first edge, which so never settled
        figures[f"settle_{names[0]}_ms"] = 1e3 * (ends[0] - edges_s[0] - leads_s[0])
    for number, (name, start, stop, (level, _)) in enumerate(zip(names, starts, stops, plan[1:])):
        if tripped and number == len(starts) - 1:
            # the loop left its operating point here, so this edge never settled in its interval
            figures[f"settle_{name}_ms"] = 1e3 * (ends[number] - edges_s[number] - leads_s[number])
            continue
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"the interval after the {name} edge holds {np.count_nonzero(inside)} points")
        band = BAND_OF_I0 * I0_OF_IREF[level] * iref
        final = None if finals is None else [finals[number][output] for output in OUTPUTS]
        settle = interval_settling(time[inside], [record[output][inside] for output in OUTPUTS], band, final)
        # an output that never settles reports the whole interval
        figures[f"settle_{name}_ms"] = 1e3 * (time[inside][-1] - start if settle is None else settle)
        settled += settle is not None
    figures["settle_worst_ms"] = max(figures.values())
    figures["edges_settled"] = float(settled)
    return figures


def measure():
    iref = abs(records.read_point(records.bench_file("modeedge_op.txt"), [*OUTPUTS, "iref"])["iref"])
    record = records.read_columns(records.bench_file("modeedge_tran.txt"), [*OUTPUTS, *PINS, "supply_guard"], scale="time")
    return settle_edges(record, iref, STATES, NAMES, EDGES_S, STOP_S, GUARD_TRIP_A)


if __name__ == "__main__":
    sys.exit(run(measure))
