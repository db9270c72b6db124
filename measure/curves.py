"""The datasheet's curves as small PNG files, from the records of a signoff sim run and from level tables."""

import argparse
import csv
import io
import math
import sys
import tomllib
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter
from PIL import Image

from . import MeasureError, corners, noise, records, response, settling, startup

plt.switch_backend("agg")

OUTPUTS = ("lp", "hp", "bp", "notch", "ap")
NAMES = {"lp": "low-pass", "hp": "high-pass", "bp": "band-pass", "notch": "notch", "ap": "all-pass"}
CORNERS = ("ss_cold", "tt", "ff_hot")
COLOURS = {"ss_cold": "tab:blue", "tt": "black", "ff_hot": "tab:red"}
OTHER_COLOURS = ("tab:green", "tab:purple", "tab:orange", "tab:brown", "tab:olive", "tab:cyan")
OUTPUT_COLOURS = {"lp": "tab:blue", "hp": "tab:red", "bp": "black", "notch": "tab:green", "ap": "tab:purple"}

# the sweeps of bench/curve_tune.sp
CODES = tuple(range(8))
IREF_PA = (59, 73, 91, 113, 140, 174, 217, 269, 334, 415)
RANGES = (0, 1)

AC_BAND_HZ = (0.5, 500.0)
NOISE_BAND_HZ = (0.5, 50.0)
TUNE_BAND_HZ = (0.5, 5000.0)
STARTUP_SPAN_PA = 80.0
STARTUP_SHOWN_S = 0.4
# the ramp's first millisecond is off every useful scale
STARTUP_AFTER_S = 1e-3

SIZE_IN = (6.4, 4.2)
DPI = 100
# an adaptive palette keeps each file near 20 kB
COLOURS_KEPT = 64
FREQUENCY_TICKS = (0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500)
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "rutin.limits.toml"


def nominal_q(code):
    """Q = 1/K with K = (code + 1)/6."""
    return 6.0 / (np.asarray(code, float) + 1)


