import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, noise_summary, run_post, uneven_time, write_wrdata
from measure import MeasureError, enable, function, startup, step, twotone, twotone_r1

F0, Q = 12.2, 2.1
SWEEP = np.logspace(0, np.log10(2000), 1652)


def responses(frequency, ap_sign=1.0, bp_scale=1.0):
    """The five outputs of an ideal biquad over its input, at s = j*2*pi*f."""
    s, w0 = 2j * np.pi * np.asarray(frequency), 2 * np.pi * F0
    den = s * s + (w0 / Q) * s + w0 * w0
    return {
        "lp": w0 * w0 / den,
        "hp": s * s / den,
        "bp": bp_scale * (w0 / Q) * s / den,
        "notch": (s * s + w0 * w0) / den,
        "ap": ap_sign * (s * s - (w0 / Q) * s + w0 * w0) / den,
    }


def write_function_run(folder, drive=F0, **changes):
    write_wrdata(folder / "function_ac.txt", {"frequency": SWEEP, "bp": np.abs(responses(SWEEP, **changes)["bp"])})
    time = uneven_time(2.0)
    peak, w = 106e-12, 2 * np.pi * drive
    columns = {"time": time, "iin": peak * np.sin(w * time)}
    decay = np.exp(-np.pi * F0 / Q * time) * np.cos(2 * np.pi * F0 * time)
    for name, gain in responses(drive, **changes).items():
        columns[name] = peak * np.abs(gain) * np.sin(w * time + np.angle(gain)) + 30e-12 * decay + 2e-12
    write_wrdata(folder / "function_tran.txt", columns)


