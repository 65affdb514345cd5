"""Vectors of an ngspice ASCII raw file, one plot with real values."""

import pathlib

import numpy as np

from . import MeasureError


def read(path):
    """The vectors of the first plot by name; a name written twice keeps its first vector."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags", "real") != "real":
        raise MeasureError(f"{path}: only real plots are read")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: the Values section is missing")

    words = " ".join(lines[index + 1:]).split()
    expected = points * (count + 1)
    if len(words) != expected:
        raise MeasureError(f"{path}: {len(words)} fields where {expected} were expected")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: holds NaN or infinite values")

    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name.lower(), table[:, column])
    return vectors