class Run:
    """The folder that signoff sim --out wrote: spec/BENCH/CORNER/ and netlists/."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not (self.folder / "spec").is_dir():
            raise MeasureError(f"{self.folder}: no spec folder, so not a signoff sim run")

    def corner_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run; bench {bench} was not run at {corner}")
        return folder

    def file(self, bench, corner, name):
        return self.corner_folder(bench, corner) / name

    def condition(self, bench, corner):
        """'tt (tt process, 1.8 V, 27 C)' from the deck that signoff wrote."""
        process, vdd, temp, passives = corners.condition(self.corner_folder(bench, corner))
        if not vdd:
            raise MeasureError(f"{self.corner_folder(bench, corner) / 'run.sp'}: no '* run at' line")
        extra = "" if passives == "typical" else f", passives {passives}"
        return f"{corner} ({process} process, {vdd} V, {temp} C{extra})"

    def netlist(self):
        """'integrator extracted, other blocks schematic', from the netlists that signoff simulated."""
        folder = self.folder / "netlists"
        paths = sorted(folder.glob("*.spice"))
        if not paths:
            raise MeasureError(f"{folder}: no netlists, so the run's netlist is unknown")
        extracted = []
        for path in paths:
            if path.name.count(".") == 1 and "extracted" in path.read_text(errors="replace").split("\n", 1)[0]:
                extracted.append(path.stem.removeprefix("rutin_"))
        if not extracted:
            return "all blocks schematic"
        return f"{', '.join(extracted)} extracted, other blocks schematic"


def covering(columns, band, path):
    frequency = columns["frequency"]
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6):
        raise MeasureError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {band[0]:g} to {band[1]:g} Hz")
    return columns


def read_sweep(path, names, band):
    columns = covering(records.read_columns(path, names, scale="frequency"), band, path)
    for name in set(names) & set(OUTPUTS):
        if np.any(columns[name] <= 0):
            raise MeasureError(f"{path}: zero or negative {name} magnitude")
    return columns


def constant(columns, name, path):
    values = columns[name]
    if np.ptp(values) > 1e-9 * abs(values[0]):
        raise MeasureError(f"{path}: {name} is not one value")
    return float(values[0])


def unwrapped_deg(phase_deg):
    return np.degrees(np.unwrap(np.radians(phase_deg)))


def tuning(run, corner="tt"):
    """{range: (iref in A, f0 in Hz)} from the band-pass sweeps of curve_tune."""
    found = {}
    for level in RANGES:
        currents, f0s = [], []
        for point in IREF_PA:
            path = run.file("curve_tune", corner, f"curve_iref_r{level}_{point}p.txt")
            columns = read_sweep(path, ["bp", "iref", "range"], TUNE_BAND_HZ)
            iref = constant(columns, "iref", path)
            if not math.isclose(iref, point * 1e-12, rel_tol=1e-6) or constant(columns, "range", path) != level:
                raise MeasureError(f"{path}: holds iref {iref:g} A at RANGE={columns['range'][0]:g}, not {point} pA at RANGE={level}")
            currents.append(iref)
            f0s.append(response.bandpass(columns["frequency"], columns["bp"])[0])
        found[level] = (np.array(currents), np.array(f0s))
    return found


def q_per_code(run, corner="tt"):
    """(codes, Q) from the band-pass sweeps of curve_tune."""
    qs = []
    for code in CODES:
        path = run.file("curve_tune", corner, f"curve_code_{code}.txt")
        columns = read_sweep(path, ["bp", "code"], AC_BAND_HZ)
        if constant(columns, "code", path) != code:
            raise MeasureError(f"{path}: holds code {columns['code'][0]:g}, not {code}")
        qs.append(response.bandpass(columns["frequency"], columns["bp"])[1])
    return np.array(CODES), np.array(qs)


def gather(run):
    """Every curve's data with its caption and footnote, read and checked before anything is drawn."""
    netlist = run.netlist()

    def where(bench, which=("tt",)):
        return "; ".join(run.condition(bench, corner) for corner in which) + f"; {netlist}"

    def note(bench, which=("tt",)):
        return "; ".join(short(run.condition(bench, corner)) for corner in which) + ("\n" if len(which) > 1 else "; ") + netlist

    ac = {}
    for corner in CORNERS:
        path = run.file("curve_ac", corner, "curve_ac.txt")
        ac[corner] = read_sweep(path, [*OUTPUTS, "ap_deg"], AC_BAND_HZ)
        ac[corner]["fit"] = response.bandpass(ac[corner]["frequency"], ac[corner]["bp"])
    typical = ac["tt"]
    data = {
        "outputs": {"sweep": typical, "caption": f"five outputs over the input current, RANGE=0, K code 2, {where('curve_ac')}"},
        "allpass_phase": {"sweep": typical, "phase": unwrapped_deg(typical["ap_deg"]),
                          "caption": f"all-pass output's phase, RANGE=0, K code 2, {where('curve_ac')}"},
        "bandpass_corners": {"sweeps": ac, "caption": f"band-pass output at the corners, RANGE=0, K code 2, {where('curve_ac', CORNERS)}",
                             "note": note("curve_ac", CORNERS)},
        "tuning": {"points": tuning(run), "caption": f"band-pass f0 against iref at RANGE=0 and RANGE=1, K code 2, {where('curve_tune')}"},
        "q_code": {"points": q_per_code(run), "caption": f"band-pass Q against the K code, RANGE=0, {where('curve_tune')}"},
    }
    for name in ("outputs", "allpass_phase"):
        data[name]["note"] = note("curve_ac")
    for name in ("tuning", "q_code"):
        data[name]["note"] = note("curve_tune")

    path = run.file("curve_ac", "tt", "curve_noise.txt")
    spectrum = covering(records.read_columns(path, ["bp"], scale="frequency"), NOISE_BAND_HZ, path)
    if np.any(spectrum["bp"] <= 0):
        raise MeasureError(f"{path}: zero or negative noise density")
    data["noise"] = {
        "spectrum": spectrum,
        "rms": noise.integrated_rms(spectrum["frequency"], spectrum["bp"], *NOISE_BAND_HZ),
        "caption": f"band-pass output noise density, an estimate from .noise at the quiescent point, RANGE=0, K code 2, {where('curve_ac')}",
        "note": note("curve_ac"),
    }

    quiescent = records.read_point(run.file("startup", "tt", "startup_op.txt"), [*OUTPUTS, "iref"])
    path = run.file("startup", "tt", "startup_tran.txt")
    record = records.read_columns(path, [*OUTPUTS, "offset_bp", "offset_lp"], scale="time", until=startup.STOP_S)
    band = startup.BAND_OF_I0 * abs(quiescent["iref"])
    time = record["time"]
    settle = settling.worst_settling_time(time, [record[name] for name in OUTPUTS], [quiescent[name] for name in OUTPUTS], band, time[0])
    data["startup"] = {
        "record": record, "settle": settle, "band": band,
        "caption": f"start-up of the five outputs from a 0 V supply, RANGE=0, K code 2, {where('startup')}",
        "note": note("startup"),
    }
    return data


