"""doc/datasheet.md from the sign-off runs, the corner and model records and the curves."""

import argparse
import csv
import math
import re
import sys
import time
import tomllib
from pathlib import Path

from . import MeasureError, spice

ROOT = Path(__file__).resolve().parents[1]

DIAGRAM = """\
          iin                                  +---------- K*S(cbp) <--+
           |                                   |    +----- S(clp) <--+ |
           v                                   v    v                | |
      COMPRESSOR --iin--> SUMMER --chp--> INTEGRATOR 1 --cbp--> INTEGRATOR 2 --clp
      iin chp cbp clp --> EXPANDERS --> ilp ihp ibp inotch iap
      iref range k[2:0] --> BIAS --> vq vbn vbp vkn vkp vcn pre"""

CURVES = [
    ("datasheet_outputs.png", "The five outputs' magnitude at tt, RANGE=0, code 2."),
    ("datasheet_allpass_phase.png", "The all-pass output's phase at tt."),
    ("datasheet_bandpass_corners.png", "The band-pass output at ss_cold, tt and ff_hot."),
    ("datasheet_tuning.png", "f0 against iref at both RANGE settings, tt."),
    ("datasheet_q_code.png", "Q against the K code at tt, with the nominal 1/K."),
    ("datasheet_levels.png", "IMD3 and SNR against the two-tone level: transistor points from make corners, the model's curve from make model."),
    ("datasheet_noise.png", "The band-pass output noise density at tt, an estimate from .noise at the quiescent point."),
    ("datasheet_startup.png", "The five outputs after a supply ramp from 0 V with every capacitor discharged, tt."),
    ("rutin_integrator_layout.png", "The drawn integrator core."),
]

LEVELS_COLUMNS = ["corner", "m", "imd3_pct", "imd2_pct", "sig_pa", "snr_db"]


def read_table(path):
    """The rows of signoff's spec/table.md as dicts keyed by its header."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:3] != ["Row", "Limit", "Worst"] or "Status" not in header:
        raise MeasureError(f"{path}: header is {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasureError(f"{path}: row '{line}' has {len(cells)} cells, expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_csv(path, columns):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    reader = list(csv.DictReader(lines))
    if not reader or list(reader[0].keys()) != columns:
        raise MeasureError(f"{path}: expected the columns {','.join(columns)}")
    return reader


def spec_rows(configs):
    """{about: (name, figure, stretch)} of every [[spec]] in the configurations and their includes."""
    found = {}

    def load(path):
        try:
            data = tomllib.loads((ROOT / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{path}: {error}") from None
        if "include" in data:
            load(data["include"])
        for row in data.get("spec", []):
            found[row.get("about", row["name"])] = (row["name"], row["figure"], bool(row.get("stretch")))

    for config in configs:
        load(config)
    return found


def netlist_of(figure, config):
    """What a row's figure was simulated on."""
    if figure.startswith("model."):
        return "model, against the whole filter with the extracted integrator"
    if config.endswith("integrator.toml"):
        return "extracted integrator"
    return "extracted integrator, other blocks schematic"


