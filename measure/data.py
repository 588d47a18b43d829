"""Reading ngspice wrdata files."""

import pathlib

import numpy as np

from . import MeasureError


def read_wrdata(path, columns):
    """Return (x, [y1, y2, ...]) from a wrdata file of `columns` vectors.

    wrdata writes an x column before every vector, so a file of n vectors has 2 n columns.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and two rows or more, found {data.shape[1]} by {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    x = data[:, 0]
    return x, [data[:, 2 * index + 1] for index in range(columns)]


def read_complex(path, columns):
    """Return (frequency, [complex vectors]) from a wrdata file of an AC analysis.

    ngspice writes real and imaginary parts for complex vectors, so each vector has three columns
    (frequency, real, imaginary).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 3 * columns:
        raise MeasureError(f"{path}: expected {3 * columns} columns and two rows or more, found {data.shape[1]} by {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]
