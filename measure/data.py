"""Reading ngspice wrdata tables."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A measurement that can't be made from the data it was given."""


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for the scale and each named column. A complex vector
    comes as two columns under one name, and is joined back into one array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split() if lines else []
    if not header:
        raise MeasurementError(f"{path}: empty, or no header line of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: header but no data")
    width = {len(row) for row in rows}
    if len(width) != 1:
        raise MeasurementError(f"{path}: rows of different lengths {sorted(width)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds nan or inf")
    names = [name.lower() for name in header]
    if table.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names but {table.shape[1]} columns")
    # wrdata names a complex vector twice, over its real and its imaginary column.
    found, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in found:
            raise MeasurementError(f"{path}: column {name!r} stands twice apart")
        if index + 1 < len(names) and names[index + 1] == name:
            found[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            found[name] = table[:, index]
            index += 1
    for name in columns:
        if name.lower() not in found:
            raise MeasurementError(f"{path}: no column {name!r} (has {', '.join(names)})")
    return {name: found[name.lower()] for name in columns}


def scale_of(table, name):
    """A real scale (time or frequency) from a table that may have been read as complex."""
    values = np.asarray(table[name])
    if np.iscomplexobj(values):
        if np.max(np.abs(values.imag)) > 1e-9 * max(1.0, float(np.max(np.abs(values.real)))):
            raise MeasurementError(f"the scale {name} is not real")
        values = values.real
    if len(values) < 2 or not np.all(np.diff(values) > 0):
        raise MeasurementError(f"the scale {name} does not rise strictly")
    return values


def figure(name, value):
    """One 'name = number' line, as the sign-off reads it. A figure that is not a finite number is an error."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} could not be measured (got {value})")
    return f"{name} = {value:.6g}"


def read_figures(path, names):
    """The last 'name = number' line of each name in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip().lower(), parts[1].split()
        if name in names and value:
            try:
                found[name] = float(value[0])
            except ValueError:
                raise MeasurementError(f"{path}: {name} is not a number: {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no line for {', '.join(missing)}")
    return found


def run_folder(folder):
    """The run folder a measurement script reads, which must be given."""
    if not folder:
        raise MeasurementError("give the run folder as an argument, or set SIGNOFF_DIR")
    return Path(folder)


def report(script, produce):
    """Print the figures that produce() returns, or the reason that there are none; the exit code."""
    try:
        lines = produce()
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
