import numpy as np
import pytest

from conftest import uneven_time
from measure import MeasureError
from measure.settling import settling_time, worst_settling_time


def bumps(time, first, second):
    """1.0 with a bump of height first at 0.1 s and one of height second at 0.3 s, each 20 ms wide."""
    return 1.0 + first * np.exp(-(((time - 0.1) / 0.01) ** 2)) + second * np.exp(-(((time - 0.3) / 0.01) ** 2))


def exit_time(centre, height, band):
    return centre + 0.01 * np.sqrt(np.log(abs(height) / band))


@pytest.mark.parametrize("first, second", [(0.10, 0.05), (0.05, 0.10), (-0.10, 0.05), (0.10, -0.05)])
def test_last_exit_counts_not_the_largest(first, second):
    time = np.linspace(0, 1, 200001)
    assert settling_time(time, bumps(time, first, second), 1.0, 0.02, 0.0) == pytest.approx(exit_time(0.3, second, 0.02), abs=1e-5)


def test_from_the_start_given():
    time = np.linspace(0, 1, 200001)
    assert settling_time(time, bumps(time, 0.1, 0.05), 1.0, 0.02, 0.05) == pytest.approx(exit_time(0.3, 0.05, 0.02) - 0.05, abs=1e-5)
    assert settling_time(time, bumps(time, 0.1, 0.0), 1.0, 0.02, 0.5) == 0.0


def test_reference_is_given_not_taken_from_the_end():
    time = uneven_time(1.0)
    signal = 1.0 + 0.05 * time
    assert settling_time(time, signal, 1.0, 0.02, 0.0) is None
    assert settling_time(time, signal, 1.05, 0.02, 0.0) == pytest.approx(0.6, abs=1e-9)


def test_never_settling_is_no_small_number():
    time = uneven_time(1.0)
    assert settling_time(time, np.sin(2 * np.pi * 5 * time), 0.0, 0.02, 0.0) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_several_in_both_orders(order):
    time = np.linspace(0, 1, 200001)
    signals = [bumps(time, 0.1, 0.0), bumps(time, 0.0, 0.05)]
    signals = [signals[index] for index in order]
    assert worst_settling_time(time, signals, [1.0, 1.0], 0.02, 0.0) == pytest.approx(exit_time(0.3, 0.05, 0.02), abs=1e-5)
    signals[order.index(0)] = signals[order.index(0)] + 0.1
    assert worst_settling_time(time, signals, [1.0, 1.0], 0.02, 0.0) is None


def test_bad_band_or_start_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        settling_time(time, time, 1.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time, time, 1.0, 0.1, 2.0)
