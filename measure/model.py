"""The model bench: block benches at the corner set the model's parameters, and its f0 meets the transistors'."""

import sys
from pathlib import Path

from . import MeasureError, icarus, model_params, records, spice
from .report import run

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "bench" / "model"
FILTER_AC = ROOT / "bench" / "ac.sp"

PARAMS_FILE = "model_params.txt"
# the corner's reference current, which sets the two-tone levels of make model
CORNER_FILE = "model_corner.txt"


def block_figures(folder, header, netlist, vdd):
    """What the four block benches print, and the compressor's sweep."""
    runs = {}
    wanted = {
        "slopes": ["iref_a"],
        "bias": ["unit_n0", "unit_p0", "unit_kn0", "unit_kp0", "unit_n1", "unit_p1"],
        "integrator": ["leak_a", "fu_hz", "fu_node_hz", *model_params.HELD_STATES_V],
        "summer": ["k_summer", "lp_weight", "summer_gain", "lp_phase_deg"],
    }
    for name, figures in wanted.items():
        printed = spice.run(BLOCKS / f"{name}.sp", folder, name, header, netlist, vdd)
        runs[name] = spice.need(printed, figures, name)
    sweep = records.read_columns(folder / "slopes_dc.txt", ["iin", "x", "iout"], min_rows=12)
    runs["slopes"].update(iin=sweep["iin"], x=sweep["x"], iout=sweep["iout"], iref=runs["slopes"]["iref_a"])
    return runs


def write_params(path, params):
    path.write_text("".join(f"{name} = {value:.12g}\n" for name, value in params.items()))


def read_params(path):
    """The parameters that a model bench wrote, for later runs of the same model."""
    values = spice.figures(Path(path).read_text(), str(path))
    if not values:
        raise MeasureError(f"{path}: no parameters")
    return values


def model_response(params, folder):
    """The model's f0 and Q at code 2, RANGE=0 and RANGE=1, from its step ring-down."""
    program = icarus.compile_model(params, folder / "model.vvp")
    low = spice.need(icarus.run_model(program, {"mode": "step", "range": 0, "code": 2}, folder), ["f0_hz", "q"], "model")
    high = spice.need(icarus.run_model(program, {"mode": "step", "range": 1, "code": 2}, folder), ["f0_hz", "q"], "model")
    return {"f0_hz": low["f0_hz"], "q": low["q"], "range_ratio": high["f0_hz"] / low["f0_hz"]}


def measure():
    header, netlist, folder, vdd = spice.signoff_inputs()
    blocks = block_figures(folder, header, netlist, vdd)
    params = model_params.parameters(**blocks)
    write_params(folder / PARAMS_FILE, params)
    write_params(folder / CORNER_FILE, {"iref_a": blocks["slopes"]["iref_a"]})

    model = model_response(params, folder)
    transistors = spice.need(spice.run(FILTER_AC, folder, "filter_ac", header, netlist, vdd), ["f0_hz", "q", "f0_ratio"], "filter_ac")
    if not transistors["f0_hz"] > 0:
        raise MeasureError(f"transistor f0 is {transistors['f0_hz']} Hz")

    return {
        "f0_error_pct": 100 * abs(model["f0_hz"] - transistors["f0_hz"]) / transistors["f0_hz"],
        "model_f0_hz": model["f0_hz"],
        "model_q": model["q"],
        "model_range_ratio": model["range_ratio"],
        "transistor_f0_hz": transistors["f0_hz"],
        "transistor_q": transistors["q"],
        "transistor_range_ratio": transistors["f0_ratio"],
        "utn_mv": 1e3 * params["UTN"],
        "utp_mv": 1e3 * params["UTP"],
        "ilim_na": 1e9 * params["ILIM"],
        "i0_pa": 1e12 * params["I0"],
        "k_summer": params["K_UNIT"] * (model_params.BENCH_CODE + 1),
        "leak_fa": 1e15 * params["ILEAK_BP"],
    }


if __name__ == "__main__":
    sys.exit(run(measure))
