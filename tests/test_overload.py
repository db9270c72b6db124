import numpy as np
import pytest

from conftest import CASES, assert_post_fails, damage_record, run_post, uneven_time, write_wrdata
from measure import MeasureError, overload

IREF = 150e-12
REST = {"lp": 2e-12, "hp": -1e-12, "bp": 0.5e-12, "notch": 1e-12, "ap": 1.5e-12}
LEVELS = {"vbn": 0.151, "vbp": 0.955, "vkn": 0.171, "vkp": 0.932}
IDLE = 13.8e-9
ON, RELEASE, STOP = 0.010, 0.162, 0.762
PEAK = 15e-9


def write_overload_run(folder, kicks=None, moves=None, supply=(200e-9, 0.02), i0_of_iref=1.0, drive_peak=PEAK,
                       drive_scale=1.0, release_at=RELEASE, tripped_at=None, guard_trip=2e-6, guard_end=3e-6, second=None):
    """A 100-times step held from ON to release_at, after which each output decays to rest as
    kicks maps it, (amplitude, tau); each line moves by its value in moves during the drive, and
    the supply falls from its first value above idle with its tau. second adds a 10-times burst
    600 ms after the release, and its outputs' kicks. tripped_at ends the record there with the
    guard at guard_end."""
    plans = [(100, 0, drive_peak, ON, release_at, RELEASE, kicks or {})]
    stop = STOP
    if second is not None:
        on = RELEASE + STOP - RELEASE
        plans.append((10, 1, PEAK / 10, on, on + 0.2, on + 0.2, second))
        stop = on + 0.2 + STOP - RELEASE
    moves = moves or {}
    time = np.union1d(uneven_time(stop), [point for _, _, _, on, off, _, _ in plans for point in (on, on + 1e-3, off - 1e-3, off)])
    columns = {"time": time, "iin": np.zeros_like(time), "supply": np.full_like(time, IDLE)}
    columns |= {name: np.full_like(time, level) for name, level in REST.items()}
    excess, tau = supply
    for number, (_, burst, peak, on, off, _, outputs) in enumerate(plans):
        if burst:
            columns["iin"] += peak * np.sin(2 * np.pi * 15 * (time - on)) * ((time >= on) & (time <= off))
        else:
            columns["iin"] += drive_scale * peak * np.interp(time, [on, on + 1e-3, off - 1e-3, off], [0, 1, 1, 0], left=0, right=0)
        held = (time >= on) & (time < off)
        after = time >= off
        for name, (amplitude, decay) in outputs.items():
            columns[name][after] += amplitude * np.exp(-(time[after] - off) / decay)
        for name in REST:
            columns[name] += 10e-9 * held
        columns["supply"] += excess * held
        columns["supply"][after] += excess * np.exp(-(time[after] - off) / tau)
    for name, level in LEVELS.items():
        columns[name] = level + moves.get(name, 0.0) * np.sin(np.pi * np.clip((time - ON) / (release_at - ON), 0, 1))
    columns["supply"] = columns.pop("supply")
    columns["supply_guard"] = columns["supply"].copy()
    if tripped_at is not None:
        keep = time <= tripped_at
        columns = {name: values[keep] for name, values in columns.items()}
        columns["supply_guard"][-1] = guard_end
    write_wrdata(folder / "overload_tran.txt", columns)
    first, *later = plans
    plan = {"i0_of_iref": i0_of_iref, "amp_1": 100, "burst_1": 0, "drive_peak_1": drive_peak, "t_release_1": RELEASE,
            "amp_2": 0, "burst_2": 0, "drive_peak_2": 0, "t_on_2": 0, "t_release_2": 0, "t_stop": stop, "guard_trip": guard_trip}
    for amp, burst, peak, on, _, planned, _ in later:
        plan |= {"amp_2": amp, "burst_2": burst, "drive_peak_2": peak, "t_on_2": on, "t_release_2": planned}
    write_wrdata(folder / "overload_op.txt", {"vdd": 1.8, **REST, "iref": IREF, "supply": IDLE, **LEVELS, **plan})


def expected_ms(amplitude, tau, band):
    return 1e3 * tau * np.log(abs(amplitude) / band)


@pytest.mark.parametrize("slow", ["lp", "ap"])
def test_recovery_is_the_slowest_output(run_folder, slow):
    fast = "ap" if slow == "lp" else "lp"
    write_overload_run(run_folder, {slow: (-30e-9, 0.05), fast: (40e-9, 0.03), "bp": (5e-9, 0.04)})
    figures = overload.measure()
    assert figures["recovery_ms"] == pytest.approx(expected_ms(30e-9, 0.05, 0.02 * IREF), abs=0.1)
    assert figures["guard_stopped"] == 0


