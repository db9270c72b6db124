import numpy as np
import pytest

from conftest import run_post, uneven_time, write_wrdata
from measure import MeasureError, twotone_sweep

LEVELS = {"010": 0.1, "020": 0.2, "030": 0.3, "047": 0.47, "060": 0.6, "080": 0.8, "100": 1.0, "120": 1.2, "140": 1.4}
NOISE_PA = 4e-13 * np.sqrt(49.5) / 1e6 * 1e12


def tones_pa(m):
    """Peaks of the 11 and 12 Hz tones at index m, unequal so that a swapped tone or level shows."""
    return 280 * m, 260 * m


def products_pct(m):
    """Worse third- and second-order products at index m, in percent of the mean tone."""
    return 0.1 + 2.0 * m * m, 1.5 - 0.8 * m


def write_sweep_run(folder, levels=LEVELS):
    """Every level's transient; the worse product alternates between its two frequencies from level to level."""
    frequency = np.logspace(np.log10(0.5), np.log10(50), 201)
    write_wrdata(folder / "twotone_sweep_noise.txt", {"frequency": frequency, "onoise": np.full_like(frequency, 4e-13), "rsense": 1e6})
    for number, (level, m) in enumerate(levels.items()):
        time = uneven_time(2.0, seed=number + 1)
        low, high = tones_pa(m)
        imd3, imd2 = products_pct(m)
        mean = 0.5 * (low + high)
        worse, other = (1.0, 0.6) if number % 2 else (0.6, 1.0)
        bp = low * np.sin(2 * np.pi * 11 * time) + high * np.sin(2 * np.pi * 12 * time + 1) + 3
        bp += imd3 / 100 * mean * (worse * np.sin(2 * np.pi * 10 * time + 0.2) + other * np.cos(2 * np.pi * 13 * time))
        bp += imd2 / 100 * mean * (other * np.sin(2 * np.pi * 1 * time + 0.7) + worse * np.cos(2 * np.pi * 23 * time - 0.4))
        write_wrdata(folder / f"twotone_sweep_tran_{level}.txt", {"time": time, "bp": 1e-12 * bp})


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_sweep_prints_every_level(tmp_path):
    write_sweep_run(tmp_path)
    done = run_post("measure.twotone_sweep", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    names = [f"{quantity}_m{level}_{unit}" for level in LEVELS for quantity, unit in [("imd3", "pct"), ("imd2", "pct"), ("sig", "pa"), ("snr", "db")]]
    assert sorted(figures) == sorted(names + ["noise_pa"])
    assert figures["noise_pa"] == pytest.approx(NOISE_PA, rel=1e-5)
    for level, m in LEVELS.items():
        signal = np.sqrt(np.sum(np.square(tones_pa(m))) / 2)
        imd3, imd2 = products_pct(m)
        assert figures[f"imd3_m{level}_pct"] == pytest.approx(imd3, rel=1e-4), level
        assert figures[f"imd2_m{level}_pct"] == pytest.approx(imd2, rel=1e-4), level
        assert figures[f"sig_m{level}_pa"] == pytest.approx(signal, rel=1e-4), level
        assert figures[f"snr_m{level}_db"] == pytest.approx(20 * np.log10(signal / NOISE_PA), abs=1e-3), level


def test_sweep_reads_the_files_of_its_own_levels(run_folder):
    write_sweep_run(run_folder, {"010": 0.1, "020": 0.2, "030": 0.3, "047": 0.47, "060": 0.6, "080": 0.8, "100": 1.2, "120": 1.0, "140": 1.4})
    figures = twotone_sweep.measure()
    assert figures["sig_m100_pa"] == pytest.approx(np.sqrt((336**2 + 312**2) / 2), rel=1e-4)
    assert figures["imd3_m120_pct"] == pytest.approx(products_pct(1.0)[0], rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_sweep_fails_on_a_damaged_level(tmp_path, damage):
    write_sweep_run(tmp_path)
    record = tmp_path / "twotone_sweep_tran_080.txt"
    lines = record.read_text().split("\n")
    if damage == "missing":
        record.unlink()
    elif damage == "garbled":
        lines[300] = lines[300].replace("e-", "x-", 1)
        record.write_text("\n".join(lines))
    else:
        # a transient that stopped at 1.5 s leaves no whole window
        stop = next(number for number, line in enumerate(lines[1:], start=1) if float(line.split()[0]) > 1.5)
        record.write_text("\n".join(lines[:stop]) + "\n")
    done = run_post("measure.twotone_sweep", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "measurement failed: 1 of 9 levels failed; m = 0.80: " in done.stderr
    assert "m = 0.47" not in done.stderr


def test_sweep_names_every_failed_level(run_folder):
    write_sweep_run(run_folder)
    (run_folder / "twotone_sweep_tran_100.txt").unlink()
    (run_folder / "twotone_sweep_tran_120.txt").unlink()
    with pytest.raises(MeasureError, match=r"2 of 9 levels failed; m = 1\.00: .*no such file; m = 1\.20: .*no such file"):
        twotone_sweep.measure()


def test_sweep_fails_once_without_its_noise(tmp_path):
    write_sweep_run(tmp_path)
    (tmp_path / "twotone_sweep_noise.txt").unlink()
    done = run_post("measure.twotone_sweep", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.count("no such file") == 1 and "levels failed" not in done.stderr
