# =============================================================================
# table.py   Reader for ngspice wrdata tables
# =============================================================================

import os

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def read_table(path):
    """Return {name: array} from a table written with wr_singlescale and wr_vecnames.

    The first column is the scale.  A name that repeats in the next column is a
    complex vector written as real and imaginary parts.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of other lengths")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not finite")

    table = {"scale": rows[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def vector(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no vector {name}")
    return table[name]


def print_figure(name, value):
    print(f"{name} = {value:.6g}")
