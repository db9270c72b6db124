import numpy as np
import pytest

from conftest import assert_post_fails, damage_record, run_post, uneven_time, write_wrdata
from measure import MeasureError, edgerate, modeedge

IREF = 150e-12
QUIESCENT = {"lp": 2e-12, "hp": -1e-12, "bp": 0.5e-12, "notch": 1e-12, "ap": 1.5e-12}
# the outputs' level in the moved pin's state, over the operating point's
TOGGLED_OFFSET = 100e-12
FIRST, GAP = 0.1, 0.8
RAMPS = (1e-3, 10e-3, 100e-6, 1e-6)


def write_edgerate_run(folder, count=2, pin=0, base=(0, 2), kicks=None, ramps=RAMPS, first=FIRST, supply_ramp=0.0,
                       moved=None, tripped_at=None, guard_end=3e-6):
    """Pins that ramp at each planned edge and outputs that jump from each ramp's start and decay;
    kicks maps (edge index, output) to (amplitude, tau). moved lists the edges that really come,
    as (time, ramp); tripped_at ends the record there with the guard at guard_end."""
    kicks = kicks or {}
    starts = [first + number * GAP for number in range(count)]
    edge_ramps = [ramps[number // 2] for number in range(count)]
    moved = moved or list(zip(starts, edge_ramps))
    stop = first + count * GAP
    corners = [point for start, ramp in moved for point in (start, start + ramp / 2, start + ramp)]
    time = np.union1d(uneven_time(stop), [0.0, supply_ramp, *corners])
    columns = {"time": time}
    for name, level in QUIESCENT.items():
        signal = np.full_like(time, level)
        for index, (start, _) in enumerate(moved):
            amplitude, tau = kicks.get((index, name), (0.0, 1.0))
            after = time >= start
            inside = after & (time < ([edge for edge, _ in moved] + [np.inf])[index + 1])
            # the moved pin's state has a level of its own
            signal[after] += TOGGLED_OFFSET * (-1) ** index
            signal[inside] += amplitude * np.exp(-(time[inside] - start) / tau)
        columns[name] = signal
    # the moving pin's level over vdd, toggled by each ramp
    level = np.full_like(time, float(base[0] if pin == 0 else base[1] & 1))
    for start, ramp in moved:
        level = np.where(time < start, level, level + (1 - 2 * level[np.searchsorted(time, start)]) * np.clip((time - start) / ramp, 0, 1))
    pins = {"range": np.full_like(time, base[0]), "k2": np.full_like(time, base[1] >> 2 & 1),
            "k1": np.full_like(time, base[1] >> 1 & 1), "k0": np.full_like(time, base[1] & 1)}
    pins["range" if pin == 0 else "k0"] = level
    for values in pins.values():
        # levels over a supply that ramps up from 0 V
        values[time < supply_ramp] = 0.0
    columns.update(pins)
    columns["supply_guard"] = np.full_like(time, 15e-9)
    if tripped_at is not None:
        keep = time <= tripped_at
        columns = {name: values[keep] for name, values in columns.items()}
        columns["supply_guard"][-1] = guard_end
    write_wrdata(folder / "edgerate_tran.txt", columns)
    plan = {"pin": pin, "base_range": base[0], "base_code": base[1], "edge_count": count, "first": first, "gap": GAP,
            **{f"ramp_{number + 1}": ramp for number, ramp in enumerate(ramps)}, "supply_ramp": supply_ramp, "t_stop": stop, "guard_trip": 2e-6}
    write_wrdata(folder / "edgerate_op.txt", {"vdd": 1.8, **QUIESCENT, "iref": IREF, **plan})
    write_wrdata(folder / "edgerate_toggled.txt", {"vdd": 1.8, **{name: level + TOGGLED_OFFSET for name, level in QUIESCENT.items()}})


def expected_ms(amplitude, tau, band, ramp):
    """From the pins' half swing, half a ramp after the outputs start to move; the post finds it
    at the first time step past it, up to 0.5 ms later."""
    return 1e3 * (tau * np.log(abs(amplitude) / band) - ramp / 2)


@pytest.mark.parametrize("ramp", [1e-6, 100e-6, 1e-3, 10e-3])
def test_ramp_names(ramp):
    assert edgerate.ramp_name(ramp) == {1e-6: "1us", 100e-6: "100us", 1e-3: "1ms", 10e-3: "10ms"}[ramp]


def test_a_range_pair_is_timed_from_each_half_swing(run_folder):
    write_edgerate_run(run_folder, kicks={(0, "lp"): (40e-9, 0.02), (1, "bp"): (-2e-9, 0.04)})
    figures = edgerate.measure()
    band0, band1 = 0.02 * IREF, 0.02 * 10 * IREF
    # I0 is ten times iref at range high, and so is the band
    assert figures["settle_r1_1ms_ms"] == pytest.approx(expected_ms(40e-9, 0.02, band1, 1e-3), abs=0.6)
    assert figures["settle_r0_1ms_ms"] == pytest.approx(expected_ms(2e-9, 0.04, band0, 1e-3), abs=0.6)
    assert figures["settle_1ms_ms"] == figures["settle_worst_ms"] == figures["settle_r0_1ms_ms"]
    assert figures["edges_settled"] == 2


@pytest.mark.parametrize("slow_edge", [4, 5])
def test_each_ramp_takes_its_worse_edge(run_folder, slow_edge):
    kicks = {(edge, "hp"): (1e-9, 0.03) for edge in range(8)}
    kicks[(slow_edge, "notch")] = (-3e-9, 0.04)
    write_edgerate_run(run_folder, count=8, kicks=kicks)
    figures = edgerate.measure()
    slow = expected_ms(3e-9, 0.04, 0.02 * (10 if slow_edge == 4 else 1) * IREF, 100e-6)
    assert figures["settle_100us_ms"] == pytest.approx(slow, abs=0.6)
    assert figures["settle_worst_ms"] == pytest.approx(slow, abs=0.6)
    assert figures["settle_10ms_ms"] == pytest.approx(expected_ms(1e-9, 0.03, 0.02 * IREF, 10e-3), abs=0.6)
    assert figures["settle_1us_ms"] == pytest.approx(expected_ms(1e-9, 0.03, 0.02 * IREF, 1e-6), abs=0.6)
    assert figures["edges_settled"] == 8


def test_a_drift_towards_the_new_level_is_not_settled(run_folder):
    # the outputs creep back to rest over seconds, as with the reference filter left unbypassed;
    # their mean over the interval's end would pass for a final value
    write_edgerate_run(run_folder, kicks={(1, "lp"): (-15e-12, 1.0), (0, "hp"): (2e-9, 0.03)})
    figures = edgerate.measure()
    assert figures["settle_r0_1ms_ms"] == pytest.approx(1e3 * (FIRST + 2 * GAP - FIRST - GAP - 1e-3 / 2), abs=0.6)
    assert figures["settle_r1_1ms_ms"] == pytest.approx(expected_ms(2e-9, 0.03, 0.2 * IREF, 1e-3), abs=0.6)
    assert figures["edges_settled"] == 1


def test_a_slow_ramp_stays_out_of_the_last_interval(run_folder):
    # the 10 ms ramp moves the outputs 5 ms before the pins' half swing
    write_edgerate_run(run_folder, count=4, kicks={(3, "ap"): (5e-9, 0.01), (2, "lp"): (1e-9, 0.02)})
    figures = edgerate.measure()
    assert figures["settle_r1_10ms_ms"] == pytest.approx(expected_ms(1e-9, 0.02, 0.2 * IREF, 10e-3), abs=0.6)
    assert figures["edges_settled"] == 4


def test_a_k_pin_pair_at_its_own_code(run_folder):
    write_edgerate_run(run_folder, pin=1, base=(0, 2), kicks={(0, "hp"): (500e-12, 0.05), (1, "ap"): (200e-12, 0.03)})
    figures = edgerate.measure()
    band = 0.02 * IREF
    assert figures["settle_k3_1ms_ms"] == pytest.approx(expected_ms(500e-12, 0.05, band, 1e-3), abs=0.6)
    assert figures["settle_k2_1ms_ms"] == pytest.approx(expected_ms(200e-12, 0.03, band, 1e-3), abs=0.6)


def test_a_pin_moved_during_power_up(run_folder):
    write_edgerate_run(run_folder, count=1, first=0.02, supply_ramp=10e-6, kicks={(0, "lp"): (20e-9, 0.04)})
    figures = edgerate.measure()
    assert figures["settle_r1_1ms_ms"] == pytest.approx(expected_ms(20e-9, 0.04, 0.2 * IREF, 1e-3), abs=0.6)
    assert list(figures) == ["settle_r1_1ms_ms", "settle_worst_ms", "edges_settled", "settle_1ms_ms"]


def test_a_run_stopped_by_the_guard_fails_every_ramp_after_it(run_folder):
    # the loop broke into oscillation 10 ms after the third edge, so the later ones never came
    write_edgerate_run(run_folder, count=8, kicks={(0, "lp"): (20e-9, 0.04)}, tripped_at=FIRST + 2 * GAP + 0.01)
    figures = edgerate.measure()
    stuck = 1e3 * (GAP - modeedge.GUARD_S - 10e-3 / 2)
    assert figures["settle_r1_10ms_ms"] == pytest.approx(stuck)
    assert "settle_r0_10ms_ms" not in figures
    assert figures["settle_worst_ms"] == pytest.approx(stuck)
    assert figures["settle_10ms_ms"] == figures["settle_100us_ms"] == figures["settle_1us_ms"] == pytest.approx(stuck)
    assert figures["settle_1ms_ms"] == pytest.approx(expected_ms(20e-9, 0.04, 0.2 * IREF, 1e-3), abs=0.6)
    assert figures["edges_settled"] == 2


def test_a_guard_stop_before_the_first_edge_fails_it(run_folder):
    # power-up, stopped 5 ms after the supply's ramp
    write_edgerate_run(run_folder, count=1, first=0.02, supply_ramp=10e-6, tripped_at=0.005)
    figures = edgerate.measure()
    assert figures["settle_r1_1ms_ms"] == pytest.approx(1e3 * (GAP - 1e-3 / 2))
    assert figures["settle_worst_ms"] == figures["settle_1ms_ms"] == figures["settle_r1_1ms_ms"]
    assert figures["edges_settled"] == 0


def test_a_short_record_below_the_guard_is_refused(run_folder):
    write_edgerate_run(run_folder, count=8, tripped_at=FIRST + 2 * GAP + 0.01, guard_end=1.5e-6)
    with pytest.raises(MeasureError, match="before the analysis' stop"):
        edgerate.measure()


def test_a_missing_edge_is_refused(run_folder):
    write_edgerate_run(run_folder, count=4, moved=[(FIRST, 1e-3), (FIRST + GAP, 1e-3), (FIRST + 2 * GAP, 10e-3)])
    with pytest.raises(MeasureError, match="step through"):
        edgerate.measure()


def test_a_plan_on_the_other_pin_is_refused(run_folder):
    write_edgerate_run(run_folder)
    path = run_folder / "edgerate_op.txt"
    header, row = path.read_text().splitlines()
    values = row.split()
    values[header.split().index("pin")] = "1.0"
    path.write_text(f"{header}\n {' '.join(values)}\n")
    with pytest.raises(MeasureError, match="step through"):
        edgerate.measure()


@pytest.mark.parametrize("count", [0, 9, 2.5])
def test_an_edge_count_beyond_the_deck_is_refused(run_folder, count):
    write_edgerate_run(run_folder)
    path = run_folder / "edgerate_op.txt"
    header, row = path.read_text().splitlines()
    values = row.split()
    values[header.split().index("edge_count")] = str(count)
    path.write_text(f"{header}\n {' '.join(values)}\n")
    with pytest.raises(MeasureError, match="edges"):
        edgerate.measure()


def test_post_prints_each_figure_once(tmp_path):
    write_edgerate_run(tmp_path, kicks={(0, "lp"): (40e-9, 0.02)})
    done = run_post("measure.edgerate", tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["settle_r1_1ms_ms", "settle_r0_1ms_ms", "settle_worst_ms", "edges_settled", "settle_1ms_ms"]


@pytest.mark.parametrize("damage", ["missing", "cut", "garbled", "short", "no_op", "no_toggled_op"])
def test_post_fails_on_a_damaged_record(tmp_path, damage):
    write_edgerate_run(tmp_path, kicks={(0, "lp"): (40e-9, 0.02)})
    if damage == "no_op":
        (tmp_path / "edgerate_op.txt").unlink()
    elif damage == "no_toggled_op":
        (tmp_path / "edgerate_toggled.txt").unlink()
    else:
        # short: a transient that stopped after the first edge with the guard quiet
        damage_record(tmp_path / "edgerate_tran.txt", damage, short_after=1.2)
    assert_post_fails("measure.edgerate", tmp_path, "settle_")
