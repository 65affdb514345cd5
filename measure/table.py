"""Columns of an ngspice wrdata file, written with wr_singlescale and wr_vecnames."""

import pathlib

import numpy as np

from . import MeasureError


class Table:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.path}: no column {name} (has {', '.join(self.columns)})") from None

    def __len__(self):
        return len(next(iter(self.columns.values())))


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path):
    """Read every column by name. A complex vector is written as two columns of one name, real then imaginary."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path}: the first line is not a row of vector names")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields under {len(header)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: holds NaN or infinite values")

    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: the name {name} appears more often than a complex pair")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, columns)


def scale(table, name):
    """The independent variable, which must rise from row to row."""
    values = table[name]
    if np.iscomplexobj(values) or len(values) < 2 or not (np.diff(values) > 0).all():
        raise MeasureError(f"{table.path}: {name} does not rise strictly from row to row")
    return values


def constant(table, name):
    """A column that holds one value, such as a tone frequency."""
    values = table[name]
    if np.iscomplexobj(values) or not np.all(values == values[0]):
        raise MeasureError(f"{table.path}: {name} is not one constant value")
    return float(values[0])
