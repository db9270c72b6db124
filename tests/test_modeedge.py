import numpy as np
import pytest

from conftest import assert_post_fails, damage_record, run_post, uneven_time, write_wrdata
from measure import MeasureError, modeedge

IREF = 150e-12
EDGES = [0.2, 1.7, 3.2, 4.7, 5.7]
# (range, code) after each edge
AFTER = [(0, 5), (0, 0), (0, 2), (1, 2), (0, 2)]
QUIESCENT = {"lp": 2e-12, "hp": -1e-12, "bp": 0.5e-12, "notch": 1e-12, "ap": 1.5e-12}


def write_modeedge_run(folder, kicks=None, pins_in_volts=False, plan=None, drift=0.0, early=0.0, tripped_at=None):
    """Outputs that jump at each edge and decay within its interval; kicks maps (edge index, output) to (amplitude, tau).

    drift ramps lp over the last 0.4 s of the record; early kicks every output 0.5 us before each edge;
    tripped_at ends the record there with the supply guard above its trip level.
    """
    kicks = kicks or {}
    plan = plan or AFTER
    # ngspice steps onto each edge of the pins' sources
    before = np.array(EDGES) - 0.5e-6
    time = np.union1d(uneven_time(modeedge.STOP_S), np.concatenate((EDGES, before)))
    write_wrdata(folder / "modeedge_op.txt", {"vdd": 1.8, **QUIESCENT, "iref": IREF})
    columns = {"time": time}
    for name, level in QUIESCENT.items():
        signal = np.full_like(time, level)
        for index, edge in enumerate(EDGES):
            amplitude, tau = kicks.get((index, name), (0.0, 1.0))
            after = time >= edge
            inside = after & (time < (EDGES + [np.inf])[index + 1])
            # each interval settles to a level of its own
            signal[after] += 0.3e-12
            signal[inside] += amplitude * np.exp(-(time[inside] - edge) / tau)
        signal[np.isin(time, before)] += early
        columns[name] = signal
    columns["lp"] = columns["lp"] + drift * np.clip((time - (modeedge.STOP_S - 0.4)) / 0.4, 0, 1)
    state = [(0, 2)] + list(plan)
    pins = {pin: np.zeros_like(time) for pin in modeedge.PINS}
    for index, (level, code) in enumerate(state):
        start = EDGES[index - 1] if index else 0.0
        inside = time >= start
        pins["range"][inside] = level
        for bit, pin in enumerate(("k0", "k1", "k2")):
            pins[pin][inside] = (code >> bit) & 1
    scale = 1.8 if pins_in_volts else 1.0
    columns.update({pin: scale * values for pin, values in pins.items()})
    columns["supply_guard"] = np.full_like(time, 15e-9)
    if tripped_at is not None:
        keep = time <= tripped_at
        columns = {name: values[keep] for name, values in columns.items()}
        columns["supply_guard"][-1] = 3e-6
    write_wrdata(folder / "modeedge_tran.txt", columns)


def expected_ms(amplitude, tau, band):
    return 1e3 * tau * np.log(abs(amplitude) / band)


def test_each_edge_takes_its_slowest_output(run_folder):
    kicks = {
        (0, "lp"): (200e-12, 0.05),
        (0, "ap"): (100e-12, 0.03),
        (1, "bp"): (-500e-12, 0.1),
        (2, "notch"): (80e-12, 0.04),
        (3, "hp"): (40e-9, 0.005),
        (4, "lp"): (-20e-9, 0.08),
    }
    write_modeedge_run(run_folder, kicks)
    figures = modeedge.measure()
    band0, band1 = 0.02 * IREF, 0.02 * 10 * IREF
    assert figures["settle_k5_ms"] == pytest.approx(expected_ms(200e-12, 0.05, band0), abs=0.05)
    assert figures["settle_k0_ms"] == pytest.approx(expected_ms(500e-12, 0.1, band0), abs=0.1)
    assert figures["settle_k2_ms"] == pytest.approx(expected_ms(80e-12, 0.04, band0), abs=0.05)
    # I0 is ten times iref at range high, and so is the band
    assert figures["settle_r1_ms"] == pytest.approx(expected_ms(40e-9, 0.005, band1), abs=0.05)
    assert figures["settle_r0_ms"] == pytest.approx(expected_ms(20e-9, 0.08, band0), abs=0.1)
    assert figures["settle_worst_ms"] == pytest.approx(figures["settle_r0_ms"])
    assert figures["edges_settled"] == 5


