import ast
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "model"
BUGS = sorted(CASES.glob("model_*.patch"))
# the check each planted bug must trip, beside the testbench's failing exit
TRIPS = {
    "model_integrator_gain.patch": "FAIL f0 range=0 code=2",
    "model_summer_k_sign.patch": "FAIL f0 range=0 code=2",
    "model_expander_kout.patch": "FAIL bp gain at f0",
    "model_pins_hold.patch": "FAIL range=x",
}
TIMEOUT = 600


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def build(model, top, out, parameters=None):
    """Compile every file of the model, packages first, with top as the root and parameters set on it."""
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(out)]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(path) for path in sorted(model.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def simulate(compiled, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(compiled), *plusargs], capture_output=True, text=True, timeout=TIMEOUT)


def defaults():
    """The real parameters of rutin_filter with their default values."""
    text = (MODEL / "rutin_filter.sv").read_text()
    found = re.findall(r"parameter real (\w+) = ([^,\n]+)", text)
    return {name: float(evaluate(ast.parse(value.strip(), mode="eval").body)) for name, value in found}


def evaluate(node):
    if isinstance(node, ast.Constant):
        return node.value
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Div, ast.Mult)):
        left, right = evaluate(node.left), evaluate(node.right)
        return left / right if isinstance(node.op, ast.Div) else left * right
    raise ValueError(f"not a constant: {ast.dump(node)}")


def analytic(p, range_, code):
    """Small-signal f0 in Hz and Q of the band-pass."""
    i0r = p["I0"] * (p["RANGE_RATIO"] if range_ else 1.0)
    g = 1.0 / (p["UTN"] * (1.0 + i0r / p["ILIM"])) + 1.0 / (p["UTP"] * (1.0 + i0r / p["ILIM"]))
    wu_bp = i0r * g / p["CAP_BP"]
    wu_lp = i0r * g / p["CAP_LP"]
    w0 = math.sqrt(p["GSUM"] * p["KLP"] * wu_bp * wu_lp)
    return w0 / (2.0 * math.pi), w0 / (p["GSUM"] * p["K_UNIT"] * (code + 1) * wu_bp)


def step_figures(stdout):
    f0 = re.search(r"^f0_hz = (\S+)$", stdout, re.M)
    q = re.search(r"^q = (\S+)$", stdout, re.M)
    assert f0 and q, stdout
    return float(f0.group(1)), float(q.group(1))


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    return build(MODEL, "rutin_filter_run", tmp_path_factory.mktemp("model") / "run.vvp")


