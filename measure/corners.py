"""Record of a corner or crossing run: the figures of each run folder that signoff sim left, as markdown."""

import argparse
import re
import sys
import time
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CONDITION = re.compile(r"^\* run at (\w+), ([\d.]+) V, ([\d.-]+) C(?:, res (\w+), cap (\w+))?")
# a stopped analysis comes before the failed measures that follow from it
TROUBLE = [re.compile(pattern, re.MULTILINE) for pattern in (r"^.*(?i:timestep too small).*$", r"^Error: .*$", r"^measurement failed: .*$")]

# columns of the known benches, the rest print every figure they print once
COLUMNS = {
    "ac": [
        ("f0_hz", "f0 (Hz)"),
        ("q", "Q"),
        ("gain_db", "gain (dB)"),
        ("f0_ratio", "f0 ratio"),
        ("q_r1", "Q, RANGE=1"),
        ("gain_r1_db", "gain, RANGE=1 (dB)"),
        ("offset_bp_mv", "BP offset (mV)"),
        ("offset_lp_mv", "LP offset (mV)"),
    ],
    "twotone": [
        ("imd3_pct", "IMD3 (%)"),
        ("imd2_pct", "IMD2 (%)"),
        ("sig_pa", "signal (pA rms)"),
        ("noise_pa", "noise (pA rms)"),
        ("snr_db", "SNR (dB)"),
    ],
    "twotone_r1": [
        ("f0_ratio", "f0 ratio"),
        ("tone_low_hz", "f1 (Hz)"),
        ("tone_high_hz", "f2 (Hz)"),
        ("imd3_r1_pct", "IMD3 (%)"),
        ("imd2_r1_pct", "IMD2 (%)"),
        ("noise_r1_pa", "noise (pA rms)"),
        ("snr_r1_db", "SNR (dB)"),
    ],
    "bias": [
        ("vq_v", "vq (V)"),
        ("i0_ratio", "I0 ratio"),
        ("vbp1_room_v", "vdd - vbp, RANGE=1 (V)"),
        ("pre_ms", "pre (ms)"),
        ("vbn_ring_pct", "vbn ring (%)"),
        ("vbp_ring_pct", "vbp ring (%)"),
        ("vkn_ring_pct", "vkn ring (%)"),
        ("vkp_ring_pct", "vkp ring (%)"),
    ],
    "loopstep": [
        ("ovs_in_min_pct", "compressor, 0.05 pF (%)"),
        ("ovs_in_max_pct", "compressor, 10 pF (%)"),
        ("ovs_hp_min_pct", "summer, 0.05 pF (%)"),
        ("ovs_hp_max_pct", "summer, 10 pF (%)"),
    ],
}

# the level sweep prints each figure once a level, as QUANTITY_mLEVEL_UNIT
LEVEL = re.compile(r"^(imd3|imd2|sig|snr)_m(\d{3})_(pct|pa|db)$")
LEVEL_COLUMNS = [("imd3", "IMD3 (%)"), ("imd2", "IMD2 (%)"), ("snr", "SNR (dB)")]

# signoff names the folders of a --samples run NAME_sample_N
SAMPLE = re.compile(r"_sample_(\d+)$")


def condition(folder):
    """(process, supply, temperature, passives) from the first line of the deck that signoff wrote."""
    try:
        first = (folder / "run.sp").read_text().split("\n", 1)[0]
    except OSError:
        first = ""
    match = CONDITION.match(first)
    if not match:
        return (folder.name, "", "", "")
    process, vdd, temp, res, cap = match.groups()
    passives = "typical" if res is None else (res if res == cap else f"res {res}, cap {cap}")
    return (process, vdd, temp, passives)


def figures(folder):
    """{name: value} of the figures printed once in the deck's log and its post's."""
    seen = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE.match(line.strip()):
                    seen.setdefault(match[1], []).append(match[2])
    return {name: values[0] for name, values in seen.items() if len(values) == 1}


def trouble(folder):
    """The first error of the run, or '' when it ran through."""
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            text = path.read_text(errors="replace")
            for pattern in TROUBLE:
                if found := pattern.search(text):
                    return found[0].strip()
    if not (folder / "run.log").exists():
        return "no log"
    return ""


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return text or "none"
    return f"{value:.4g}"


