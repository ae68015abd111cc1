import re
from pathlib import Path

import numpy as np

from .checks import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = ("nan", "inf", "infinity")


def read_wrdata(path):
    """Read a file written by ngspice's wrdata under wr_singlescale and wr_vecnames.

    Returns {name: array}, the scale first. A name written twice in a row is a
    complex vector (real and imaginary columns) and comes back complex.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file (did the deck reach its wrdata line?)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    (_, names), rows = lines[0], lines[1:]
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasurementError(f"{path}:1: no header of vector names (set wr_vecnames before wrdata)")
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    table = np.array([_row(path, number, cells, len(names)) for number, cells in rows])
    vectors = {}
    for name, columns in _vectors(path, names):
        if len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            vectors[name] = table[:, columns[0]].copy()

    scale_name, scale = next(iter(vectors.items()))
    if np.iscomplexobj(scale):
        raise MeasurementError(f"{path}: scale {scale_name} is written as complex (set wr_singlescale)")
    if scale_name == "time" and any(np.iscomplexobj(values) for values in vectors.values()):
        raise MeasurementError(f"{path}: a vector is written twice in a row in a transient")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        first = int(np.flatnonzero(steps <= 0)[0])
        raise MeasurementError(
            f"{path}:{rows[first + 1][0]}: {scale_name} does not increase "
            f"({scale[first]:.9g} then {scale[first + 1]:.9g})")
    return vectors


def _row(path, number, cells, width):
    if len(cells) != width:
        raise MeasurementError(f"{path}:{number}: {len(cells)} cells under a header of {width} names")
    return [_number(path, number, cell) for cell in cells]


def _number(path, number, cell):
    if cell.lower().lstrip("+-") in NOT_FINITE:
        raise MeasurementError(f"{path}:{number}: {cell} in the data")
    if not NUMBER.fullmatch(cell):
        raise MeasurementError(f"{path}:{number}: {cell!r} is not a number")
    value = float(cell)
    if not np.isfinite(value):
        raise MeasurementError(f"{path}:{number}: {cell} overflows")
    return value


def _vectors(path, names):
    """Group header columns into (name, [column]) or (name, [real, imaginary])."""
    vectors = []
    for column, name in enumerate(names):
        if vectors and vectors[-1][0] == name and len(vectors[-1][1]) == 1:
            vectors[-1][1].append(column)
        elif any(name == seen for seen, _ in vectors):
            raise MeasurementError(
                f"{path}:1: {name} appears twice in the header (set wr_singlescale before wrdata)")
        else:
            vectors.append((name, [column]))
    return vectors