def figure(title, footnote):
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, footnote, fontsize=6.5, color="0.35", ha="left", va="bottom", linespacing=1.3)
    return fig, axes


def plain_ticks(axis, ticks):
    """Log-axis ticks as plain numbers."""
    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def style(axes):
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.grid(True, which="minor", color="0.93", linewidth=0.4)
    axes.tick_params(labelsize=8)
    axes.xaxis.label.set_size(9)
    axes.yaxis.label.set_size(9)


def save(fig, path, lines=1):
    fig.tight_layout(rect=(0, 0.02 + 0.02 * lines, 1, 1))
    picture = io.BytesIO()
    fig.savefig(picture, dpi=DPI, format="png")
    plt.close(fig)
    # the palette copy carries no software tag, so an unchanged curve gives an unchanged file
    Image.open(picture).convert("RGB").quantize(COLOURS_KEPT).save(path, optimize=True)


def short(condition):
    """'tt, 1.8 V, 27 C' for a footnote."""
    name, rest = condition.split(" (", 1)
    return f"{name}: {rest.rstrip(')').replace(' process', '')}"


def draw_outputs(item, path):
    sweep = item["sweep"]
    fig, axes = figure("Five outputs, RANGE=0, K code 2", item["note"])
    for name in OUTPUTS:
        axes.semilogx(sweep["frequency"], 20 * np.log10(sweep[name]), color=OUTPUT_COLOURS[name], linewidth=1.2, label=NAMES[name])
    f0, q, _ = sweep["fit"]
    axes.axvline(f0, color="0.5", linewidth=0.7, linestyle=":")
    axes.text(f0 * 1.06, 7, f"f0 = {f0:.2f} Hz, Q = {q:.2f}", fontsize=8, color="0.3")
    axes.set_xlim(*AC_BAND_HZ)
    axes.set_ylim(-60, 10)
    plain_ticks(axes.xaxis, FREQUENCY_TICKS)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output over input current (dB)")
    style(axes)
    axes.legend(fontsize=8, loc="lower center", ncol=5)
    save(fig, path)


def draw_allpass_phase(item, path):
    sweep, phase = item["sweep"], item["phase"]
    fig, axes = figure("All-pass output phase, RANGE=0, K code 2", item["note"])
    axes.semilogx(sweep["frequency"], phase, color=OUTPUT_COLOURS["ap"], linewidth=1.3)
    f0 = sweep["fit"][0]
    axes.axvline(f0, color="0.5", linewidth=0.7, linestyle=":")
    axes.axhline(-180, color="0.5", linewidth=0.7, linestyle=":")
    axes.text(f0 * 1.06, -170, f"f0 = {f0:.2f} Hz", fontsize=8, color="0.3")
    low = 90 * math.floor(phase.min() / 90)
    axes.set_yticks(np.arange(low, 1, 90))
    axes.set_ylim(low - 10, 20)
    axes.set_xlim(*AC_BAND_HZ)
    plain_ticks(axes.xaxis, FREQUENCY_TICKS)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Phase, unwrapped (degrees)")
    style(axes)
    save(fig, path)