def runs(out):
    """{bench: [(folder, sample or None)]} of a signoff sim output folder."""
    found = {}
    for bench in sorted(path for path in (out / "spec").iterdir() if path.is_dir()):
        folders = []
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            sample = SAMPLE.search(folder.name)
            folders.append((folder, int(sample[1]) if sample else None))
        found[bench.name] = sorted(folders, key=lambda item: (item[1] is not None, item[1] or 0, condition(item[0])))
    return found


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def bench_table(bench, folders):
    """One row for each run: its condition, its figures and, if it failed, why."""
    printed = [figures(folder) for folder, _ in folders]
    columns = COLUMNS.get(bench)
    if columns is None:
        names = []
        for found in printed:
            names += [name for name in found if name not in names]
        columns = [(name, name) for name in names]
    header = ["Process", "Supply (V)", "Temp (C)", "Passives"]
    if any(sample is not None for _, sample in folders):
        header = ["Sample"] + header
    header += [label for _, label in columns] + ["Run"]
    rows = []
    for (folder, sample), found in zip(folders, printed):
        row = ["nominal" if sample is None else str(sample)] if "Sample" in header else []
        row += list(condition(folder))
        row += [number(found.get(name)) for name, _ in columns]
        row.append(trouble(folder).replace("|", "/") or "ran")
        rows.append(row)
    return table(header, rows)


def levels(folders):
    """{corner: {m: {quantity: value}}} of a level sweep's runs."""
    found = {}
    for folder, _ in folders:
        for name, value in figures(folder).items():
            if match := LEVEL.match(name):
                quantity, level, _ = match.groups()
                found.setdefault(folder.name, {}).setdefault(int(level) / 100, {})[quantity] = float(value)
    return found


def levels_table(folders):
    """A row for each level, IMD3, IMD2 and SNR for each corner side by side."""
    found = levels(folders)
    corners = [folder.name for folder, _ in folders]
    header = ["m"] + [f"{label}, {corner}" for corner in corners for _, label in LEVEL_COLUMNS]
    rows = []
    for level in sorted({level for each in found.values() for level in each}):
        row = [f"{level:.2f}"]
        for corner in corners:
            point = found.get(corner, {}).get(level, {})
            row += [number(point.get(quantity)) for quantity, _ in LEVEL_COLUMNS]
        rows.append(row)
    lines = table(header, rows)
    failed = [f"{folder.name}: {trouble(folder).replace('|', '/')}" for folder, _ in folders if trouble(folder)]
    if failed:
        lines += ["", "Runs that stopped: " + "; ".join(failed) + "."]
    return lines


def levels_csv(out):
    """corner,m,imd3_pct,imd2_pct,sig_pa,snr_db of every level sweep in out, for the model's comparison."""
    lines = ["corner,m,imd3_pct,imd2_pct,sig_pa,snr_db"]
    for bench, folders in runs(out).items():
        for corner, points in sorted(levels(folders).items()):
            for level, point in sorted(points.items()):
                values = [point.get(quantity) for quantity in ("imd3", "imd2", "sig", "snr")]
                if None not in values:
                    lines.append(",".join([corner, f"{level:.2f}", *(f"{value:.6g}" for value in values)]))
    return "\n".join(lines) + "\n"


def spread(folders, bench):
    """Least, greatest and mean of each figure over a bench's mismatch samples."""
    samples = [figures(folder) for folder, sample in folders if sample is not None]
    names = [name for name, _ in COLUMNS.get(bench, [])] or sorted({name for found in samples for name in found})
    rows = []
    for name in names:
        values = [float(found[name]) for found in samples if name in found]
        if values:
            mean = sum(values) / len(values)
            sigma = (sum((value - mean) ** 2 for value in values) / max(1, len(values) - 1)) ** 0.5
            rows.append([name, str(len(values)), f"{min(values):.4g}", f"{max(values):.4g}", f"{mean:.4g}", f"{sigma:.3g}"])
    return table(["Figure", "Samples", "Least", "Greatest", "Mean", "Sigma"], rows)