def test_the_band_is_ten_times_wider_at_range_high(run_folder):
    write_overload_run(run_folder, {"hp": (300e-9, 0.04)}, i0_of_iref=10.0, drive_peak=PEAK)
    assert overload.measure()["recovery_ms"] == pytest.approx(expected_ms(300e-9, 0.04, 0.2 * IREF), abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_each_line_reports_its_own_peak_excursion(run_folder, order):
    moves = {"vbn": order * 0.19, "vbp": -order * 0.004, "vkn": 0.012 * order, "vkp": -0.0005}
    write_overload_run(run_folder, {"lp": (30e-9, 0.05)}, moves=moves)
    figures = overload.measure()
    for name, move in moves.items():
        assert figures[f"{name}_move_mv"] == pytest.approx(1e3 * abs(move), rel=1e-3)


def test_supply_settles_to_within_a_tenth_of_idle(run_folder):
    write_overload_run(run_folder, {"lp": (30e-9, 0.05)}, supply=(300e-9, 0.03))
    figures = overload.measure()
    assert figures["supply_settle_ms"] == pytest.approx(expected_ms(300e-9, 0.03, 0.1 * IDLE), abs=0.1)
    assert figures["supply_peak_na"] == pytest.approx(1e9 * (IDLE + 300e-9), rel=1e-6)


def test_an_output_that_rings_on_reports_the_whole_window(run_folder):
    write_overload_run(run_folder, {"notch": (30e-9, 0.5)}, supply=(300e-9, 0.5))
    figures = overload.measure()
    assert figures["recovery_ms"] == pytest.approx(1e3 * (STOP - RELEASE))
    assert figures["supply_settle_ms"] == pytest.approx(1e3 * (STOP - RELEASE))


@pytest.mark.parametrize("slower", [0, 1])
def test_two_drives_recover_each_in_its_own_window(run_folder, slower):
    first, second = (30e-9, 0.05), (-30e-9, 0.03)
    if slower:
        first, second = (30e-9, 0.03), (-30e-9, 0.05)
    write_overload_run(run_folder, {"hp": first}, second={"bp": second}, supply=(300e-9, 0.03))
    figures = overload.measure()
    assert figures["recovery_step100_ms"] == pytest.approx(expected_ms(*first, 0.02 * IREF), abs=0.1)
    assert figures["recovery_burst10_ms"] == pytest.approx(expected_ms(*second, 0.02 * IREF), abs=0.1)
    assert figures["recovery_ms"] == pytest.approx(expected_ms(30e-9, 0.05, 0.02 * IREF), abs=0.1)
    assert figures["supply_settle_burst10_ms"] == pytest.approx(expected_ms(300e-9, 0.03, 0.1 * IDLE), abs=0.1)


def test_a_guard_stop_in_the_second_window_fails_that_drive_alone(run_folder):
    write_overload_run(run_folder, {"hp": (30e-9, 0.04)}, second={}, tripped_at=STOP + 0.4)
    figures = overload.measure()
    assert figures["recovery_step100_ms"] == pytest.approx(expected_ms(30e-9, 0.04, 0.02 * IREF), abs=0.1)
    assert figures["recovery_burst10_ms"] == pytest.approx(1e3 * (STOP - RELEASE))
    assert figures["recovery_ms"] == figures["recovery_burst10_ms"]
    assert figures["guard_stopped"] == 1


def test_two_drives_of_one_name_are_refused():
    plan = {"drive_peak_1": PEAK, "amp_1": 100, "burst_1": 0, "t_release_1": RELEASE, "amp_2": 100, "burst_2": 0,
            "drive_peak_2": PEAK, "t_on_2": STOP, "t_release_2": STOP + 0.152, "t_stop": STOP + 0.752}
    with pytest.raises(MeasureError, match="two drives named step100"):
        overload.drives(plan)


def test_a_run_stopped_by_the_guard_fails_its_rows(run_folder):
    # the loop broke into oscillation 100 ms after release, with the outputs back at rest
    write_overload_run(run_folder, tripped_at=RELEASE + 0.1)
    figures = overload.measure()
    assert figures["guard_stopped"] == 1
    assert figures["recovery_ms"] == pytest.approx(1e3 * (STOP - RELEASE)) and figures["recovery_ms"] > 500
    assert figures["supply_settle_ms"] == pytest.approx(1e3 * (STOP - RELEASE))


def test_a_run_stopped_during_the_drive_fails_its_rows(run_folder):
    write_overload_run(run_folder, tripped_at=0.08)
    assert overload.measure()["recovery_ms"] == pytest.approx(1e3 * (STOP - RELEASE))


def test_a_short_record_below_the_guard_is_refused(run_folder):
    write_overload_run(run_folder, tripped_at=RELEASE + 0.1, guard_end=1.5e-6)
    with pytest.raises(MeasureError, match="before the analysis' stop"):
        overload.measure()


@pytest.mark.parametrize("scale", [0.5, 2.0, 10.0])
def test_a_drive_off_the_plan_is_refused(run_folder, scale):
    write_overload_run(run_folder, drive_scale=scale)
    with pytest.raises(MeasureError, match="drive peaks"):
        overload.measure()


@pytest.mark.parametrize("release_at", [RELEASE - 0.01, RELEASE + 0.01])
def test_a_release_off_the_plan_is_refused(run_folder, release_at):
    write_overload_run(run_folder, release_at=release_at)
    with pytest.raises(MeasureError, match="drive ends"):
        overload.measure()


def test_post_prints_each_figure_once(tmp_path):
    write_overload_run(tmp_path, {"lp": (30e-9, 0.05)})
    done = run_post("measure.overload", tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["recovery_ms", "recovery_step100_ms", "vbn_move_mv", "vbp_move_mv", "vkn_move_mv", "vkp_move_mv",
                     "supply_settle_ms", "supply_settle_step100_ms", "supply_peak_na", "guard_stopped"]


@pytest.mark.parametrize("damage", ["missing", "cut", "garbled", "short", "no_op", "op_from_another_bench"])
def test_post_fails_on_a_damaged_record(tmp_path, damage):
    write_overload_run(tmp_path, {"lp": (30e-9, 0.05)})
    if damage == "no_op":
        (tmp_path / "overload_op.txt").unlink()
    elif damage == "op_from_another_bench":
        (tmp_path / "overload_op.txt").write_text((CASES / "op_point.txt").read_text())
    else:
        # short: a transient that stopped after the release with the guard quiet
        damage_record(tmp_path / "overload_tran.txt", damage, short_after=0.5)
    assert_post_fails("measure.overload", tmp_path, "recovery_ms")