def test_an_edge_that_rings_on_reports_its_interval(run_folder):
    write_modeedge_run(run_folder, {(1, "bp"): (500e-12, 3.0)})
    figures = modeedge.measure()
    assert figures["settle_k0_ms"] == pytest.approx(1e3 * (EDGES[2] - EDGES[1] - modeedge.GUARD_S), abs=0.6)
    assert figures["edges_settled"] == 4
    assert figures["settle_worst_ms"] == figures["settle_k0_ms"]


def test_a_kick_on_the_next_edge_ramp_stays_out_of_the_interval(run_folder):
    # the pins cross half their swing half a microsecond after the outputs move
    write_modeedge_run(run_folder, {(0, "lp"): (200e-12, 0.05)}, early=50e-12)
    figures = modeedge.measure()
    assert figures["edges_settled"] == 5
    assert figures["settle_k5_ms"] == pytest.approx(expected_ms(200e-12, 0.05, 0.02 * IREF), abs=0.05)


def test_a_drift_in_the_final_window_is_not_settled(run_folder):
    # 4.5 pA over the final window stays within 3 pA of its mean, but the mean is no final value
    write_modeedge_run(run_folder, drift=4.5e-12)
    figures = modeedge.measure()
    assert figures["settle_r0_ms"] == pytest.approx(1e3 * (modeedge.STOP_S - EDGES[4]), abs=0.6)
    assert figures["edges_settled"] == 4


def test_a_run_stopped_by_the_guard_leaves_its_edge_unsettled(run_folder):
    # the loop broke into oscillation 10 ms after the range edge, so the r0 edge never came
    write_modeedge_run(run_folder, {(0, "lp"): (200e-12, 0.05)}, tripped_at=EDGES[3] + 0.01)
    figures = modeedge.measure()
    assert figures["settle_r1_ms"] == pytest.approx(1e3 * (EDGES[4] - EDGES[3] - modeedge.GUARD_S))
    assert "settle_r0_ms" not in figures
    assert figures["settle_worst_ms"] == figures["settle_r1_ms"]
    assert figures["edges_settled"] == 3


def test_a_short_record_below_the_guard_is_refused(run_folder):
    write_modeedge_run(run_folder, tripped_at=EDGES[3] + 0.01)
    path = run_folder / "modeedge_tran.txt"
    lines = path.read_text().split("\n")
    lines[-2] = " ".join(lines[-2].split()[:-1] + ["1.5e-08"])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="before the analysis' stop"):
        modeedge.measure()


def test_pins_off_the_plan_are_refused(run_folder):
    write_modeedge_run(run_folder, plan=[(0, 5), (0, 1), (0, 2), (1, 2), (0, 2)])
    with pytest.raises(MeasureError, match="step through"):
        modeedge.measure()


def test_pins_in_volts_are_refused(run_folder):
    write_modeedge_run(run_folder, pins_in_volts=True)
    with pytest.raises(MeasureError, match="not a level over vdd"):
        modeedge.measure()


def test_post_prints_each_figure_once(tmp_path):
    write_modeedge_run(tmp_path, {(0, "lp"): (200e-12, 0.05)})
    done = run_post("measure.modeedge", tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["settle_k5_ms", "settle_k0_ms", "settle_k2_ms", "settle_r1_ms", "settle_r0_ms", "settle_worst_ms", "edges_settled"]


@pytest.mark.parametrize("damage", ["missing", "cut", "garbled", "short", "no_op"])
def test_post_fails_on_a_damaged_record(tmp_path, damage):
    write_modeedge_run(tmp_path, {(0, "lp"): (200e-12, 0.05)})
    if damage == "no_op":
        (tmp_path / "modeedge_op.txt").unlink()
    else:
        # short: a transient that stopped between the range edges
        damage_record(tmp_path / "modeedge_tran.txt", damage, short_after=5.0)
    assert_post_fails("measure.modeedge", tmp_path, "settle_")
