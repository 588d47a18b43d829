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


def read_raw_last(path):
    """{node: voltage} at the last point of an ASCII rawfile, for node voltages named v(...).

    Device-internal nodes (a '#' in the name) and currents are left out.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    try:
        head, values = text.split("\nValues:\n", 1)
        count = int(head.split("No. Variables:", 1)[1].split()[0])
        points = int(head.split("No. Points:", 1)[1].split()[0])
        rows = head.split("\nVariables:\n", 1)[1].splitlines()
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: not an ASCII rawfile") from None
    names = [row.split()[1:3] for row in rows if row.strip()]
    if len(names) != count or any(len(name) != 2 for name in names):
        raise MeasureError(f"{path}: the variable list does not hold {count} entries")
    tokens = values.split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: expected {points} points of {count} values")
    try:
        last = [float(token) for token in tokens[-count:]]
    except ValueError:
        raise MeasureError(f"{path}: the last point holds a value that is not a number") from None
    if int(tokens[-count - 1]) != points - 1 or not all(np.isfinite(last)):
        raise MeasureError(f"{path}: the last point is garbled")
    nodes = {}
    for (name, kind), value in zip(names, last):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            nodes[name[2:-1]] = value
    if not nodes:
        raise MeasureError(f"{path}: holds no node voltage")
    return nodes
