import math

import numpy as np
import pytest

from measure import MeasureError, model_params, spice
from measure.model import read_params

I0 = 150e-12


def law_x(i, ut, i0, ilim):
    return ut * (np.log(i / i0) + (i - i0) / ilim)


def compressor_sweep(utn, utp, ilim, i0, x0):
    """iin against node voltage for a compressor of two units a half, as the slopes bench sweeps it."""
    x = np.linspace(-0.1, 0.1, 41) + x0
    iin = 2 * model_params.sinh_cell(x - x0, utn, utp, i0, ilim)
    return iin, x


def test_unit_current_inverts_the_law():
    currents = np.geomspace(1e-13, 5e-9, 30)
    for ut, ilim in [(0.034, 20e-9), (0.040, 1e-6)]:
        x = law_x(currents, ut, I0, ilim)
        assert np.allclose(model_params.unit_current(x, ut, I0, ilim), currents, rtol=1e-9)


def test_law_fit_recovers_known_slopes_in_both_orders():
    for utn, utp in [(0.036, 0.033), (0.033, 0.036)]:
        iin, x = compressor_sweep(utn, utp, 40e-9, 1.1 * I0, 0.3e-3)
        fit = model_params.fit_laws(iin, x, I0)
        assert fit["utn"] == pytest.approx(utn, rel=1e-3)
        assert fit["utp"] == pytest.approx(utp, rel=1e-3)
        assert fit["ilim"] == pytest.approx(40e-9, rel=2e-2)
        assert fit["i0"] == pytest.approx(1.1 * I0, rel=1e-3)
        assert fit["fit_error_v"] < 1e-5


def test_law_fit_rejects_bad_sweeps():
    iin, x = compressor_sweep(0.035, 0.035, 40e-9, I0, 0)
    with pytest.raises(MeasureError):
        model_params.fit_laws(iin[:8], x[:8], I0)
    with pytest.raises(MeasureError):
        model_params.fit_laws(iin[15:26], x[15:26], I0)
    garbled = x.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        model_params.fit_laws(iin, garbled, I0)
    with pytest.raises(MeasureError):
        model_params.fit_laws(iin, x[::-1], I0)


def test_expander_gain_known_answer():
    iin = np.linspace(-4 * I0, 4 * I0, 33)
    assert model_params.expander_gain(iin, 0.98 * iin / 2 + 1e-14, I0) == pytest.approx(0.98, rel=1e-9)
    with pytest.raises(MeasureError):
        model_params.expander_gain(iin[:3], iin[:3], I0)


def test_bias_ratios_known_answer_and_bad_input():
    bias = {"unit_n0": 150e-12, "unit_p0": 148e-12, "unit_kn0": 76e-12, "unit_kp0": 74e-12, "unit_n1": 1.5e-9, "unit_p1": 1.554e-9}
    ratios = model_params.bias_ratios(bias)
    assert ratios["range_ratio"] == pytest.approx((10 + 1.554 / 0.148) / 2)
    assert ratios["kout_unit"] == pytest.approx((76 / 150 + 74 / 148) / 2 / 3)
    with pytest.raises(MeasureError):
        model_params.bias_ratios({**bias, "unit_n1": -1e-12})
    with pytest.raises(KeyError):
        model_params.bias_ratios({name: value for name, value in bias.items() if name != "unit_kp0"})


def test_capacitance_and_analytic_agree():
    params = {"I0": I0, "RANGE_RATIO": 10.0, "UTN": 0.034, "UTP": 0.034, "ILIM": 1e3, "K_UNIT": 0.5 / 3,
              "KOUT_UNIT": 0.5 / 3, "KLP": 1.0, "GSUM": 1.0, "GOUT": 1.0}
    cap = model_params.capacitance(13.0, params["UTN"], params["UTP"], I0, params["ILIM"])
    # wu = 2*I0/(C*UT) for equal slopes and no compression
    assert cap == pytest.approx(2 * I0 / (0.034 * 2 * math.pi * 13.0), rel=1e-6)
    response = model_params.analytic({**params, "CAP_BP": cap, "CAP_LP": cap})
    assert response["f0_hz"] == pytest.approx(13.0, rel=1e-6)
    assert response["q"] == pytest.approx(2.0, rel=1e-6)
    assert response["gain"] == pytest.approx(1.0, rel=1e-9)
    # the summer's gain scales both loop terms, the low-pass weight only the f0 term
    skewed = model_params.analytic({**params, "CAP_BP": cap, "CAP_LP": cap, "KLP": 4.0, "GSUM": 0.25})
    assert skewed["f0_hz"] == pytest.approx(13.0, rel=1e-6)
    assert skewed["q"] == pytest.approx(8.0, rel=1e-6)
    with pytest.raises(MeasureError):
        model_params.capacitance(0.0, 0.034, 0.034, I0, 1e3)


