"""Edge rates: time for every output to settle after RANGE and K pin edges of each ramp time."""

import sys

from . import MeasureError, records
from .modeedge import OUTPUTS, PINS, settle_edges
from .report import run

PLAN = ("pin", "base_range", "base_code", "edge_count", "first", "gap", "ramp_1", "ramp_2", "ramp_3", "ramp_4", "supply_ramp", "t_stop", "guard_trip")
# the deck's pwl holds four pairs of edges, one ramp time each
MAX_EDGES = 8


def ramp_name(seconds):
    """A ramp time as a figure's name takes it: 1us, 100us, 1ms, 10ms."""
    unit, scale = ("us", 1e6) if seconds < 1e-3 else ("ms", 1e3)
    return f"{seconds * scale:.4g}".replace(".", "p") + unit


def edge_plan(plan):
    """The deck's edges: (range, K code) before the first and after each, names, ramp starts, ramps."""
    count, pin = plan["edge_count"], plan["pin"]
    if count != round(count) or not 1 <= count <= MAX_EDGES:
        raise MeasureError(f"the plan holds {count:g} edges, 1 to {MAX_EDGES} can be run")
    if pin not in (0, 1):
        raise MeasureError(f"the plan moves pin {pin:g}, which is neither range (0) nor k0 (1)")
    pin = int(pin)
    state = (int(plan["base_range"]), int(plan["base_code"]))
    states, names, starts, ramps = [state], [], [], []
    for number in range(int(count)):
        ramp = plan[f"ramp_{number // 2 + 1}"]
        state = (1 - state[0], state[1]) if pin == 0 else (state[0], state[1] ^ 1)
        states.append(state)
        names.append(f"{'r' if pin == 0 else 'k'}{state[pin]}_{ramp_name(ramp)}")
        starts.append(plan["first"] + number * plan["gap"])
        ramps.append(ramp)
    return states, names, starts, ramps


def measure():
    op = records.read_point(records.bench_file("edgerate_op.txt"), [*OUTPUTS, "iref", *PLAN])
    toggled = records.read_point(records.bench_file("edgerate_toggled.txt"), list(OUTPUTS))
    record = records.read_columns(records.bench_file("edgerate_tran.txt"), [*OUTPUTS, *PINS, "supply_guard"], scale="time")
    states, names, starts, ramps = edge_plan(op)
    # the pins' levels over vdd mean nothing while the supply ramps up
    after = record["time"] >= op["supply_ramp"]
    record = {name: values[after] for name, values in record.items()}
    if len(record["time"]) < 2:
        raise MeasureError(f"the record ends before the supply's ramp at {op['supply_ramp']:g} s")

    leads = [ramp / 2 for ramp in ramps]
    # every other edge leaves for the moved pin's state, the rest back to the operating point's
    finals = [op if number % 2 else toggled for number in range(len(names))]
    figures = settle_edges(record, abs(op["iref"]), states, names, starts, op["t_stop"], op["guard_trip"], leads, finals)
    # each ramp time's worst edge; a ramp that the guard's stop kept out has the run's worst
    for ramp in dict.fromkeys(ramps):
        label = ramp_name(ramp)
        times = [figures[f"settle_{name}_ms"] for name in names if name.endswith(f"_{label}") and f"settle_{name}_ms" in figures]
        figures[f"settle_{label}_ms"] = max(times, default=figures["settle_worst_ms"])
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