def draw_bandpass_corners(item, path):
    fig, axes = figure("Band-pass output at the corners, RANGE=0, K code 2", item["note"])
    for corner, sweep in item["sweeps"].items():
        f0, q, gain = sweep["fit"]
        label = f"{corner}: f0 {f0:.2f} Hz, Q {q:.2f}, peak {gain:+.2f} dB"
        axes.semilogx(sweep["frequency"], 20 * np.log10(sweep["bp"]), color=COLOURS[corner], linewidth=1.2, label=label)
    axes.set_xlim(*AC_BAND_HZ)
    axes.set_ylim(-50, 5)
    plain_ticks(axes.xaxis, FREQUENCY_TICKS)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Band-pass output over input current (dB)")
    style(axes)
    axes.legend(fontsize=8, loc="lower center")
    save(fig, path, lines=2)


def draw_tuning(item, path):
    fig, axes = figure("Band-pass f0 against the reference current, K code 2", item["note"])
    for level, marker in zip(RANGES, ("o", "s")):
        current, f0 = item["points"][level]
        axes.loglog(1e12 * current, f0, marker=marker, markersize=4, linewidth=1.0, color="black" if level == 0 else "tab:red",
                    label=f"RANGE={level}: {f0[0]:.3g} to {f0[-1]:.3g} Hz")
    plain_ticks(axes.xaxis, (50, 60, 80, 100, 150, 200, 300, 400))
    plain_ticks(axes.yaxis, (5, 10, 20, 35, 50, 100, 200, 350))
    axes.set_xlabel("iref at 27 C (pA)")
    axes.set_ylabel("f0 (Hz)")
    style(axes)
    axes.legend(fontsize=8, loc="upper left")
    save(fig, path)


def draw_q_code(item, path):
    codes, q = item["points"]
    fig, axes = figure("Band-pass Q against the K code, RANGE=0", item["note"])
    dense = np.linspace(codes[0], codes[-1], 200)
    axes.plot(dense, nominal_q(dense), color="0.55", linewidth=1.0, linestyle="--", label="nominal, Q = 1/K, K = (code+1)/6")
    axes.plot(codes, q, "o", color="black", markersize=5, label="transistors")
    for code, value in zip(codes, q):
        axes.annotate(f"{value:.2f}", (code, value), textcoords="offset points", xytext=(6, 4), fontsize=7.5)
    axes.set_xticks(codes)
    axes.set_xlim(codes[0] - 0.4, codes[-1] + 0.6)
    axes.set_ylim(0, 1.1 * max(q.max(), nominal_q(codes).max()))
    axes.set_xlabel("K code (k2 k1 k0)")
    axes.set_ylabel("Q")
    style(axes)
    axes.legend(fontsize=8, loc="upper right")
    save(fig, path)


def draw_noise(item, path):
    spectrum = item["spectrum"]
    fig, axes = figure("Band-pass output noise density (estimate), RANGE=0, K code 2", item["note"])
    density = 1e15 * spectrum["bp"]
    axes.loglog(spectrum["frequency"], density, color="black", linewidth=1.3)
    axes.text(0.03, 0.05, f"{1e12 * item['rms']:.3f} pA rms from {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz\n.noise at the quiescent point",
              transform=axes.transAxes, ha="left", va="bottom", fontsize=8, color="0.3")
    axes.set_xlim(*NOISE_BAND_HZ)
    axes.set_ylim(density.min() / 2, density.max() * 1.5)
    plain_ticks(axes.xaxis, [tick for tick in FREQUENCY_TICKS if tick <= NOISE_BAND_HZ[1]])
    plain_ticks(axes.yaxis, (10, 15, 20, 30, 50, 70, 100, 150, 200, 300, 500, 1000))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise current density (fA/sqrt(Hz))")
    style(axes)
    save(fig, path)


