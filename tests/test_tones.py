import numpy as np
import pytest

from conftest import uneven_time
from measure import MeasureError
from measure.tones import amplitudes, frequency_from_crossings, imd2_percent, imd3_percent, phasors, rms_of_tones


def two_tone_output(time, lower_pct, upper_pct):
    """11 and 12 Hz tones of 130 and 120 pA with third-order products at 10 and 13 Hz, on an offset."""
    mean = 125e-12
    signal = 4e-12 + 130e-12 * np.sin(2 * np.pi * 11 * time + 0.3) + 120e-12 * np.cos(2 * np.pi * 12 * time)
    signal += lower_pct / 100 * mean * np.sin(2 * np.pi * 10 * time + 1.0)
    signal += upper_pct / 100 * mean * np.sin(2 * np.pi * 13 * time - 2.0)
    return signal


@pytest.mark.parametrize("lower_pct, upper_pct", [(0.5, 0.8), (0.8, 0.5)])
def test_imd3_takes_the_worse_product(lower_pct, upper_pct):
    time = uneven_time(2.0)
    lower, low, high, upper = amplitudes(time, two_tone_output(time, lower_pct, upper_pct), [10, 11, 12, 13], 1.0, 2.0)
    assert low == pytest.approx(130e-12, rel=1e-4)
    assert high == pytest.approx(120e-12, rel=1e-4)
    assert lower / 125e-12 == pytest.approx(lower_pct / 100, rel=1e-3)
    assert upper / 125e-12 == pytest.approx(upper_pct / 100, rel=1e-3)
    assert imd3_percent(lower, low, high, upper) == pytest.approx(0.8, rel=1e-3)


def test_imd3_orders():
    assert imd3_percent(1.0, 100.0, 100.0, 2.0) == pytest.approx(2.0)
    assert imd3_percent(2.0, 100.0, 100.0, 1.0) == pytest.approx(2.0)
    assert imd3_percent(1.0, 150.0, 50.0, 0.5) == pytest.approx(1.0)


def test_imd2_orders():
    assert imd2_percent(1.0, 100.0, 100.0, 2.0) == pytest.approx(2.0)
    assert imd2_percent(2.0, 100.0, 100.0, 1.0) == pytest.approx(2.0)
    assert imd2_percent(1.0, 150.0, 50.0, 0.5) == pytest.approx(1.0)


def test_phase_and_sign():
    time = uneven_time(1.2)
    signal = 3.0 * np.cos(2 * np.pi * 13 * time + 0.5)
    forward, = phasors(time, signal, [13], 0.2, 1.2)
    backward, = phasors(time, -signal, [13], 0.2, 1.2)
    assert abs(forward) == pytest.approx(3.0, rel=1e-5)
    assert np.angle(forward) == pytest.approx(0.5, abs=1e-4)
    assert backward == pytest.approx(-forward, rel=1e-6)


def test_rms_of_two_tones():
    assert rms_of_tones(150e-12, 150e-12) == pytest.approx(150e-12)
    assert rms_of_tones(3.0, 4.0) == pytest.approx(5.0 / np.sqrt(2))


def test_window_needs_whole_periods():
    time = uneven_time(2.0)
    signal = two_tone_output(time, 0.5, 0.8)
    with pytest.raises(MeasureError, match="whole number"):
        amplitudes(time, signal, [10, 11, 12, 13], 1.0, 1.95)
    with pytest.raises(MeasureError, match="outside the record"):
        amplitudes(time, signal, [10, 11, 12, 13], 1.5, 2.5)


def test_frequency_from_crossings():
    time = uneven_time(2.0)
    assert frequency_from_crossings(time, 1e-10 * np.sin(2 * np.pi * 11.7312 * time), 1.0) == pytest.approx(11.7312, rel=1e-6)
    with pytest.raises(MeasureError, match="crossings"):
        frequency_from_crossings(time, np.ones_like(time), 1.0)
