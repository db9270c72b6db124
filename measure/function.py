"""Gain and phase of the five outputs at this run's f0, judged against its own Q."""

import sys

import numpy as np

from . import MeasureError, records, response, tones
from .report import run

OUTPUTS = ("lp", "hp", "bp", "notch", "ap")
SKIP_S = 1.0
MIN_PERIODS = 5
# the transient's tone must sit on the ac peak that this script finds
DRIVE_TOLERANCE = 0.01

TOLERANCE_DB = 1.5
NOTCH_DEPTH_DB = 20.0
AP_PHASE_TOLERANCE_DEG = 15.0


def passes(gain_db, phase_deg, q):
    """{output: whether it does its job at f0}."""
    q_db = 20 * np.log10(q)
    return {
        "lp": abs(gain_db["lp"] - q_db) <= TOLERANCE_DB,
        "hp": abs(gain_db["hp"] - q_db) <= TOLERANCE_DB,
        "bp": abs(gain_db["bp"]) <= TOLERANCE_DB,
        "notch": gain_db["notch"] <= gain_db["bp"] - NOTCH_DEPTH_DB,
        "ap": abs(gain_db["ap"]) <= TOLERANCE_DB and 180 - abs(phase_deg["ap"]) <= AP_PHASE_TOLERANCE_DEG,
    }

# stop time of the deck's transient
STOP_S = 2.0


def measure():
    sweep = records.read_columns(records.bench_file("function_ac.txt"), ["bp"], scale="frequency")
    f0, q, _ = response.bandpass(sweep["frequency"], sweep["bp"])

    record = records.read_columns(records.bench_file("function_tran.txt"), ["iin", *OUTPUTS], scale="time", until=STOP_S)
    time = record["time"]
    drive = tones.frequency_from_crossings(time, record["iin"], SKIP_S)
    if abs(drive / f0 - 1) > DRIVE_TOLERANCE:
        raise MeasureError(f"the tone is at {drive:.4g} Hz, but the ac peak is at {f0:.4g} Hz")
    periods = int(np.floor((time[-1] - SKIP_S) * drive))
    if periods < MIN_PERIODS:
        raise MeasureError(f"{periods} whole periods after {SKIP_S:g} s, at least {MIN_PERIODS} needed")
    window = (SKIP_S, SKIP_S + periods / drive)

    reference = tones.phasors(time, record["iin"], [drive], *window)[0]
    ratios = {name: tones.phasors(time, record[name], [drive], *window)[0] / reference for name in OUTPUTS}
    gain_db = {name: 20 * np.log10(abs(ratio)) for name, ratio in ratios.items()}
    phase_deg = {name: float(np.degrees(np.angle(ratio))) for name, ratio in ratios.items()}

    figures = {"f0_hz": f0, "q": q}
    figures |= {f"{name}_db": gain_db[name] for name in OUTPUTS}
    figures["ap_deg"] = phase_deg["ap"]
    figures["outputs_ok"] = sum(passes(gain_db, phase_deg, q).values())
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