def draw_startup(item, path):
    record, settle, band = item["record"], item["settle"], item["band"]
    time = record["time"]
    shown = min(time[-1], max(STARTUP_SHOWN_S, 1.5 * (settle or 0)))
    fig, axes = figure("Start-up from a 0 V supply, RANGE=0, K code 2", item["note"])
    for name in OUTPUTS:
        axes.plot(1e3 * time, 1e12 * record[name], color=OUTPUT_COLOURS[name], linewidth=1.0, label=NAMES[name])
    words = []
    if settle is None:
        words.append("not settled by the end of the record")
    else:
        axes.axvline(1e3 * (time[0] + settle), color="0.5", linewidth=0.8, linestyle="--")
        words.append(f"all outputs within {1e12 * band:.0f} pA of quiescent after {1e3 * settle:.0f} ms")
    later = time >= STARTUP_AFTER_S
    peak = np.max([np.abs(record[name][later]) for name in OUTPUTS], axis=0)
    if peak.max() > STARTUP_SPAN_PA * 1e-12:
        at = time[later][np.argmax(peak)]
        words.append(f"off scale: the first {1e3 * STARTUP_AFTER_S:g} ms and a peak of {1e9 * peak.max():.3g} nA at {1e3 * at:.1f} ms")
    axes.text(0.98, 0.96, "\n".join(words), transform=axes.transAxes, ha="right", va="top", fontsize=8, color="0.3")
    axes.set_xlim(1e3 * time[0], 1e3 * shown)
    axes.set_ylim(-STARTUP_SPAN_PA, STARTUP_SPAN_PA)
    axes.set_xlabel("Time from the start of the supply ramp (ms)")
    axes.set_ylabel("Output current (pA)")
    style(axes)
    axes.legend(fontsize=8, loc="lower right", ncol=3)
    save(fig, path)


DRAW = {
    "outputs": draw_outputs,
    "allpass_phase": draw_allpass_phase,
    "bandpass_corners": draw_bandpass_corners,
    "tuning": draw_tuning,
    "q_code": draw_q_code,
    "noise": draw_noise,
    "startup": draw_startup,
}


def plot(runs, out):
    """Curves 1 to 7 from one run folder; every record is read before the first file is written."""
    data = gather(Run(runs))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in DRAW.items():
        path = out / f"datasheet_{name}.png"
        draw(data[name], path)
        print(f"{path}: {data[name]['caption']}")


def read_levels(path):
    """{corner: (m, imd3_pct, snr_db)} of a level table, in order of m."""
    path = Path(path)
    text = records.open_text(path, "utf-8")
    # the records of make corners and make model open with a line that names their generator
    reader = csv.reader(line for line in text.splitlines() if not line.startswith("#"))
    header = next(reader, None)
    wanted = ["corner", "m", "imd3_pct", "imd2_pct", "sig_pa", "snr_db"]
    if header is None or [word.strip() for word in header] != wanted:
        raise MeasureError(f"{path}: header is '{','.join(header or [])}', expected '{','.join(wanted)}'")
    rows = {}
    for number, words in enumerate(reader, start=2):
        if not words:
            continue
        if len(words) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(wanted)}")
        words = [words[0], words[1], words[2], words[5]]
        corner = words[0].strip()
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{','.join(words)}'") from None
        if not corner or not all(math.isfinite(value) for value in values) or values[0] <= 0 or values[1] < 0:
            raise MeasureError(f"{path}:{number}: needs a corner, a positive level and IMD3 of 0 or more")
        rows.setdefault(corner, []).append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    table = {}
    for corner, values in rows.items():
        values = np.array(sorted(values))
        if np.any(np.diff(values[:, 0]) == 0):
            raise MeasureError(f"{path}: corner {corner} repeats a level")
        table[corner] = tuple(values.T)
    return table