def test_testbench_passes(tmp_path):
    result = simulate(build(MODEL, "rutin_filter_tb", tmp_path / "tb.vvp"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS rutin_filter" in result.stdout
    assert "FAIL" not in result.stdout


@pytest.mark.parametrize("range_, code", [(0, 2), (1, 5)])
def test_step_f0_against_analytic(driver, range_, code):
    result = simulate(driver, "+mode=step", f"+range={range_}", f"+code={code}")
    assert result.returncode == 0, result.stdout + result.stderr
    f0, q = step_figures(result.stdout)
    want_f0, want_q = analytic(defaults(), range_, code)
    assert f0 == pytest.approx(want_f0, rel=0.005)
    assert q == pytest.approx(want_q, rel=0.02)


def test_parameters_pass_through(tmp_path):
    parameters = {"I0": 1.4e-10, "CAP_LP": 1.2e-10, "GSUM": 0.9}
    compiled = build(MODEL, "rutin_filter_run", tmp_path / "run.vvp", parameters)
    result = simulate(compiled, "+mode=step", "+range=0", "+code=2")
    assert result.returncode == 0, result.stdout + result.stderr
    f0, q = step_figures(result.stdout)
    want_f0, want_q = analytic({**defaults(), **parameters}, 0, 2)
    assert f0 == pytest.approx(want_f0, rel=0.005)
    assert q == pytest.approx(want_q, rel=0.02)


def test_summer_node_and_cosh_law(tmp_path):
    """The in-loop node adds a real pole to the loop, and the cosh cell's own law leaves the small signal alone."""
    p = {**defaults(), "CNODE_BP": 8e-12, "UTN_C": 0.037, "UTP_C": 0.033, "C_RATIO": 0.95}
    compiled = build(MODEL, "rutin_filter_run", tmp_path / "run.vvp", {name: p[name] for name in ("CNODE_BP", "UTN_C", "UTP_C", "C_RATIO")})
    result = simulate(compiled, "+mode=step", "+range=0", "+code=2")
    assert result.returncode == 0, result.stdout + result.stderr
    f0, q = step_figures(result.stdout)

    # s^3/wp + s^2 + GSUM*K*wu_bp*s + GSUM*KLP*wu_bp*wu_lp = 0, with wp the node's own pole
    g = 1.0 / (p["UTN"] * (1.0 + p["I0"] / p["ILIM"])) + 1.0 / (p["UTP"] * (1.0 + p["I0"] / p["ILIM"]))
    wu_bp, wu_lp, wp = p["I0"] * g / p["CAP_BP"], p["I0"] * g / p["CAP_LP"], p["I0"] * g / p["CNODE_BP"]
    k = p["K_UNIT"] * 3
    roots = np.roots([1 / wp, 1.0, p["GSUM"] * k * wu_bp, p["GSUM"] * p["KLP"] * wu_bp * wu_lp])
    pair = roots[np.argmax(np.abs(roots.imag))]
    assert f0 == pytest.approx(abs(pair) / (2 * math.pi), rel=0.005)
    assert q == pytest.approx(abs(pair) / (-2 * pair.real), rel=0.02)
    # the pole raises Q over the loop without it, by about 2 Q f0/fp
    assert q > analytic(p, 0, 2)[1] * 1.03


def test_twotone_file(driver, tmp_path):
    out = tmp_path / "twotone.txt"
    result = simulate(driver, "+mode=twotone", "+range=0", "+code=2", "+level=70e-12",
                      "+f1=11", "+f2=12", "+stop=0.02", "+sample=0.5e-3", f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "time bp"
    rows = [line.split() for line in lines[1:]]
    assert len(rows) == 41
    assert all(re.fullmatch(r"-?\d\.\d{10}e[+-]\d\d", value) for row in rows for value in row)
    assert [float(row[0]) for row in rows] == pytest.approx([0.5e-3 * n for n in range(41)], abs=1e-12)
    assert max(abs(float(row[1])) for row in rows) > 1e-12


TWOTONE = ["+mode=twotone", "+range=0", "+code=2", "+level=70e-12", "+f1=11", "+f2=12", "+stop=0.02"]


@pytest.mark.parametrize("plusargs", [
    pytest.param([], id="no_mode"),
    pytest.param(["+mode=step", "+range=0"], id="no_code"),
    pytest.param(["+mode=step", "+range=2", "+code=2"], id="bad_range"),
    pytest.param(TWOTONE + ["+sample=0.5e-3"], id="no_out"),
    pytest.param(TWOTONE + ["+sample=3e-6", "+out=/dev/null"], id="sample_between_steps"),
])
def test_driver_refuses_incomplete_runs(driver, plusargs):
    result = simulate(driver, *plusargs)
    assert result.returncode != 0, result.stdout


def test_driver_fails_on_nan(driver):
    result = simulate(driver, "+mode=step", "+range=0", "+code=2", "+level=nan")
    assert result.returncode != 0, result.stdout
    assert "not finite" in result.stdout + result.stderr


def test_planted_bugs_present():
    assert {bug.name for bug in BUGS} >= set(TRIPS)


@pytest.mark.parametrize("bug", BUGS, ids=[bug.stem for bug in BUGS])
def test_testbench_fails_on_planted_bug(bug, tmp_path):
    model = tmp_path / "model"
    shutil.copytree(MODEL, model)
    applied = subprocess.run([tool("patch"), "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(bug)],
                             capture_output=True, text=True, timeout=TIMEOUT)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = simulate(build(model, "rutin_filter_tb", tmp_path / "tb.vvp"))
    assert result.returncode != 0, result.stdout
    assert "PASS rutin_filter" not in result.stdout
    assert TRIPS.get(bug.name, "FAIL") in result.stdout, result.stdout
