import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

from conftest import CASES, ROOT, uneven_time, write_wrdata
from measure import MeasureError, curves

F0 = {"ss_cold": 11.4, "tt": 12.7, "ff_hot": 13.0}
Q = 1.96
# f0 per ampere of iref at RANGE=0, and the range's ratio
SLOPE, RATIO = 12.7 / 150e-12, 9.8
CONDITIONS = {
    "tt": "* run at tt, 1.8 V, 27 C",
    "ss_cold": "* run at ss, 1.62 V, 0 C, res high, cap high",
    "ff_hot": "* run at ff, 1.98 V, 70 C, res low, cap low",
}
NOISE_DENSITY = 40e-15


def biquad(frequency, f0, q):
    """The five outputs of an ideal biquad over its input, at s = j*2*pi*f."""
    s, w0 = 2j * np.pi * np.asarray(frequency), 2 * np.pi * f0
    den = s * s + (w0 / q) * s + w0 * w0
    return {
        "lp": w0 * w0 / den,
        "hp": s * s / den,
        "bp": (w0 / q) * s / den,
        "notch": (s * s + w0 * w0) / den,
        "ap": (s * s - (w0 / q) * s + w0 * w0) / den,
    }


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(CONDITIONS[corner] + "\n.end\n")
    return folder


def write_run(run):
    """A signoff sim run folder of the three curve benches, from ideal biquads."""
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "rutin_integrator.spice").write_text("* rutin_integrator, extracted by Magic\n")
    (run / "netlists" / "rutin_bias.schematic.spice").write_text("* rutin_bias\n")

    sweep = np.logspace(np.log10(0.5), np.log10(500), 1351)
    for corner, f0 in F0.items():
        folder = corner_folder(run, "curve_ac", corner)
        outputs = biquad(sweep, f0, Q)
        columns = {"frequency": sweep} | {name: np.abs(gain) for name, gain in outputs.items()}
        # ngspice's cph is continuous already; a wrapped phase checks the unwrapping too
        columns["ap_deg"] = np.degrees(np.angle(outputs["ap"]))
        write_wrdata(folder / "curve_ac.txt", columns)
        noise = np.logspace(np.log10(0.5), np.log10(50), 101)
        write_wrdata(folder / "curve_noise.txt", {"frequency": noise, "bp": np.full_like(noise, NOISE_DENSITY)})

    folder = corner_folder(run, "curve_tune", "tt")
    for code in curves.CODES:
        bp = np.abs(biquad(sweep, 12.7, 6 / (code + 1))["bp"])
        write_wrdata(folder / f"curve_code_{code}.txt", {"frequency": sweep, "bp": bp, "code": code})
    wide = np.logspace(np.log10(0.5), np.log10(5000), 1601)
    for level in curves.RANGES:
        for point in curves.IREF_PA:
            f0 = SLOPE * point * 1e-12 * RATIO**level
            bp = np.abs(biquad(wide, f0, Q)["bp"])
            write_wrdata(folder / f"curve_iref_r{level}_{point}p.txt", {"frequency": wide, "bp": bp, "iref": point * 1e-12, "range": level})

    folder = corner_folder(run, "startup", "tt")
    quiescent = {"lp": 2e-12, "hp": -1e-12, "bp": 0.5e-12, "notch": 1e-12, "ap": 1.5e-12}
    write_wrdata(folder / "startup_op.txt", {"vdd": 1.8, **quiescent, "iref": 150e-12})
    time = uneven_time(0.8)
    columns = {"time": time}
    for name, level in quiescent.items():
        columns[name] = level + 2e-9 * np.exp(-time / 0.03)
    columns["offset_bp"] = 0.4 * np.exp(-time / 0.01)
    columns["offset_lp"] = 0.4 * np.exp(-time / 0.01)
    write_wrdata(folder / "startup_tran.txt", columns)
    return run


@pytest.fixture
def run(tmp_path):
    return write_run(tmp_path / "run")


def test_f0_follows_iref_at_both_ranges(run):
    found = curves.tuning(curves.Run(run))
    for level in curves.RANGES:
        current, f0 = found[level]
        assert current == pytest.approx(np.array(curves.IREF_PA) * 1e-12)
        assert f0 == pytest.approx(SLOPE * current * RATIO**level, rel=1e-3)


def test_q_per_code(run):
    codes, q = curves.q_per_code(curves.Run(run))
    assert list(codes) == list(range(8))
    assert q == pytest.approx(curves.nominal_q(codes), rel=3e-3)
    assert curves.nominal_q(2) == pytest.approx(2.0)


def test_curves_data(run):
    data = curves.gather(curves.Run(run))
    assert sorted(data) == sorted(curves.DRAW)
    for corner, sweep in data["bandpass_corners"]["sweeps"].items():
        assert sweep["fit"][0] == pytest.approx(F0[corner], rel=1e-3)
        assert sweep["fit"][1] == pytest.approx(Q, rel=3e-3)
    phase, frequency = data["allpass_phase"]["phase"], data["allpass_phase"]["sweep"]["frequency"]
    assert np.all(np.diff(phase) <= 1e-9)
    assert np.interp(np.log(F0["tt"]), np.log(frequency), phase) == pytest.approx(-180, abs=0.5)
    assert phase[-1] == pytest.approx(-360, abs=5)
    assert data["noise"]["rms"] == pytest.approx(NOISE_DENSITY * np.sqrt(49.5), rel=1e-6)
    assert data["startup"]["settle"] == pytest.approx(0.03 * np.log(2e-9 / 3e-12), abs=2e-3)
    assert data["outputs"]["caption"].endswith("tt (tt process, 1.8 V, 27 C); integrator extracted, other blocks schematic")
    assert "ss_cold (ss process, 1.62 V, 0 C, passives high)" in data["bandpass_corners"]["caption"]


