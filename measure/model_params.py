"""Parameters of the SystemVerilog model from the block benches at one corner.

Every translinear unit follows ln(i/I0) + (i - I0)/ILIM = x/UT, for its n half with UTN
and its p half with -x and UTP, x being its gate's offset from vq. The compressor's
sweep gives the two slopes, the compression limit ILIM and the unit current I0; the
other benches give ratios and frequencies, which the model's own laws turn into
its capacitances and weights.
"""

import math

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError

# the frequency at which the summer bench reads its node's lag
SUMMER_PHASE_HZ = 100.0

# the K code at which the bias and summer benches run, K = (code + 1)/6
BENCH_CODE = 2

# the law's fit must follow the compressor within this rms, or the model's laws are wrong
FIT_LIMIT_V = 1.0e-3
# and the cosh law the integrator's gain at held states within this rms fraction
FIT_LIMIT_GAIN = 0.01
FIT_SPAN_V = 0.07


def unit_current(x, ut, i0, ilim):
    """The unit current i with ln(i/i0) + (i - i0)/ilim = x/ut, by Newton's method on ln(i/i0)."""
    target = np.asarray(x, float) / ut
    ratio = i0 / ilim
    # start from the inverse of the larger term, so the steps never overshoot
    y = np.where(target > 0, np.minimum(target, np.log1p(np.maximum(target, 0) / ratio)), target)
    for _ in range(60):
        grow = ratio * np.exp(y)
        y = y - (y + grow - ratio - target) / (1 + grow)
    return i0 * np.exp(y)


def sinh_cell(x, utn, utp, i0, ilim):
    return unit_current(x, utn, i0, ilim) - unit_current(-np.asarray(x, float), utp, i0, ilim)


def small_signal_slopes(utn, utp, i0, ilim):
    """d(ln i)/dx of the n and p units at x = 0."""
    return 1 / (utn * (1 + i0 / ilim)), 1 / (utp * (1 + i0 / ilim))


