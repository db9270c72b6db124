"""IMD3, IMD2 and signal-to-noise ratio of the band-pass output at full scale."""

import sys

import numpy as np

from . import MeasureError, noise, records, tones
from .report import run

TONES_HZ = (11.0, 12.0)
WINDOW_S = (1.0, 2.0)
NOISE_BAND_HZ = (0.5, 50.0)

# the bias block's instance in the bench
BIAS_BLOCK = "xdut.xbias"

# stop time of the deck's transient
STOP_S = 2.0


def figures(noise_file, tran_file, tones_hz, window_s, band_hz, stop_s, summary_file=None):
    """Output noise over band_hz, and the two tones with their products over window_s, from one run's records.

    summary_file, the noise summary by device over the same band, gives the bias block's share.
    """
    spectrum = records.read_columns(records.bench_file(noise_file), ["onoise", "rsense"], scale="frequency")
    sense = spectrum["rsense"]
    if np.any(sense <= 0) or np.ptp(sense) > 0:
        raise MeasureError("the sense resistance must be one positive value")
    noise_rms = noise.integrated_rms(spectrum["frequency"], spectrum["onoise"], *band_hz) / sense[0]

    f1, f2 = tones_hz
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"tones at {f1:g} and {f2:g} Hz put a product at zero or below")
    wanted = [2 * f1 - f2, f1, f2, 2 * f2 - f1, f2 - f1, f1 + f2]
    record = records.read_columns(records.bench_file(tran_file), ["bp"], scale="time", until=stop_s)
    lower, low, high, upper, difference, total = tones.amplitudes(record["time"], record["bp"], wanted, *window_s)
    signal_rms = tones.rms_of_tones(low, high)
    if noise_rms <= 0:
        raise MeasureError("the integrated output noise is zero")

    shares = {}
    if summary_file is not None:
        shares["bias_noise_pct"] = 100 * noise.share(records.read_text(records.bench_file(summary_file)), BIAS_BLOCK)

    return {
        "imd3_pct": tones.imd3_percent(lower, low, high, upper),
        "imd2_pct": tones.imd2_percent(difference, low, high, total),
        "sig_pa": 1e12 * signal_rms,
        "noise_pa": 1e12 * noise_rms,
        "snr_db": 20 * np.log10(signal_rms / noise_rms),
        **shares,
    }


def measure():
    return figures("twotone_noise.txt", "twotone_tran.txt", TONES_HZ, WINDOW_S, NOISE_BAND_HZ, STOP_S, "twotone_summary.txt")


if __name__ == "__main__":
    sys.exit(run(measure))
