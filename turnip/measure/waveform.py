from pathlib import Path

import numpy as np

from turnip.measure.errors import MeasureError

EDGES = ("rise", "fall", "both")


class Columns(dict):
    """Named numeric columns read from one text file."""

    def __init__(self, source, names, data):
        super().__init__((name, data[:, index]) for index, name in enumerate(names))
        self.source = str(source)
        self.rows = data.shape[0]

    def __missing__(self, name):
        raise MeasureError(f"{self.source}: no column '{name}' (columns: {' '.join(self)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, required=()):
    """Read a whitespace table with one header line of names and numeric rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise MeasureError(f"{path}: file is empty")

    names = lines[first].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of column names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")

    body = [line for line in lines[first + 1:] if line.strip()]
    if not body:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.loadtxt(body, dtype=float, ndmin=2)
    except ValueError:
        _find_bad_row(path, lines, first, len(names))
        raise MeasureError(f"{path}: rows cannot be read as numbers") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} fields a row, header has {len(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")

    columns = Columns(path, names, data)
    for name in required:
        columns[name]
    return columns


def _find_bad_row(path, lines, first, width):
    for number, line in enumerate(lines[first + 1:], start=first + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        if not all(_is_number(field) for field in fields):
            raise MeasureError(f"{path}:{number}: non-numeric field in '{' '.join(fields)}'")


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    return read_table(path, required)


def crossings(time, values, level, edge="rise"):
    """Times where values cross level, by linear interpolation between samples.

    A rising crossing goes from below level to level or above, a falling one the
    other way, so rising and falling crossings always alternate.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be 1-D arrays of equal length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not ascending")

    below = values < level
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    if edge == "rise":
        index = np.nonzero(rising)[0]
    elif edge == "fall":
        index = np.nonzero(falling)[0]
    else:
        index = np.nonzero(rising | falling)[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