def limits(path=LIMITS):
    """(IMD3 maximum in %, SNR minimum in dB) of the specification."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return rows["imd3"]["max"], rows["snr"]["min"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"{path}: no IMD3 and SNR rows ({error})") from None


def corner_colours(names):
    extra = iter(OTHER_COLOURS)
    ordered = [name for name in CORNERS if name in names] + sorted(name for name in names if name not in CORNERS)
    return {name: COLOURS.get(name) or next(extra, "tab:gray") for name in ordered}


def levels(transistors, model, out):
    """IMD3 and SNR against level: transistor points, model lines, one colour a corner."""
    points, lines = read_levels(transistors), read_levels(model)
    for corner, (m, _, _) in lines.items():
        if len(m) < 2:
            raise MeasureError(f"{model}: corner {corner} has one level, a line needs two")
    imd3_max, snr_min = limits()
    colours = corner_colours(set(points) | set(lines))

    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    fig.suptitle("IMD3 and SNR against level", fontsize=10)
    fig.supxlabel("Modulation index m, two-tone rms over I0", fontsize=9, y=0.05)
    for corner, colour in colours.items():
        if corner in lines:
            m, imd3, snr = lines[corner]
            left.plot(m, imd3, color=colour, linewidth=1.1)
            right.plot(m, snr, color=colour, linewidth=1.1)
        if corner in points:
            m, imd3, snr = points[corner]
            left.plot(m, imd3, "o", color=colour, markersize=4)
            right.plot(m, snr, "o", color=colour, markersize=4)
    left.axhline(imd3_max, color="0.5", linewidth=0.8, linestyle="--")
    right.axhline(snr_min, color="0.5", linewidth=0.8, linestyle="--")
    left.set_yscale("log")
    plain_ticks(left.yaxis, (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50))
    for axes, label in ((left, "IMD3 (%)"), (right, "SNR, 0.5 to 50 Hz (dB)")):
        axes.set_xscale("log")
        plain_ticks(axes.xaxis, (0.05, 0.1, 0.2, 0.5, 1, 2))
        axes.set_ylabel(label)
        style(axes)
    handles = [plt.Line2D([], [], color=colour, linewidth=1.1, label=corner) for corner, colour in colours.items()]
    handles += [plt.Line2D([], [], color="0.3", marker="o", linestyle="none", markersize=4, label="transistors"),
                plt.Line2D([], [], color="0.3", linewidth=1.1, label="model"),
                plt.Line2D([], [], color="0.5", linestyle="--", linewidth=0.8, label="limit")]
    right.legend(handles=handles, fontsize=7.5, loc="lower right")
    fig.text(0.01, 0.01, f"points: {Path(transistors).name}; lines: {Path(model).name}", fontsize=6.5, color="0.35")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    save(fig, out)
    print(f"{out}: IMD3 and SNR against level at {', '.join(colours)}, transistor points from {transistors}, model lines from {model}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.curves", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("plot", help="curves 1 to 7 from a signoff sim run folder")
    drawing.add_argument("--runs", required=True, type=Path, help="the folder given to signoff sim --out")
    drawing.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    level = commands.add_parser("levels", help="IMD3 and SNR against level")
    level.add_argument("--transistors", required=True, type=Path, help="CSV of corner,m,imd3_pct,snr_db from the transistors")
    level.add_argument("--model", required=True, type=Path, help="CSV of corner,m,imd3_pct,snr_db from the model")
    level.add_argument("--out", required=True, type=Path, help="the PNG file")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "plot":
            plot(arguments.runs, arguments.out)
        else:
            levels(arguments.transistors, arguments.model, arguments.out)
    except MeasureError as error:
        print(f"curves failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