def _finite(name, values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: missing or not finite")
    return values


def fit_laws(iin, x, iref):
    """utn, utp (V), ilim, i0 (A) and the node's rest offset x0 (V) from the compressor's sweep.

    The compressor has two units a half, so iin = 2*s(x - x0). Residuals are taken in
    current, relative to |iin| + iref, so that small and large points count alike.
    """
    iin, x = _finite("compressor drive", iin), _finite("compressor node", x)
    if iin.shape != x.shape or iin.size < 12:
        raise MeasureError(f"compressor sweep has {iin.size} drive and {x.size} node points, at least 12 each needed")
    if not (iin.min() < -4 * iref and iin.max() > 4 * iref):
        raise MeasureError("compressor sweep does not reach 4 I0 both ways, so the slopes are not separable")
    if np.any(np.diff(x[np.argsort(iin)]) <= 0):
        raise MeasureError("compressor node does not rise with its drive")

    def residual(p):
        utn, utp, log_ilim, log_i0, x0 = p
        model = 2 * sinh_cell(x - x0, utn, utp, math.exp(log_i0), math.exp(log_ilim))
        return (model - iin) / (np.abs(iin) + iref)

    start = [0.034, 0.034, math.log(50 * iref), math.log(iref), 0.0]
    bounds = ([0.015, 0.015, math.log(iref), math.log(iref / 10), -0.02], [0.08, 0.08, math.log(1e4 * iref), math.log(10 * iref), 0.02])
    fit = least_squares(residual, start, bounds=bounds, x_scale=[0.005, 0.005, 1, 0.1, 0.001])
    if not fit.success:
        raise MeasureError(f"the law's fit did not converge: {fit.message}")
    utn, utp, log_ilim, log_i0, x0 = fit.x
    i0, ilim = math.exp(log_i0), math.exp(log_ilim)

    # the fit's error as a node voltage, through the law's local slope
    slope = 2 * i0 * (unit_current(x - x0, utn, 1, ilim / i0) / utn + unit_current(x0 - x, utp, 1, ilim / i0) / utp)
    error_v = float(np.sqrt(np.mean(np.square((2 * sinh_cell(x - x0, utn, utp, i0, ilim) - iin) / slope))))
    if error_v > FIT_LIMIT_V:
        raise MeasureError(f"the law misses the compressor by {1e3 * error_v:.2f} mV rms")
    return {"utn": utn, "utp": utp, "ilim": ilim, "i0": i0, "x0": x0, "fit_error_v": error_v}


# the states at which the integrator bench reads its gain, and their figure names
HELD_STATES_V = {"fu_m100_hz": -0.100, "fu_m070_hz": -0.070, "fu_m035_hz": -0.035, "fu_p035_hz": 0.035, "fu_p070_hz": 0.070, "fu_p100_hz": 0.100}


def integrator_gain(x, laws, utn_c, utp_c, ratio_c):
    """s'(x)/c(x) of the integrator for a cosh cell with its own slopes and p over n weight, over its value at rest."""
    x = np.asarray(x, float)

    def gain(at):
        un, up = unit_current(at, laws["utn"], laws["i0"], laws["ilim"]), unit_current(-at, laws["utp"], laws["i0"], laws["ilim"])
        slope = un / (laws["utn"] * (1 + un / laws["ilim"])) + up / (laws["utp"] * (1 + up / laws["ilim"]))
        cosh = (unit_current(at, utn_c, laws["i0"], laws["ilim"]) + ratio_c * unit_current(-at, utp_c, laws["i0"], laws["ilim"])) * 2 / (1 + ratio_c)
        return slope / cosh

    return gain(x) / gain(np.zeros(1))[0]


def fit_cosh_law(held, laws):
    """UTN_C, UTP_C and C_RATIO of the cosh cell from the integrator's unity-gain frequency at held states.

    held is {figure: fu} with fu_hz at rest and the figures of HELD_STATES_V. With the cosh cell's
    law equal to the sinh cells' the gain is flat; its tilt gives the p over n weight and its
    bend the slopes.
    """
    names = ["fu_hz", *HELD_STATES_V]
    missing = [name for name in names if name not in held]
    if missing:
        raise MeasureError(f"integrator bench printed no {', '.join(missing)}")
    values = _finite("held-state gains", [held[name] for name in names])
    if np.any(values <= 0):
        raise MeasureError("a held-state unity-gain frequency is zero or negative")
    x = np.array(list(HELD_STATES_V.values()))
    measured = values[1:] / values[0]
    # the states swing about 30 mV at full scale; at 100 mV below vq the gain falls away
    # faster than any pair of exponentials at ff_hot, so the law is fitted within 70 mV
    inside = np.abs(x) <= FIT_SPAN_V
    x, measured = x[inside], measured[inside]

    def residual(p):
        return integrator_gain(x, laws, laws["utn"] * p[0], laws["utp"] * p[1], p[2]) - measured

    fit = least_squares(residual, [1.0, 1.0, 1.0], bounds=([0.7, 0.7, 0.5], [1.4, 1.4, 2.0]))
    if not fit.success:
        raise MeasureError(f"the cosh law's fit did not converge: {fit.message}")
    error = float(np.sqrt(np.mean(np.square(fit.fun))))
    if error > FIT_LIMIT_GAIN:
        raise MeasureError(f"the cosh law misses the integrator's held-state gains by {100 * error:.2f}% rms")
    return {"utn_c": laws["utn"] * fit.x[0], "utp_c": laws["utp"] * fit.x[1], "ratio_c": fit.x[2], "fit_error": error}


def expander_gain(iin, iout, i0):
    """GOUT: the expander's output over s(x) near rest, where the compressor gives s(x) = iin/2."""
    iin, iout = _finite("expander drive", iin), _finite("expander output", iout)
    near = np.abs(iin) <= 2 * i0
    if np.count_nonzero(near) < 5 or np.ptp(iin[near]) <= 0:
        raise MeasureError("fewer than 5 expander points within 2 I0 of rest")
    slope = np.polyfit(iin[near], iout[near], 1)[0]
    return 2 * slope


def bias_ratios(bias):
    """RANGE mirror ratio and the band-pass expander's K per code step, n and p lines averaged."""
    names = ("unit_n0", "unit_p0", "unit_kn0", "unit_kp0", "unit_n1", "unit_p1")
    values = {name: float(bias[name]) for name in names}
    if not all(value > 0 for value in values.values()):
        raise MeasureError("a bias line's unit current is zero or negative")
    range_ratio = (values["unit_n1"] / values["unit_n0"] + values["unit_p1"] / values["unit_p0"]) / 2
    k_line = (values["unit_kn0"] / values["unit_n0"] + values["unit_kp0"] / values["unit_p0"]) / 2
    return {"range_ratio": range_ratio, "kout_unit": k_line / (BENCH_CODE + 1)}


def node_capacitance(lag_deg, at_hz, utn, utp, i0, ilim):
    """CNODE, the in-loop node that lags its drive by lag_deg at at_hz, as a unit pair's node."""
    if not 0 < lag_deg < 45:
        raise MeasureError(f"summer node lag of {lag_deg} degrees at {at_hz} Hz is not a single pole's")
    pole_hz = at_hz / math.tan(math.radians(lag_deg))
    gn, gp = small_signal_slopes(utn, utp, i0, ilim)
    return i0 * (gn + gp) / (2 * math.pi * pole_hz)


def capacitance(fu_hz, utn, utp, i0, ilim):
    """CAP that gives the integrator's measured unity-gain frequency under the model's laws."""
    if not fu_hz > 0:
        raise MeasureError(f"unity-gain frequency {fu_hz} Hz")
    gn, gp = small_signal_slopes(utn, utp, i0, ilim)
    return i0 * (gn + gp) / (2 * math.pi * fu_hz)


def parameters(slopes, bias, integrator, summer):
    """The model's parameters, by the names of rutin_filter's own, from the four block benches."""
    laws = fit_laws(slopes["iin"], slopes["x"], slopes["iref"])
    ratios = bias_ratios(bias)
    if not summer["k_summer"] > 0 or not summer["lp_weight"] > 0 or not summer["summer_gain"] > 0:
        raise MeasureError("a summer weight is zero or negative")
    cap = capacitance(integrator["fu_node_hz"], laws["utn"], laws["utp"], laws["i0"], laws["ilim"])
    cosh = fit_cosh_law(integrator, laws)
    # the summer's node sits inside the loop ahead of the band-pass integrator; the
    # integrator's own cells lag by under 0.02 degrees at fu, so the low-pass one has none
    node = node_capacitance(180 - summer["lp_phase_deg"], SUMMER_PHASE_HZ, laws["utn"], laws["utp"], laws["i0"], laws["ilim"])
    return {
        "I0": laws["i0"],
        "RANGE_RATIO": ratios["range_ratio"],
        "UTN": laws["utn"],
        "UTP": laws["utp"],
        "ILIM": laws["ilim"],
        "UTN_C": cosh["utn_c"],
        "UTP_C": cosh["utp_c"],
        "C_RATIO": cosh["ratio_c"],
        "CAP_BP": cap,
        "CAP_LP": cap,
        "CNODE_BP": node,
        "K_UNIT": summer["k_summer"] / (BENCH_CODE + 1),
        "KOUT_UNIT": ratios["kout_unit"],
        "KLP": summer["lp_weight"],
        "GSUM": summer["summer_gain"],
        "GOUT": expander_gain(slopes["iin"], slopes["iout"], laws["i0"]),
        "ILEAK_BP": integrator["leak_a"],
        "ILEAK_LP": integrator["leak_a"],
    }


def analytic(params, range_high=False, code=BENCH_CODE):
    """f0 (Hz), Q and band-pass gain of the model's equations at small signal, without the in-loop node and leakage."""
    i0 = params["I0"] * (params["RANGE_RATIO"] if range_high else 1)
    gn, gp = small_signal_slopes(params["UTN"], params["UTP"], i0, params["ILIM"])
    wu_bp, wu_lp = i0 * (gn + gp) / params["CAP_BP"], i0 * (gn + gp) / params["CAP_LP"]
    k = params["K_UNIT"] * (code + 1)
    w0 = math.sqrt(params["GSUM"] * params["KLP"] * wu_bp * wu_lp)
    return {
        "f0_hz": w0 / (2 * math.pi),
        "q": w0 / (params["GSUM"] * k * wu_bp),
        "gain": params["GOUT"] * params["KOUT_UNIT"] * (code + 1) / k,
    }


def worst_gap(pairs):
    """(key, gap) of the largest |model - transistor| among {key: (model, transistor)}."""
    if not pairs:
        raise MeasureError("no points to compare")
    gaps = {}
    for key, (model, transistor) in pairs.items():
        if not (math.isfinite(model) and math.isfinite(transistor)):
            raise MeasureError(f"{key}: a value is not finite")
        gaps[key] = model - transistor
    key = max(gaps, key=lambda name: abs(gaps[name]))
    return key, gaps[key]
