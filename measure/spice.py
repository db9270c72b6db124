"""ngspice runs of a command bench's own decks, on the netlists that signoff gives it."""

import os
import re
import subprocess
from pathlib import Path

from . import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


def signoff_inputs():
    """The header, netlist and run folder that signoff sets for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: the command runs under signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    return header, netlist, Path(folder), os.environ["SIGNOFF_VDD"]


def subcircuits(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, seen=None):
    """The lines of a deck with its .include files read in, recursively, relative to each file."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out += expand(path.parent / match.group(1), seen)
        else:
            out.append(line)
    return out


def drop_subcircuits(lines, names):
    """lines without the .subckt blocks whose names are in names."""
    out, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        elif ENDS.match(line):
            skipping = False
    return out


def prepare(deck, header, netlist, vdd):
    """A deck's text for one corner: signoff's header and cells in place of the deck's own copies.

    The deck's subcircuits that the netlist defines (the cells, the drawn ones extracted)
    are dropped, the rest of its included levels are kept, and the corner's supply is
    restated at the end, where it overrides the deck's own value.
    """
    lines = expand(deck)
    if not lines:
        raise MeasureError(f"{deck}: empty deck")
    title, body = lines[0], lines[1:]
    cells = subcircuits(Path(netlist).read_text())
    body = [line for line in drop_subcircuits(body, cells) if not END.match(line)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, f".param vdd={vdd}", ".end", ""])


def run(deck, folder, name, header, netlist, vdd):
    """Run one deck in folder and return {figure: value} of what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = prepare(deck, header, netlist, vdd)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode} (see {folder / (name + '.log')})")
    return figures(log, name)


def figures(log, name):
    """{figure: value} from 'name = number' lines; an ngspice error voids the run."""
    values = {}
    for line in log.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line.lower():
            raise MeasureError(f"{name}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, names, name):
    """The figures names out of values, all of them, or an error naming the first missing."""
    missing = [figure for figure in names if figure not in values]
    if missing:
        raise MeasureError(f"{name}: printed no {', '.join(missing)}")
    return {figure: values[figure] for figure in names}