def test_worst_gap_in_both_orders():
    first = {"m010": (0.1, 0.12), "m047": (0.5, 0.8), "m100": (2.0, 1.9)}
    second = dict(reversed(list(first.items())))
    for pairs in (first, second):
        key, gap = model_params.worst_gap(pairs)
        assert key == "m047" and gap == pytest.approx(-0.3)
    with pytest.raises(MeasureError):
        model_params.worst_gap({})
    with pytest.raises(MeasureError):
        model_params.worst_gap({"m010": (math.nan, 1.0)})


def test_printed_figures_and_errors():
    log = "Circuit: x\nf0_hz = 1.270e+01\nq = 1.96\nnot = a number\n"
    assert spice.figures(log, "ac") == {"f0_hz": 12.7, "q": 1.96}
    with pytest.raises(MeasureError):
        spice.figures(log + "Error: no such vector fu_hz\n", "ac")
    with pytest.raises(MeasureError):
        spice.need({"f0_hz": 12.7}, ["f0_hz", "q"], "ac")


def test_prepared_deck_takes_the_cells_from_the_netlist(tmp_path):
    cells = tmp_path / "circuit"
    cells.mkdir()
    (cells / "unit.spice").write_text(".subckt unit a b\nr1 a b 1k\n.ends unit\n")
    (cells / "pair.spice").write_text(".include unit.spice\n.subckt pair a b\nx1 a m unit\nx2 m b unit\n.ends pair\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("pair bench\n.include circuit/pair.spice\n.param vdd=1.8\nx1 n 0 pair\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt unit a b\nr1 a b 2k\n.ends unit\n")
    text = spice.prepare(deck, tmp_path / "header.spice", netlist, "1.62")
    lines = text.splitlines()
    assert lines[0] == "pair bench"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    assert ".subckt unit a b" not in lines and ".subckt pair a b" in lines
    assert lines[-2:] == [".param vdd=1.62", ".end"]
    assert lines.count(".end") == 1
    with pytest.raises(MeasureError):
        spice.prepare(tmp_path / "none.sp", tmp_path / "header.spice", netlist, "1.8")


def test_params_file_must_hold_numbers(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("I0 = 1.5e-10\nUTN = 0.0355\n")
    assert read_params(good) == {"I0": 1.5e-10, "UTN": 0.0355}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("I0 is 150 pA\n")
    with pytest.raises(MeasureError):
        read_params(garbled)


def test_cosh_law_fit_recovers_a_known_law():
    laws = {"utn": 0.0357, "utp": 0.0348, "ilim": 60e-9, "i0": 155e-12}
    x = np.array(list(model_params.HELD_STATES_V.values()))
    gains = model_params.integrator_gain(x, laws, 0.0357 * 1.03, 0.0348 * 0.97, 0.99)
    held = {"fu_hz": 12.9, **{name: 12.9 * gain for name, gain in zip(model_params.HELD_STATES_V, gains)}}
    fit = model_params.fit_cosh_law(held, laws)
    assert fit["utn_c"] == pytest.approx(0.0357 * 1.03, rel=1e-4)
    assert fit["utp_c"] == pytest.approx(0.0348 * 0.97, rel=1e-4)
    assert fit["ratio_c"] == pytest.approx(0.99, rel=1e-4)
    # equal slopes, no compression and the same law in the cosh cell give a flat gain
    plain = {"utn": 0.035, "utp": 0.035, "ilim": 1e3, "i0": I0}
    assert np.allclose(model_params.integrator_gain(x, plain, 0.035, 0.035, 1.0), 1.0, rtol=1e-9)
    with pytest.raises(MeasureError):
        model_params.fit_cosh_law({name: value for name, value in held.items() if name != "fu_p070_hz"}, laws)
    with pytest.raises(MeasureError):
        model_params.fit_cosh_law({**held, "fu_m035_hz": -1.0}, laws)


def test_node_capacitance_of_a_single_pole():
    gn, gp = model_params.small_signal_slopes(0.034, 0.034, I0, 1e3)
    # 45 degrees short of that at 100 Hz puts the pole at 100 Hz
    cap = model_params.node_capacitance(math.degrees(math.atan(0.1)), 100.0, 0.034, 0.034, I0, 1e3)
    assert cap == pytest.approx(I0 * (gn + gp) / (2 * math.pi * 1000.0), rel=1e-9)
    with pytest.raises(MeasureError):
        model_params.node_capacitance(-2.0, 100.0, 0.034, 0.034, I0, 1e3)
