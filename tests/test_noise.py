import numpy as np
import pytest

from conftest import noise_summary
from measure import MeasureError
from measure.noise import integrated_rms, share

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


def test_share_of_a_block():
    summary = noise_summary({"xdut.xbias.xq": 3e-7, "xdut.xbias.xrbp": 1e-7, "xdut.xsum.xkn": 4e-7, "xdut.xbiasx.xa": 2e-7})
    assert share(summary, "xdut.xbias") == pytest.approx(10 / 30.01, rel=1e-9)
    assert share(summary, "xdut.xsum.") == pytest.approx(16 / 30.01, rel=1e-9)


def test_share_needs_every_part_of_the_total():
    summary = noise_summary({"xdut.xbias.xq": 3e-7, "xdut.xsum.xkn": 4e-7})
    short = summary.replace("onoise_total = 5.0", "onoise_total = 6.0")
    with pytest.raises(MeasureError, match="add up"):
        share(short, "xdut.xbias")


@pytest.mark.parametrize("cut", ["onoise_total = ", "onoise_total = 5.0000000000e-07\n", "garbled"])
def test_share_refuses_a_broken_summary(cut):
    summary = noise_summary({"xdut.xbias.xq": 3e-7, "xdut.xsum.xkn": 4e-7})
    broken = {"onoise_total = ": summary.replace("onoise_total = ", "onoise_total = nan#", 1),
              "onoise_total = 5.0000000000e-07\n": "\n".join(line for line in summary.splitlines() if not line.startswith("onoise_total =")),
              "garbled": summary + "onoise_total.m.xdut.xq\n"}[cut]
    with pytest.raises(MeasureError):
        share(broken, "xdut.xbias")


def test_share_of_a_block_with_no_devices():
    with pytest.raises(MeasureError, match="no noise"):
        share(noise_summary({"xdut.xsum.xkn": 4e-7}), "xdut.xbias")


def test_share_counts_resistors_inside_the_block():
    summary = noise_summary({"xdut.xsum.xkn": 4e-7}, {"rsrc": 1e-8, "r.xdut.xbias.rf": 3e-7})
    assert share(summary, "xdut.xbias") == pytest.approx(9 / 25.01, rel=1e-9)
