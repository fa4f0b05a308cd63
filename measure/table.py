"""Reading the tables that ngspice's wrdata writes (with wr_vecnames and wr_singlescale set).

An appended file repeats its header line before each block; every header must name the same columns.
A missing file, a missing column, a non-numeric field, a short row or an empty table is an error.
"""
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """An input that a measurement cannot use: it must fail the run, never read as a zero."""


def read(path, columns):
    """Rows of the file as lists of floats, in the order of `columns` (names as wrdata writes them)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not _is_number(words[0]):
            if header is not None and words != header:
                raise MeasureError(f"{path}:{number}: header {words} differs from {header}")
            header = words
            continue
        if header is None:
            raise MeasureError(f"{path}:{number}: data before any header")
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        values = [float(word) if _is_number(word) else None for word in words]
        if any(value is None or not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a field is not a finite number: {line.strip()}")
        rows.append(values)
    if header is None or not rows:
        raise MeasureError(f"{path}: no data")
    lowered = [name.lower() for name in header]
    missing = [name for name in columns if name.lower() not in lowered]
    if missing:
        raise MeasureError(f"{path}: no column {missing} (has {header})")
    index = [lowered.index(name.lower()) for name in columns]
    return [[row[i] for i in index] for row in rows]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def folder():
    """The run folder that signoff gives the bench ($SIGNOFF_DIR), else the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    """The corner's supply voltage, which signoff gives a post script as SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not 0.5 < vdd < 5:
        raise MeasureError(f"SIGNOFF_VDD = {vdd} V is not a supply of this kit")
    return vdd


def emit(figures):
    """Print figures in the form the sign-off judges: name = value."""
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


def main(run):
    """Run a post script's body; an unusable input fails the run with exit code 1."""
    try:
        emit(run(folder()))
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
