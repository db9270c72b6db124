import numpy as np
import pytest

from measure import MeasureError
from measure.response import bandpass


def biquad_bandpass(frequency, f0, q, gain=1.0):
    """|gain*(w0/Q)s/(s^2 + (w0/Q)s + w0^2)| at s = j*2*pi*f."""
    s, w0 = 2j * np.pi * frequency, 2 * np.pi * f0
    return np.abs(gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0))


SWEEP = np.logspace(0, np.log10(2000), 1652)


@pytest.mark.parametrize("f0, q", [(13.0, 2.0), (11.7, 3.0), (130.0, 1.2), (5.0, 2.0)])
def test_gives_back_f0_and_q(f0, q):
    found_f0, found_q, gain_db = bandpass(SWEEP, biquad_bandpass(SWEEP, f0, q))
    assert found_f0 == pytest.approx(f0, rel=5e-4)
    assert found_q == pytest.approx(q, rel=2e-3)
    assert gain_db == pytest.approx(0.0, abs=1e-3)


def test_gain_follows_scale():
    assert bandpass(SWEEP, biquad_bandpass(SWEEP, 13.0, 2.0, gain=2.0))[2] == pytest.approx(6.0206, abs=1e-3)
    assert bandpass(SWEEP, biquad_bandpass(SWEEP, 13.0, 2.0, gain=0.5))[2] == pytest.approx(-6.0206, abs=1e-3)


def test_peak_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="both sides"):
        bandpass(SWEEP[SWEEP < 14], biquad_bandpass(SWEEP[SWEEP < 14], 13.0, 2.0))
    with pytest.raises(MeasureError, match="both sides"):
        bandpass(SWEEP[SWEEP > 12], biquad_bandpass(SWEEP[SWEEP > 12], 13.0, 2.0))


def test_dead_output_fails():
    with pytest.raises(MeasureError, match="magnitude"):
        bandpass(SWEEP, np.zeros_like(SWEEP))
