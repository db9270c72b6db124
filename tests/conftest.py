import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_wrdata(path, columns):
    """Write {name: values} as ngspice's wrdata does with wr_vecnames and wr_singlescale; the first is the scale."""
    names = list(columns)
    table = np.column_stack([np.broadcast_to(np.asarray(columns[name], float), np.shape(columns[names[0]])) for name in names])
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) + " " for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_summary(devices, resistors=None):
    """A noise2 plot as 'print all' writes it, each device's total over the band, with parts and input-referred lines."""
    resistors = resistors or {"rsrc": 1e-8}
    power = sum(value**2 for value in devices.values()) + sum(value**2 for value in resistors.values())
    lines = [f"inoise_total = {np.sqrt(power) / 5:.10e}", f"onoise_total = {np.sqrt(power):.10e}"]
    for path, value in devices.items():
        kind = "pfet" if path.endswith("p") else "nfet"
        lines.append(f"onoise_total.m.{path}.msky130_fd_pr__{kind}_01v8 = {value:.10e}")
        lines.append(f"onoise_total.m.{path}.msky130_fd_pr__{kind}_01v8.id = {0.9 * value:.10e}")
        lines.append(f"onoise_total.m.{path}.msky130_fd_pr__{kind}_01v8.1overf = {0.4 * value:.10e}")
    for name, value in resistors.items():
        lines += [f"onoise_total_{name} = {value:.10e}", f"onoise_total_{name}_thermal = {value:.10e}", f"onoise_total_{name}_1overf = 0.0000000000e+00"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder as signoff gives it to a post script."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def uneven_time(stop, seed=1, shortest=0.05e-3, longest=0.5e-3):
    """Time points with the uneven steps of an ngspice transient, from 0 to stop."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def run_post(module, folder):
    """A post script run as signoff runs it, in the project's root with the run folder in $SIGNOFF_DIR."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)



def damage_record(record, damage, short_after=None):
    """A wrdata record as a failed run leaves it: missing, cut in a line, garbled, or short (stopped after short_after s)."""
    text = record.read_text()
    lines = text.split("\n")
    if damage == "missing":
        record.unlink()
    elif damage == "cut":
        record.write_text(text[: len(text) // 2 - 7])
    elif damage == "garbled":
        lines[100] = lines[100].replace("e-", "x-", 1)
        record.write_text("\n".join(lines))
    elif damage == "short":
        stop = next(number for number, line in enumerate(lines[1:], start=1) if float(line.split()[0]) > short_after)
        record.write_text("\n".join(lines[:stop]) + "\n")
    else:
        raise ValueError(f"no damage {damage}")


def assert_post_fails(module, folder, figure):
    """The post exits non-zero with its reason, and prints no figure named like figure."""
    done = run_post(module, folder)
    assert done.returncode != 0
    assert figure not in done.stdout
    assert "measurement failed" in done.stderr
