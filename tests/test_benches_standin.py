"""The bench decks and their post scripts, run through ngspice on the behavioural stand-in."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from conftest import CASES, ROOT
from measure import settling

# the start-up file that signoff gives ngspice on this kit
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TROUBLE = re.compile(r"(?im)^\s*(error|warning)\b|aborted|failed|transient op|timestep too small")


def on_standin(deck, filter_text=None):
    """The deck with the stand-in in place of the transistor filter, and the full scale found from anywhere."""
    text = (ROOT / "bench" / deck).read_text()
    standin = CASES / "standin_filter.spice"
    text, found = re.subn(r"(?m)^\.include \.\./circuit/rutin_filter\.spice$", f".include {standin}", text)
    assert found == 1, f"{deck} does not include the filter as expected"
    text = re.sub(r"(?m)^\.include fullscale\.inc$", f".include {ROOT / 'bench' / 'fullscale.inc'}", text)
    return text


def full_scale():
    """The declared two-tone input rms, in A."""
    text = (ROOT / "bench" / "fullscale.inc").read_text()
    match = re.search(r"(?m)^\.param fs_rms=([\d.]+)p$", text)
    assert match, "bench/fullscale.inc declares no fs_rms in pA"
    return float(match[1]) * 1e-12


def simulate(folder, text):
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def run_bench(bench, folder, change=None):
    """{figure: value} of a bench, each figure printed exactly once by the deck or its post script."""
    code, log = simulate(folder, (change or (lambda text: text))(on_standin(f"{bench}.sp")))
    assert code == 0, log[-2000:]
    assert not TROUBLE.search(log), TROUBLE.search(log)[0]
    printed = figures(log)
    post = {"twotone", "twotone_r1", "function", "step", "startup", "modeedge", "overload", "edgerate"}
    if bench in post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        done = subprocess.run([sys.executable, "-m", f"measure.{bench}"], cwd=ROOT, env=environment, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        for name, values in figures(done.stdout).items():
            printed.setdefault(name, []).extend(values)
    for name, values in printed.items():
        assert len(values) == 1, f"{name} printed {len(values)} times"
    assert abs(printed["offset_bp_mv"][0]) < 1 and abs(printed["offset_lp_mv"][0]) < 1
    return {name: values[0] for name, values in printed.items()}


def test_ac(tmp_path):
    found = run_bench("ac", tmp_path)
    assert found["f0_hz"] == pytest.approx(13, abs=0.5)
    assert found["q"] == pytest.approx(2, abs=0.1)
    assert found["f0_ratio"] == pytest.approx(10, abs=0.3)
    assert found["q_k1"] == pytest.approx(3, abs=0.15)
    assert found["q_k4"] == pytest.approx(1.2, abs=0.06)
    assert found["gain_db"] == pytest.approx(0, abs=0.5)
    assert found["q_r1"] == pytest.approx(2, abs=0.1)
    assert found["gain_r1_db"] == pytest.approx(0, abs=0.5)


def test_ac5(tmp_path):
    found = run_bench("ac5", tmp_path)
    assert found["f0_hz"] == pytest.approx(5, abs=0.2)
    assert found["q"] == pytest.approx(2, abs=0.1)


def test_twotone(tmp_path):
    # the stand-in's cubic term gives 0.33% at 150 pA, growing as the square of the level
    scale = full_scale() / 150e-12
    found = run_bench("twotone", tmp_path)
    assert found["imd3_pct"] == pytest.approx(0.33 * scale**2, rel=0.3)
    assert found["snr_db"] > 50
    assert found["sig_pa"] == pytest.approx(131 * scale, rel=0.05)


def test_twotone_r1(tmp_path):
    # the stand-in's I0 is ten times larger at range high and so is the deck's level, so IMD3 is as at range low
    scale = full_scale() / 150e-12
    found = run_bench("twotone_r1", tmp_path)
    assert found["f0_ratio"] == pytest.approx(10, rel=1e-4)
    assert (found["tone_low_hz"], found["tone_high_hz"]) == (110, 120)
    assert found["imd3_r1_pct"] == pytest.approx(0.33 * scale**2, rel=0.3)
    assert found["sig_r1_pa"] == pytest.approx(1310 * scale, rel=0.05)
    assert found["snr_r1_db"] > 40


def test_function(tmp_path):
    found = run_bench("function", tmp_path)
    assert found["outputs_ok"] == 5
    assert found["f0_hz"] == pytest.approx(13, abs=0.5)


def test_step(tmp_path):
    found = run_bench("step", tmp_path)
    assert found["settled"] == 1
    assert 100 < found["settle_ms"] < 300
    assert found["step_pa"] == pytest.approx(0.1 * full_scale() * 1e12, rel=0.03)


def test_startup(tmp_path):
    found = run_bench("startup", tmp_path)
    assert found["settled"] == 1 and found["offsets_ok"] == 1
    assert found["settle_ms"] < 500


def test_modeedge(tmp_path):
    # the stand-in's states rest at vq through every edge, so nothing leaves the band
    found = run_bench("modeedge", tmp_path)
    assert found["edges_settled"] == 5
    assert found["settle_worst_ms"] < 1


def test_power(tmp_path):
    # 4.5 nA of the stand-in's own and the 150 pA reference, both from 1.8 V
    assert run_bench("power", tmp_path)["power_nw"] == pytest.approx(1.8 * 4.65, rel=0.01)


def test_failed_operating_point_stops_the_run(tmp_path):
    # a node held by capacitors alone has no dc solution; ngspice's transient fallback would hide that
    text = on_standin("ac.sp").replace("xdut vdd 0 iin", "cfloat1 floating 0 1p\ncfloat2 floating vdd 1p\nxdut vdd 0 iin")
    code, log = simulate(tmp_path, text)
    assert "Transient op" not in log
    assert re.search(r"(?m)^Error: The operating point could not be simulated", log)
    assert "offset_bp_mv" not in figures(log)


def ideal_recovery_ms(drive, time, release, end, f0, q=2.0, band=0.02 * 150e-12):
    """Recovery of the slowest output of an ideal biquad, from release until end, in ms."""
    w0 = 2 * np.pi * f0
    den = [1, w0 / q, w0 * w0]
    numerators = [[w0 * w0], [1, 0, 0], [w0 / q, 0], [1, 0, w0 * w0], [1, -w0 / q, w0 * w0]]
    outputs = [signal.lsim((numerator, den), drive, time)[1] for numerator in numerators]
    part = (time >= release - 0.2) & (time < end)
    return 1e3 * settling.worst_settling_time(time[part], [output[part] for output in outputs], [0.0] * 5, band, release)


def test_overload(tmp_path):
    # a step and a burst of one full scale, where the stand-in's cubic is 0.4%, against an ideal biquad
    found = run_bench("overload", tmp_path, lambda text: text.replace(".param amp=100 burst=0 amp2=0 burst2=0", ".param amp=1 burst=0 amp2=1 burst2=1"))
    f0 = found["f0_hz"]
    assert f0 == pytest.approx(13, abs=0.1)
    level = 0.988 * full_scale()  # the rest of the drive goes to the 10 GOhm source
    time = np.arange(0, 1.8, 2e-5)
    step = np.interp(time, [0.010, 0.011, 0.161, 0.162], [0, 1, 1, 0], left=0, right=0)
    on2 = 0.762
    release2 = on2 + round(0.2 * f0) / f0
    burst = np.sin(2 * np.pi * f0 * (time - on2)) * ((time >= on2) & (time <= release2))
    assert found["recovery_step1_ms"] == pytest.approx(ideal_recovery_ms(level * step, time, 0.162, on2, f0), rel=0.01)
    assert found["recovery_burst1_ms"] == pytest.approx(ideal_recovery_ms(level * burst, time, release2, release2 + 0.6, f0), rel=0.01)
    assert found["recovery_ms"] == max(found["recovery_step1_ms"], found["recovery_burst1_ms"])
    assert found["vbn_move_mv"] < 1e-6 and found["supply_settle_ms"] == 0
    assert found["guard_stopped"] == 0


def test_edgerate(tmp_path):
    # the stand-in's states rest at vq through every edge, so nothing leaves the band
    found = run_bench("edgerate", tmp_path, lambda text: text.replace(".param edge_pin=0", ".param edge_pin=1").replace(".param edges=2", ".param edges=8"))
    assert found["edges_settled"] == 8
    assert [found[f"settle_{ramp}_ms"] < 1 for ramp in ("1ms", "10ms", "100us", "1us")] == [True] * 4
    assert found["settle_k3_10ms_ms"] < 1 and found["settle_k2_1us_ms"] < 1


def test_edgerate_at_power_up(tmp_path):
    found = run_bench("edgerate", tmp_path, lambda text: text.replace(".param powerup=0", ".param powerup=1").replace(".param edges=2", ".param edges=1"))
    assert found["edges_settled"] == 1
    assert found["settle_r1_1ms_ms"] < 1
