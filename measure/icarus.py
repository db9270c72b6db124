"""The SystemVerilog model in Icarus Verilog, compiled with one corner's parameters."""

import math
import subprocess
from pathlib import Path

from . import MeasureError
from .spice import figures as printed_figures

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
DRIVER = "rutin_filter_run"


def sources():
    """The model's files and its driver, without the self-checking testbench."""
    files = sorted(path for path in MODEL.glob("*.sv") if not path.stem.endswith("_tb"))
    if not any(path.stem == DRIVER for path in files):
        raise MeasureError(f"{MODEL}: no {DRIVER}.sv")
    # a package must be compiled before the modules that import it
    return sorted(files, key=lambda path: not path.stem.endswith("_pkg"))


def compile_model(params, output):
    """iverilog with each parameter set on the driver, which passes them to rutin_filter."""
    settings = []
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}")
        settings.append(f"-P{DRIVER}.{name}={value:.12g}")
    command = ["iverilog", "-g2012", "-s", DRIVER, "-o", str(output), *settings, *map(str, sources())]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("iverilog is not installed") from None
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:400]}")
    return Path(output)


def run_model(program, plusargs, folder):
    """vvp on a compiled model; its printed 'name = number' lines, or an error if it stopped."""
    command = ["vvp", "-n", str(Path(program).resolve()), *(f"+{name}={value}" for name, value in plusargs.items())]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("vvp is not installed") from None
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper():
        raise MeasureError(f"the model stopped: {log.strip()[-400:]}")
    return printed_figures(log, "model")
