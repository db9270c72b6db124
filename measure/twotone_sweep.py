"""IMD3, IMD2, signal and SNR of the band-pass at each two-tone level, as a modulation index over I0."""

import sys

from . import MeasureError, records, twotone
from .report import run

# two-tone rms over I0 in hundredths, as the deck's loop names its files
LEVELS = ("010", "020", "030", "047", "060", "080", "100", "120", "140")

NOISE_FILE = "twotone_sweep_noise.txt"


def tran_file(level):
    return f"twotone_sweep_tran_{level}.txt"


def measure():
    # every level shares the noise record, so its faults are reported once, not for each level
    records.read_columns(records.bench_file(NOISE_FILE), ["onoise", "rsense"], scale="frequency")
    found, failed = {}, []
    for level in LEVELS:
        try:
            found[level] = twotone.figures(NOISE_FILE, tran_file(level), twotone.TONES_HZ, twotone.WINDOW_S, twotone.NOISE_BAND_HZ, twotone.STOP_S)
        except MeasureError as error:
            failed.append(f"m = {int(level) / 100:.2f}: {error}")
    if failed:
        raise MeasureError(f"{len(failed)} of {len(LEVELS)} levels failed; " + "; ".join(failed))

    figures = {}
    for level, each in found.items():
        for name in ("imd3_pct", "imd2_pct", "sig_pa", "snr_db"):
            quantity, unit = name.rsplit("_", 1)
            figures[f"{quantity}_m{level}_{unit}"] = each[name]
    figures["noise_pa"] = found[LEVELS[0]]["noise_pa"]
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