def test_function_passes_an_ideal_biquad(run_folder):
    write_function_run(run_folder)
    figures = function.measure()
    assert figures["f0_hz"] == pytest.approx(F0, rel=1e-3)
    assert figures["q"] == pytest.approx(Q, rel=3e-3)
    assert figures["lp_db"] == pytest.approx(20 * np.log10(Q), abs=0.01)
    assert figures["hp_db"] == pytest.approx(20 * np.log10(Q), abs=0.01)
    assert figures["bp_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["notch_db"] < -40
    assert abs(figures["ap_deg"]) == pytest.approx(180, abs=0.5)
    assert figures["outputs_ok"] == 5


def test_function_catches_a_doubled_band_pass(run_folder):
    write_function_run(run_folder, bp_scale=2.0)
    figures = function.measure()
    assert figures["bp_db"] == pytest.approx(6.02, abs=0.02)
    assert figures["outputs_ok"] == 4


def test_function_catches_an_all_pass_of_the_wrong_sign(run_folder):
    write_function_run(run_folder, ap_sign=-1.0)
    figures = function.measure()
    assert abs(figures["ap_deg"]) < 1
    assert figures["outputs_ok"] == 4


def test_function_refuses_a_tone_off_the_peak(run_folder):
    write_function_run(run_folder, drive=1.03 * F0)
    with pytest.raises(MeasureError, match="ac peak"):
        function.measure()


def write_twotone_run(folder, lower_pct, upper_pct, difference_pct=0.3, sum_pct=0.2):
    """Tones of 130 and 120 pA at 11 and 12 Hz, products in percent of their mean, 0.4 pA/rtHz of noise."""
    frequency = np.logspace(np.log10(0.5), np.log10(50), 201)
    write_wrdata(folder / "twotone_noise.txt", {"frequency": frequency, "onoise": np.full_like(frequency, 4e-13), "rsense": 1e6})
    time = uneven_time(2.0)
    bp = 130e-12 * np.sin(2 * np.pi * 11 * time) + 120e-12 * np.sin(2 * np.pi * 12 * time + 1)
    bp += 1.25e-12 * (lower_pct * np.sin(2 * np.pi * 10 * time) + upper_pct * np.cos(2 * np.pi * 13 * time)) + 3e-12
    bp += 1.25e-12 * (difference_pct * np.sin(2 * np.pi * 1 * time + 0.7) + sum_pct * np.cos(2 * np.pi * 23 * time - 0.4))
    write_wrdata(folder / "twotone_tran.txt", {"time": time, "bp": bp})
    (folder / "twotone_summary.txt").write_text(noise_summary({"xdut.xbias.xq": 3e-7, "xdut.xsum.xkn": 4e-7}))


@pytest.mark.parametrize("lower_pct, upper_pct", [(0.5, 0.8), (0.8, 0.5)])
def test_twotone_figures(run_folder, lower_pct, upper_pct):
    write_twotone_run(run_folder, lower_pct, upper_pct)
    figures = twotone.measure()
    signal, noise = np.sqrt((130**2 + 120**2) / 2), 4e-13 * np.sqrt(49.5) / 1e6 * 1e12
    assert figures["imd3_pct"] == pytest.approx(0.8, rel=1e-3)
    assert figures["sig_pa"] == pytest.approx(signal, rel=1e-4)
    assert figures["noise_pa"] == pytest.approx(noise, rel=1e-6)
    assert figures["snr_db"] == pytest.approx(20 * np.log10(signal / noise), abs=1e-3)
    assert figures["bias_noise_pct"] == pytest.approx(100 * 9 / (9 + 16 + 0.01), rel=1e-6)


@pytest.mark.parametrize("difference_pct, sum_pct", [(0.3, 0.15), (0.15, 0.3)])
def test_twotone_imd2_takes_the_worse_product(run_folder, difference_pct, sum_pct):
    write_twotone_run(run_folder, 0.5, 0.8, difference_pct, sum_pct)
    figures = twotone.measure()
    assert figures["imd2_pct"] == pytest.approx(0.3, rel=1e-3)
    assert figures["imd3_pct"] == pytest.approx(0.8, rel=1e-3)


def test_twotone_imd2_is_not_a_tone_or_the_offset(run_folder):
    write_twotone_run(run_folder, 0.5, 0.8, 0.0, 0.0)
    assert twotone.measure()["imd2_pct"] < 1e-3


def write_twotone_r1_run(folder, plan_changes=None):
    """Tones of 130 and 120 pA at 105 and 115 Hz, a 0.1 to 0.3 s window, products named in percent of their mean."""
    plan = {"vdd": 1.8, "ratio": 9.5, "tone_low": 105.0, "tone_high": 115.0, "start": 0.1, "stop": 0.3, "band_low": 4.75, "band_high": 475.0}
    plan.update(plan_changes or {})
    write_wrdata(folder / "twotone_r1_plan.txt", plan)
    frequency = np.logspace(np.log10(4.75), np.log10(475), 201)
    write_wrdata(folder / "twotone_r1_noise.txt", {"frequency": frequency, "onoise": np.full_like(frequency, 4e-14), "rsense": 1e6})
    time = uneven_time(0.3, shortest=5e-6, longest=50e-6)
    bp = 130e-12 * np.sin(2 * np.pi * 105 * time) + 120e-12 * np.sin(2 * np.pi * 115 * time + 1) + 3e-12
    bp += 1.25e-12 * (0.2 * np.sin(2 * np.pi * 95 * time) + 0.6 * np.cos(2 * np.pi * 125 * time))
    bp += 1.25e-12 * (0.4 * np.sin(2 * np.pi * 10 * time) + 0.1 * np.cos(2 * np.pi * 220 * time))
    write_wrdata(folder / "twotone_r1_tran.txt", {"time": time, "bp": bp})


def test_twotone_r1_follows_the_plan(run_folder):
    write_twotone_r1_run(run_folder)
    figures = twotone_r1.measure()
    signal, noise = np.sqrt((130**2 + 120**2) / 2), 4e-14 * np.sqrt(475 - 4.75) / 1e6 * 1e12
    assert sorted(figures) == ["imd2_r1_pct", "imd3_r1_pct", "noise_r1_pa", "sig_r1_pa", "snr_r1_db"]
    assert figures["imd3_r1_pct"] == pytest.approx(0.6, rel=1e-3)
    assert figures["imd2_r1_pct"] == pytest.approx(0.4, rel=1e-3)
    assert figures["sig_r1_pa"] == pytest.approx(signal, rel=1e-4)
    assert figures["snr_r1_db"] == pytest.approx(20 * np.log10(signal / noise), abs=1e-3)


def test_twotone_r1_refuses_tones_off_the_window(run_folder):
    write_twotone_r1_run(run_folder, {"tone_low": 104.9})
    with pytest.raises(MeasureError, match="whole number"):
        twotone_r1.measure()


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_twotone_r1_post_fails_without_its_plan(tmp_path, damage):
    write_twotone_r1_run(tmp_path)
    plan = tmp_path / "twotone_r1_plan.txt"
    if damage == "missing":
        plan.unlink()
    else:
        plan.write_text(plan.read_text().replace("tone_low", "tone_lo"))
    done = run_post("measure.twotone_r1", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "measurement failed" in done.stderr


def low_pass_step(time, start):
    """Unit step response of the ideal biquad's low-pass from start."""
    alpha, w0 = np.pi * F0 / Q, 2 * np.pi * F0
    wd = np.sqrt(w0 * w0 - alpha * alpha)
    after = np.maximum(time - start, 0)
    return np.where(time > start, 1 - np.exp(-alpha * after) * (np.cos(wd * after) + alpha / wd * np.sin(wd * after)), 0.0)


def write_step_run(folder, final, lp):
    time = uneven_time(1.5)
    write_wrdata(folder / "step_op.txt", {"vdd": 1.8, "lp": final})
    drive = 15e-12 * np.clip((time - 0.1) / 1e-3, 0, 1)
    write_wrdata(folder / "step_tran.txt", {"time": time, "iin": drive, "lp": lp(time)})


def test_step_settles_as_the_biquad_does(run_folder):
    write_step_run(run_folder, 2e-12 + 14.8e-12, lambda time: 2e-12 + 14.8e-12 * low_pass_step(time, 0.1005))
    dense = np.linspace(0.1, 1.5, 2_000_001)
    expected = dense[np.nonzero(np.abs(low_pass_step(dense, 0.1005) - 1) > 0.02)[0][-1]] - 0.1
    figures = step.measure()
    assert figures["settle_ms"] == pytest.approx(1e3 * expected, abs=0.2)
    assert figures["settled"] == 1
    assert figures["step_pa"] == pytest.approx(14.8, rel=1e-6)


def test_step_that_rings_on_reports_the_record(run_folder):
    write_step_run(run_folder, 14.8e-12, lambda time: 14.8e-12 * (1 + 0.2 * np.sin(2 * np.pi * F0 * time)) * (time > 0.1))
    figures = step.measure()
    assert figures["settled"] == 0
    assert figures["settle_ms"] == pytest.approx(1400, abs=0.6)


def write_startup_run(folder, slow="lp", end_offset=1e-3, bench="startup", start=0.0, stop=0.8):
    """A start-up record from start on; before it every output sits at a tenth of a nA off."""
    time = uneven_time(stop)
    quiescent = {"lp": 2e-12, "hp": -1e-12, "bp": 0.5e-12, "notch": 1e-12, "ap": 1.5e-12}
    write_wrdata(folder / f"{bench}_op.txt", {"vdd": 1.8, **quiescent, "iref": 150e-12})
    columns = {"time": time}
    since = np.clip(time - start, 0, None)
    for name, level in quiescent.items():
        amplitude, tau = (2e-9, 0.05) if name == slow else (1e-9, 0.03)
        columns[name] = np.where(time < start, level + 1e-10, level + amplitude * np.exp(-since / tau))
    columns["offset_bp"] = end_offset + 0.4 * np.exp(-since / 0.01)
    columns["offset_lp"] = 0.4 * np.exp(-since / 0.01)
    write_wrdata(folder / f"{bench}_tran.txt", columns)
    return time[0]


@pytest.mark.parametrize("slow", ["lp", "ap"])
def test_startup_takes_the_slowest_output(run_folder, slow):
    start = write_startup_run(run_folder, slow)
    figures = startup.measure()
    assert figures["settle_ms"] == pytest.approx(1e3 * (0.05 * np.log(2e-9 / 3e-12) - start), abs=0.05)
    assert figures["settled"] == 1 and figures["offsets_ok"] == 1


def test_startup_with_a_hung_integrator_reports_the_record(run_folder):
    write_startup_run(run_folder, end_offset=25e-3)
    figures = startup.measure()
    assert figures["settle_ms"] == pytest.approx(800, abs=0.01)
    assert figures["offsets_ok"] == 0
    assert figures["end_offset_bp_mv"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("slow", ["lp", "ap"])
def test_enable_counts_from_the_enable_edge(run_folder, slow):
    write_startup_run(run_folder, slow, bench="enable", start=enable.ENABLE_S, stop=enable.STOP_S)
    figures = enable.measure()
    assert figures["settle_ms"] == pytest.approx(1e3 * 0.05 * np.log(2e-9 / 3e-12), abs=0.6)
    assert figures["settled"] == 1 and figures["offsets_ok"] == 1


def test_enable_with_a_hung_integrator_reports_the_record(run_folder):
    write_startup_run(run_folder, end_offset=25e-3, bench="enable", start=enable.ENABLE_S, stop=enable.STOP_S)
    figures = enable.measure()
    assert figures["settle_ms"] == pytest.approx(1e3 * (enable.STOP_S - enable.ENABLE_S), abs=0.01)
    assert figures["offsets_ok"] == 0


def test_enable_fails_on_a_record_cut_short(run_folder):
    write_startup_run(run_folder, bench="enable", start=enable.ENABLE_S, stop=0.4)
    with pytest.raises(MeasureError):
        enable.measure()


def test_post_prints_each_figure_once(tmp_path):
    write_step_run(tmp_path, 14.8e-12, lambda time: 14.8e-12 * low_pass_step(time, 0.1005))
    done = run_post("measure.step", tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert sorted(names) == ["settle_ms", "settled", "step_pa"]


@pytest.mark.parametrize("damage", ["missing", "cut", "garbled"])
def test_post_fails_on_a_damaged_record(tmp_path, damage):
    write_step_run(tmp_path, 14.8e-12, lambda time: 14.8e-12 * low_pass_step(time, 0.1005))
    record = tmp_path / "step_tran.txt"
    text = record.read_text()
    if damage == "missing":
        record.unlink()
    elif damage == "cut":
        record.write_text(text[: len(text) // 2 - 7])
    else:
        lines = text.split("\n")
        lines[100] = lines[100].replace("e-", "x-", 1)
        record.write_text("\n".join(lines))
    done = run_post("measure.step", tmp_path)
    assert done.returncode != 0
    assert "settle_ms" not in done.stdout
    assert "measurement failed" in done.stderr


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_twotone_post_fails_on_a_damaged_record(tmp_path, damage):
    write_twotone_run(tmp_path, 0.5, 0.8)
    record = tmp_path / "twotone_tran.txt"
    lines = record.read_text().split("\n")
    if damage == "missing":
        record.unlink()
    elif damage == "garbled":
        lines[200] = lines[200].replace("e-", "x-", 1)
        record.write_text("\n".join(lines))
    else:
        # a transient that stopped at 1.5 s leaves no whole window
        stop = next(number for number, line in enumerate(lines[1:], start=1) if float(line.split()[0]) > 1.5)
        record.write_text("\n".join(lines[:stop]) + "\n")
    done = run_post("measure.twotone", tmp_path)
    assert done.returncode != 0
    assert "imd2_pct" not in done.stdout and "imd3_pct" not in done.stdout
    assert "measurement failed" in done.stderr


def test_post_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "measure.twotone"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


def test_twotone_needs_the_noise_summary(run_folder):
    write_twotone_run(run_folder, 0.5, 0.8)
    (run_folder / "twotone_summary.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        twotone.measure()
