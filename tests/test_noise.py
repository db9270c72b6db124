import numpy as np
import pytest

from measure import MeasureError
from measure.noise import integrated_rms

SWEEP = np.logspace(np.log10(0.5), np.log10(50), 201)


def test_white_density():
    assert integrated_rms(SWEEP, np.full_like(SWEEP, 2e-9), 0.5, 50) == pytest.approx(2e-9 * np.sqrt(49.5), rel=1e-9)


def test_flicker_density():
    # 1/f power gives k*ln(100) over two decades
    assert integrated_rms(SWEEP, np.sqrt(4e-18 / SWEEP), 0.5, 50) == pytest.approx(np.sqrt(4e-18 * np.log(100)), rel=1e-3)


def test_band_inside_a_wider_sweep():
    wide = np.logspace(-1, 3, 401)
    density = np.where(wide < 10, 1e-9, 2e-9)
    expected = np.sqrt(1e-18 * 9.5 + 4e-18 * 40)
    assert integrated_rms(wide, density, 0.5, 50) == pytest.approx(expected, rel=0.02)


def test_sweep_must_cover_the_band():
    with pytest.raises(MeasureError, match="cover"):
        integrated_rms(SWEEP[SWEEP < 40], np.full(np.count_nonzero(SWEEP < 40), 1e-9), 0.5, 50)
    with pytest.raises(MeasureError, match="cover"):
        integrated_rms(SWEEP[SWEEP > 1], np.full(np.count_nonzero(SWEEP > 1), 1e-9), 0.5, 50)