def netlists(out):
    """The netlist kinds that signoff simulated: CELL.schematic.spice, or an extraction that says so on its first line."""
    kinds = set()
    for path in (out / "netlists").glob("*.spice"):
        if path.name.count(".") > 1:
            kinds.add(path.name.split(".")[-2])
        elif "extracted" in path.read_text(errors="replace").split("\n", 1)[0]:
            kinds.add("extracted")
    return kinds


def record(title, intro, pairs, seconds):
    lines = [f"# {title}", "", intro, ""]
    lines.append("The runs were these commands, from the project's root, on the netlists named:")
    lines.append("")
    rows = []
    for out, command in pairs:
        netlist = ", ".join(sorted(netlists(out))) or "unrecorded"
        rows.append([out.name, f"`{command}`", netlist])
    lines += table(["Run", "Command", "Netlists"], rows)
    lines.append("")
    ended = max((out / "spec").stat().st_mtime for out, _ in pairs)
    took = "" if seconds is None else f", and took {seconds / 60:.1f} minutes on two cores"
    lines += [f"The run ended at {time.strftime('%Y-%m-%d %H:%M', time.gmtime(ended))} UTC{took}.", ""]
    lines.append("A run that stopped shows its first error in the Run column and the figures it printed before it stopped.")
    for out, command in pairs:
        for bench, folders in runs(out).items():
            lines += ["", f"## {bench}, {out.name} run", ""]
            if any(LEVEL.match(name) for folder, _ in folders for name in figures(folder)):
                lines.append("The level m is the two-tone signal's rms over I0, the PTAT reference at the run's temperature (150 pA at 27 C).")
                lines.append("")
                lines += levels_table(folders)
                continue
            lines += bench_table(bench, folders)
            if sum(sample is not None for _, sample in folders) > 1:
                lines += ["", f"Spread over the {bench} mismatch samples:", ""]
                lines += spread(folders, bench)
        verdict = out / "spec" / "table.md"
        if verdict.exists():
            lines += ["", f"## Rows as signoff judged them, {out.name} run", ""]
            lines += verdict.read_text().strip().splitlines()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["corners", "crossings"])
    parser.add_argument("--seconds", type=float, help="wall time of the whole run")
    parser.add_argument("--levels-csv", type=Path, help="also write the level sweep's points here")
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "COMMAND"), required=True, help="a signoff sim --out folder and the command that filled it")
    options = parser.parse_args(argv)
    pairs = [(Path(folder), command) for folder, command in options.run]
    for out, _ in pairs:
        if not (out / "spec").is_dir():
            print(f"{out}: no signoff sim results", file=sys.stderr)
            return 1
    if options.kind == "corners":
        title = "Corner runs"
        intro = (
            "This file is generated by `make corners` (measure/corners.py) and is not edited by hand. "
            "It holds the whole filter's ac and two-tone figures at every combination of process (ss, tt, ff), "
            "supply (1.62 and 1.98 V) and temperature (0 and 70 C), with the passives following their process as in the "
            "locked corners, at RANGE=0 and RANGE=1, the fixed-seed mismatch samples of the ac bench at tt, "
            "and the two-tone level sweep at ss_cold, tt and ff_hot, whose points are also written to doc/corners_levels.csv "
            "for the model's comparison."
        )
    else:
        title = "Crossing runs"
        intro = (
            "This file is generated by `make crossings` (measure/corners.py) and is not edited by hand. "
            "It holds each block's shortest bench at the crossings that the ranges allow: slow and cold, fast and hot "
            "at the low supply, and passives against transistors (ss with low passives, ff with high passives). "
            "The ac bench covers RANGE=1 in its own pass and the bias bench its RANGE=1 operating point, "
            "while the loopstep and integrator benches hold RANGE at 0."
        )
    sys.stdout.write(record(title, intro, pairs, options.seconds))
    if options.levels_csv:
        sweeps = "".join(levels_csv(out).split("\n", 1)[1] for out, _ in pairs)
        if not sweeps:
            print("no level sweep among the runs", file=sys.stderr)
            return 1
        options.levels_csv.write_text("# generated by make corners (measure/corners.py)\ncorner,m,imd3_pct,imd2_pct,sig_pa,snr_db\n" + sweeps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
