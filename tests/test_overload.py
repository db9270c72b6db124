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
                       drive_scale=1.0, release_at=RELEASE, tripped_at=None, guard_trip=2e-6, guard_end=3e-6):
    """A 100-times step held from ON to release_at, after which each output decays to rest as
    kicks maps it, (amplitude, tau); each line moves by its value in moves during the drive, and
    the supply falls from its first value above idle with its tau. tripped_at ends the record there
    with the guard at guard_end."""
    kicks = kicks or {}
    moves = moves or {}
    time = np.union1d(uneven_time(STOP), [ON, ON + 1e-3, release_at - 1e-3, release_at])
    drive = drive_scale * PEAK * np.interp(time, [0, ON, ON + 1e-3, release_at - 1e-3, release_at, STOP], [0, 0, 1, 1, 0, 0])
    held = (time >= ON) & (time < release_at)
    after = time >= release_at
    columns = {"time": time, "iin": drive}
    for name, level in REST.items():
        amplitude, tau = kicks.get(name, (0.0, 1.0))
        signal = np.full_like(time, level) + 10e-9 * held
        signal[after] += amplitude * np.exp(-(time[after] - release_at) / tau)
        columns[name] = signal
    for name, level in LEVELS.items():
        columns[name] = level + moves.get(name, 0.0) * np.sin(np.pi * np.clip((time - ON) / (release_at - ON), 0, 1))
    excess, tau = supply
    current = np.full_like(time, IDLE) + excess * held
    current[after] += excess * np.exp(-(time[after] - release_at) / tau)
    columns["supply"] = current
    columns["supply_guard"] = current
    if tripped_at is not None:
        keep = time <= tripped_at
        columns = {name: values[keep] for name, values in columns.items()}
        columns["supply_guard"][-1] = guard_end
    write_wrdata(folder / "overload_tran.txt", columns)
    plan = {"i0_of_iref": i0_of_iref, "drive_peak": drive_peak, "t_release": RELEASE, "t_stop": STOP, "guard_trip": guard_trip}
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
    assert names == ["recovery_ms", "vbn_move_mv", "vbp_move_mv", "vkn_move_mv", "vkp_move_mv", "supply_settle_ms", "supply_peak_na", "guard_stopped"]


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