def results(table, rows, config, run):
    """The performance table: every row with its limit, worst, range, netlist and run."""
    out = ["| Row | Limit | Worst | Where | Range | Netlist | Run | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in table:
        if row["Row"] not in rows:
            raise MeasureError(f"row '{row['Row']}' of the sign-off table is in no configuration")
        name, figure, _ = rows[row["Row"]]
        unit = f" {row['Unit']}" if row.get("Unit") else ""
        worst = f"{row['Worst']}{unit}" if row["Worst"] else "none"
        spread = f"{row['Least']} to {row['Greatest']}{unit}" if row["Least"] and row["Least"] != row["Greatest"] else ""
        status = " ".join(row["Status"].replace("on the schematic", "").split())
        out.append(f"| {row['Row']} ({name}) | {row['Limit']} | {worst} | {row['Where']} | {spread} | {netlist_of(figure, config)} | {run} | {status} |")
    return out


def compliance(values):
    """The output pins' range: the narrowest over the corners."""
    if not values:
        raise MeasureError("no compliance run")
    low = max(value["pin_low_v"] for value in values.values())
    high = min(value["pin_high_v"] for value in values.values())
    return low, high


def in_words(corners):
    """Corner names as a sentence lists them, the locked corners first and in their own order."""
    order = ["tt", "ss_cold", "ff_hot"]
    names = sorted(corners, key=lambda name: (order.index(name) if name in order else len(order), name))
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def compliance_runs(folder):
    """{corner: {pin_low_v, pin_high_v}} of a compliance run folder."""
    found = {}
    for run in sorted(Path(folder).glob("*/run.log")):
        printed = spice.figures(run.read_text(errors="replace"), str(run))
        found[run.parent.name] = spice.need(printed, ["pin_low_v", "pin_high_v"], f"{run}: no pin range")
    if not found:
        raise MeasureError(f"{folder}: no compliance runs")
    return found


def top_of_band(curves):
    """dB of the high-pass, notch and all-pass outputs at the top of the tt sweep, and its frequency."""
    from . import records

    record = records.read_columns(Path(curves) / "curve_ac" / "tt" / "curve_ac.txt", ["lp", "hp", "bp", "notch", "ap", "ap_deg"], scale="frequency")
    top = {name: 20 * math.log10(record[name][-1]) for name in ("hp", "notch", "ap")}
    # the all-pass output's first 1 dB loss above the band-pass peak
    peak = int(record["bp"].argmax())
    low = [index for index in range(peak, len(record["ap"])) if record["ap"][index] < 10 ** (-1 / 20)]
    top["ap_1db_hz"] = float(record["frequency"][low[0]]) if low else float("nan")
    return float(record["frequency"][-1]), top


def full_scale():
    text = (ROOT / "bench" / "fullscale.inc").read_text()
    match = re.search(r"^\.param fs_rms=([\d.]+)p\s*$", text, re.MULTILINE)
    if not match:
        raise MeasureError("bench/fullscale.inc: no fs_rms")
    return float(match[1])


def value_at(path, name, where):
    """A row's figure at one corner from signoff's spec/values.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    reader = list(csv.DictReader(lines))
    if not reader or list(reader[0].keys())[:3] != ["row", "where", "value"]:
        raise MeasureError(f"{path}: expected the columns row,where,value")
    found = [row["value"] for row in reader if row["row"] == name and row["where"] == where]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} values of {name} at {where}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} at {where} is '{found[0]}', not a number") from None


def when(path):
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(Path(path).stat().st_mtime))


def build(options):
    rows = spec_rows(["signoff/rutin.toml", "signoff/integrator.toml"])
    filter_table = read_table(options.filter_run / "spec" / "table.md")
    integrator_table = read_table(options.integrator_run / "spec" / "table.md")
    model_rows = read_csv(options.model_csv, ["corner", "model_f0_hz", "transistor_f0_hz", "f0_error_pct", "model_q", "transistor_q", "model_range_ratio", "transistor_range_ratio"])
    theirs = {(row["corner"], row["m"]): row for row in read_csv(options.levels_transistors, LEVELS_COLUMNS)}
    ours = {(row["corner"], row["m"]): row for row in read_csv(options.levels_model, LEVELS_COLUMNS)}
    shared = sorted(set(theirs) & set(ours))
    if not shared:
        raise MeasureError("the model and transistor level sweeps share no point")
    imd3_ratio = [float(theirs[key]["imd3_pct"]) / float(ours[key]["imd3_pct"]) for key in shared]
    imd2_ratio = [float(theirs[key]["imd2_pct"]) / float(ours[key]["imd2_pct"]) for key in shared]
    values = options.filter_run / "spec" / "values.csv"
    f0_typ, power_typ = value_at(values, "f0", "tt"), value_at(values, "power", "tt")
    pins = compliance_runs(options.compliance)
    top_hz, top = top_of_band(options.compliance.parent)
    low, high = compliance(pins)
    corners = in_words(pins)
    scale = full_scale()
    for name, _ in CURVES:
        if not (ROOT / "doc" / name).is_file():
            raise MeasureError(f"doc/{name}: missing, make datasheet draws it")

    lines = [
        "# RUTIN datasheet",
        "",
        "This file is generated by `make datasheet` (measure/datasheet.py) from the sign-off runs, the records of "
        "`make corners` and `make model`, and the curve benches, and is not edited by hand.",
        "",
        "RUTIN is a class-AB sinh-domain universal biquad on SKY130 for the EEG channel of a wearable monitor chip. "
        "One companding filter gives low-pass, high-pass, band-pass, notch and all-pass current outputs. "
        "The bias current I0 sets the pole frequency and the weight K sets Q = 1/K. "
        f"At I0 = 150 pA and K = 0.5 the band-pass sits at {f0_typ:.1f} Hz at tt with Q near 2, for {power_typ:.1f} nW "
        "(sign-off run below). "
        "Every figure here is untrimmed. The noise figures are estimates from .noise at the quiescent point, "
        "because ngspice has no large-signal noise analysis. The IP holds no logic: K and RANGE are static pins, "
        "so there is no logic bench or flow.",
        "",
        "## Block diagram",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "## Pins",
        "",
        "| Pin | Kind | Range | Function |",
        "|---|---|---|---|",
        "| vdd, vss | supply | 1.62 to 1.98 V | single supply, vss is the substrate |",
        "| iin | current input | bipolar, full scale below | signal around 0 A from a source of 10 GOhm or more; the pin rests near vq, about 0.39 V at tt |",
        "| iref | current input, drawn from vdd | 58 to 400 pA at 27 C | PTAT reference, 150 pA at 27 C for 13 Hz |",
        "| range | static CMOS level | 0 or vdd | 0: I0 = iref, 1: I0 = 10 iref |",
        "| k2 k1 k0 | static CMOS level | 0 or vdd | K = (k+1)/6, code 2 gives Q = 2 |",
        f"| ilp ihp ibp inotch iap | current outputs | {low:.2f} to {high:.2f} V at {corners} | into a next stage held near vdd/2 |",
        "",
        f"The output range is where the low-pass output stays within 1% of its current at vdd/2 with a dc input of I0, "
        f"the narrowest over {corners} (bench/compliance.sp, transistors with the extracted integrator). "
        "At a 1.62 V supply and 70 C the 1.51 V end fails. "
        "Every output has the same cascoded expander.",
        "",
        "## Supply, reference and full scale",
        "",
        "The supply is 1.62 to 1.98 V, and the bias block and the reference mirror are included in the power row. "
        "iref is a PTAT current drawn from vdd. The pole frequency follows f0 = I0/(pi C UT), where UT = n kT/q is the "
        "units' subthreshold slope voltage, n being the slope factor. I0 and UT both follow absolute temperature, "
        "so f0 keeps its value over temperature and scales with iref (curve below). "
        "RANGE=1 multiplies I0 by ten on the same capacitors.",
        "",
        f"Full scale is declared once, as {scale:g} pA rms for the two tones together (each tone at {scale:g} pA peak), "
        "at RANGE=0. The two-tone rows are taken there.",
        "",
        "## Performance",
        "",
        f"The rows come from `signoff run signoff/rutin.toml` (ended {when(options.filter_run / 'spec' / 'table.md')}) "
        f"and `signoff run signoff/integrator.toml` (ended {when(options.integrator_run / 'spec' / 'table.md')}), "
        "at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives low), "
        "with 20 fixed-seed mismatch samples at tt for the mismatch rows. Worst and range are over the corners, or over "
        "the samples for the mismatch rows. Rows marked stretch gate nothing and are stated as measured, the "
        "second-order products (imd2) among them.",
        "",
    ]
    lines += results(filter_table, rows, "signoff/rutin.toml", "sign-off, rutin")
    lines += results(integrator_table, rows, "signoff/integrator.toml", "sign-off, integrator")[2:]
    lines += [
        "",
        "## Model",
        "",
        "The SystemVerilog model (model/) is a real-number state-space biquad whose parameters come from block "
        "benches at each corner. Its band-pass f0 is held to the transistors' in the model_f0 row. "
        f"`make model` (ended {when(options.model_csv)}) gave:",
        "",
        "| Corner | Model f0 (Hz) | Transistor f0 (Hz) | Error (%) | Model Q | Transistor Q | Model RANGE ratio | Transistor RANGE ratio |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in model_rows:
        lines.append("| " + " | ".join([row["corner"]] + [f"{float(row[name]):.4g}" for name in list(row)[1:]]) + " |")
    lines += [
        "",
        "The model follows the transistors' f0, Q and RANGE ratio, but not their distortion: "
        f"its IMD3 is {min(imd3_ratio):.0f} to {max(imd3_ratio):.0f} times and its IMD2 {min(imd2_ratio):.1f} to "
        f"{max(imd2_ratio):.1f} times below the transistors' over the {len(shared)} shared points. The design notes, "
        "\"Model IMD3 against the transistors'\", give the cause as the runs found it. Use the transistors' figures for "
        "linearity. The sweep is tabled in the "
        "model record (Model runs) and drawn on the level curve below.",
        "",
        "## Curves",
        "",
        "The curves come from the whole filter with the extracted integrator and the other blocks as schematics, "
        "except the level curve's model line. "
        f"At {top_hz:g} Hz the high-pass, notch and all-pass outputs are {top['hp']:.1f}, {top['notch']:.1f} and "
        f"{top['ap']:.1f} dB, and the all-pass output is 1 dB down from {top['ap_1db_hz']:.0f} Hz.",
        "",
    ]
    for name, caption in CURVES:
        lines += [f"![{caption}]({name})", "", caption, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter-run", type=Path, required=True)
    parser.add_argument("--integrator-run", type=Path, required=True)
    parser.add_argument("--model-csv", type=Path, required=True)
    parser.add_argument("--levels-transistors", type=Path, required=True)
    parser.add_argument("--levels-model", type=Path, required=True)
    parser.add_argument("--compliance", type=Path, required=True, help="the compliance bench's run folders")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        text = build(options)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
