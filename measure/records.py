"""ngspice wrdata files, written with wr_vecnames and wr_singlescale set."""

import os
from pathlib import Path

import numpy as np

from . import MeasureError


def bench_file(name):
    """A file that the deck wrote in the run folder that signoff gives as $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder) / name


def open_text(path, encoding="ascii"):
    """The text of a file, or a MeasureError that names it."""
    path = Path(path)
    try:
        return path.read_text(encoding=encoding)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None


def read_text(path):
    """The whole text of a file that ngspice wrote, which ends with a newline unless it was cut short."""
    text = open_text(path)
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: ends in the middle of a line, so it was cut short")
    return text


def read_columns(path, names, scale=None, min_rows=2, until=None):
    """{name: column} of a wrdata file whose vectors are exactly names, after its scale.

    scale is the scale's name ("time", "frequency"), and then it must never decrease.
    Steps shorter than the file's ten digits print as repeated times; the last row of each
    repeat is kept.
    An operating point has no scale of its own, so scale=None takes any first column.
    until is the stop time of the deck's analysis, which the record must reach.
    """
    path = Path(path)
    text = read_text(path)
    lines = text[:-1].split("\n")
    header = lines[0].split()
    if len(header) != len(names) + 1 or header[1:] != list(names) or scale is not None and header[0] != scale:
        want = " ".join([scale or "(scale)", *names])
        raise MeasureError(f"{path}: header is '{' '.join(header)}', expected '{want}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = np.array(rows)
    if scale is not None:
        steps = np.diff(table[:, 0])
        if np.any(steps < 0):
            raise MeasureError(f"{path}: {scale} decreases")
        table = table[np.append(steps > 0, True)]
        if len(table) < min_rows:
            raise MeasureError(f"{path}: {len(table)} distinct {scale} points, at least {min_rows} needed")
    if until is not None and table[-1, 0] < until * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {table[-1, 0]:g}, before the analysis' stop at {until:g}")
    return {name: table[:, column] for column, name in enumerate(header)}


def read_point(path, names):
    """{name: value} of an operating point written with wrdata."""
    columns = read_columns(path, names, scale=None, min_rows=1)
    if len(columns[names[0]]) != 1:
        raise MeasureError(f"{path}: an operating point has one row, this has {len(columns[names[0]])}")
    return {name: float(columns[name][0]) for name in names}
