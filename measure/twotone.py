"""IMD3 and signal-to-noise ratio of the band-pass output at full scale."""

import sys

import numpy as np

from . import MeasureError, noise, records, tones
from .report import run

TONES_HZ = (11.0, 12.0)
PRODUCTS_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
WINDOW_S = (1.0, 2.0)
NOISE_BAND_HZ = (0.5, 50.0)

# stop time of the deck's transient
STOP_S = 2.0


def measure():
    spectrum = records.read_columns(records.bench_file("twotone_noise.txt"), ["onoise", "rsense"], scale="frequency")
    sense = spectrum["rsense"]
    if np.any(sense <= 0) or np.ptp(sense) > 0:
        raise MeasureError("the sense resistance must be one positive value")
    noise_rms = noise.integrated_rms(spectrum["frequency"], spectrum["onoise"], *NOISE_BAND_HZ) / sense[0]

    record = records.read_columns(records.bench_file("twotone_tran.txt"), ["bp"], scale="time", until=STOP_S)
    lower, low, high, upper = tones.amplitudes(record["time"], record["bp"], [PRODUCTS_HZ[0], *TONES_HZ, PRODUCTS_HZ[1]], *WINDOW_S)
    signal_rms = tones.rms_of_tones(low, high)
    if noise_rms <= 0:
        raise MeasureError("the integrated output noise is zero")

    return {
        "imd3_pct": tones.imd3_percent(lower, low, high, upper),
        "sig_pa": 1e12 * signal_rms,
        "noise_pa": 1e12 * noise_rms,
        "snr_db": 20 * np.log10(signal_rms / noise_rms),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