def test_plot_writes_small_pngs_with_captions(run, tmp_path, capsys):
    out = tmp_path / "doc"
    assert curves.main(["plot", "--runs", str(run), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    written = sorted(out.glob("datasheet_*.png"))
    assert [path.name for path in written] == sorted(f"datasheet_{name}.png" for name in curves.DRAW)
    assert len(printed) == len(written)
    assert all("integrator extracted, other blocks schematic" in line for line in printed)
    for path in written:
        width, height = Image.open(path).size
        assert width <= 640 and height <= 420
        assert path.stat().st_size < 60_000


def test_captions_say_when_nothing_is_extracted(run):
    (run / "netlists" / "rutin_integrator.spice").write_text("* rutin_integrator\n")
    assert curves.Run(run).netlist() == "all blocks schematic"


def damage(run, how):
    code = run / "spec" / "curve_tune" / "tt" / "curve_code_3.txt"
    ac = run / "spec" / "curve_ac" / "tt" / "curve_ac.txt"
    if how == "missing":
        code.unlink()
        return "curve_code_3.txt: no such file"
    if how == "garbled":
        lines = ac.read_text().split("\n")
        lines[300] = lines[300].replace("e-", "x-", 1)
        ac.write_text("\n".join(lines))
        return "not a number"
    if how == "cut":
        text = ac.read_text()
        ac.write_text(text[: len(text) // 2 - 7])
        return "cut short"
    if how == "narrow":
        lines = ac.read_text().split("\n")
        ac.write_text("\n".join(lines[:900]) + "\n")
        return "does not cover"
    if how == "wrong_current":
        path = run / "spec" / "curve_tune" / "tt" / "curve_iref_r1_140p.txt"
        path.write_text(path.read_text().replace("1.4000000000e-10", "1.5000000000e-10"))
        return "not 140 pA"
    if how == "no_corner":
        for path in (run / "spec" / "curve_ac" / "ff_hot").iterdir():
            path.unlink()
        (run / "spec" / "curve_ac" / "ff_hot").rmdir()
        return "not run at ff_hot"
    if how == "no_netlists":
        for path in (run / "netlists").iterdir():
            path.unlink()
        return "no netlists"
    raise ValueError(how)


@pytest.mark.parametrize("how", ["missing", "garbled", "cut", "narrow", "wrong_current", "no_corner", "no_netlists"])
def test_plot_fails_on_a_damaged_run_and_draws_nothing(run, tmp_path, capsys, how):
    reason = damage(run, how)
    out = tmp_path / "doc"
    assert curves.main(["plot", "--runs", str(run), "--out", str(out)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "curves failed" in printed.err and reason in printed.err
    assert not out.exists() or not list(out.glob("*.png"))


def test_plot_needs_a_run_folder(tmp_path, capsys):
    assert curves.main(["plot", "--runs", str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
    assert "not a signoff sim run" in capsys.readouterr().err


def test_level_tables_are_read_by_corner_in_order_of_level():
    table = curves.read_levels(CASES / "levels_model.csv")
    assert sorted(table) == ["ff_hot", "ss_cold", "tt"]
    m, imd3, snr = table["tt"]
    assert np.all(np.diff(m) > 0)
    assert imd3 == pytest.approx(2.2 * m**2, abs=1e-4)
    assert snr == pytest.approx(45.8 + 20 * np.log10(m / 0.47), abs=0.01)


def test_levels_draws_points_and_lines(tmp_path):
    out = tmp_path / "datasheet_levels.png"
    command = [sys.executable, "-m", "measure.curves", "levels", "--transistors", str(CASES / "levels_transistors.csv"),
               "--model", str(CASES / "levels_model.csv"), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"{out}: IMD3 and SNR against level at ss_cold, tt, ff_hot")
    assert Image.open(out).size == (640, 420)
    assert out.stat().st_size < 60_000


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("imd3_pct", "imd3"), "header"),
    (lambda text: text.replace("tt,0.47,", "tt,0.4x7,"), "not a number"),
    (lambda text: text.replace("tt,0.47,", "tt,"), "5 fields"),
    (lambda text: text.replace("tt,0.47,", "tt,-0.47,"), "positive level"),
    (lambda text: text.replace("tt,0.6,", "tt,0.47,"), "repeats a level"),
    (lambda text: text.split("\n")[0] + "\n", "no rows"),
])
def test_levels_refuses_a_garbled_table(tmp_path, capsys, change, reason):
    table = tmp_path / "transistors.csv"
    table.write_text(change((CASES / "levels_transistors.csv").read_text()))
    out = tmp_path / "levels.png"
    assert curves.main(["levels", "--transistors", str(table), "--model", str(CASES / "levels_model.csv"), "--out", str(out)]) == 1
    assert reason in capsys.readouterr().err
    assert not out.exists()


def test_levels_needs_both_tables(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        curves.levels(CASES / "levels_transistors.csv", tmp_path / "absent.csv", tmp_path / "levels.png")
