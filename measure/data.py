"""Reading ngspice wrdata files."""

import pathlib

import numpy as np

from . import MeasureError


def _table(path, width):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns and two rows or more, found {data.shape[1]} by {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    return data


def read_wrdata(path, columns):
    """Return (x, [y1, y2, ...]) from a wrdata file of `columns` vectors.

    wrdata writes an x column before every vector, so a file of n vectors has 2 n columns.
    """
    data = _table(path, 2 * columns)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_complex(path, columns):
    """Return (frequency, [complex vectors]) from a wrdata file of an AC analysis.

    ngspice writes real and imaginary parts for complex vectors, so each vector has three columns
    (frequency, real, imaginary).
    """
    data = _table(path, 3 * columns)
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]
