"""ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`."""

import math
import re

import numpy as np

from .error import MeasurementError

VOLTAGE = re.compile(r"^v\((.+)\)$")


def vector_name(name):
    """Lower case, with v(node) and node the same vector."""
    name = name.strip().lower()
    match = VOLTAGE.match(name)
    return match.group(1) if match else name


def read_wrdata(path, names):
    """The time column and each named vector of a wrdata file, as numpy arrays by the names given.

    Raises MeasurementError for an empty file, a header missing or not matching the rows, a
    named vector not in the file, a row that is short, long or not numeric, or a time column
    that does not increase at every row.
    """
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = [vector_name(word) for word in lines[0]]
    if is_number(header[0]):
        raise MeasurementError(f"{path}: no header line of vector names (set wr_vecnames)")
    if header[0] != "time":
        raise MeasurementError(f"{path}: first column is {header[0]}, not time")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated names in the header {lines[0]} (set wr_singlescale)")
    columns = {name: index for index, name in enumerate(header)}
    missing = [name for name in names if vector_name(name) not in columns]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)} among {', '.join(lines[0][1:])}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasurementError(f"{path}, row {number}: {len(words)} columns under a header of {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}, row {number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}, row {number}: {' '.join(words)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows of data")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 3
        raise MeasurementError(f"{path}, row {row}: time does not increase (raise numdgt if the steps are fine)")
    found = {"time": time}
    for name in names:
        found[name] = data[:, columns[vector_name(name)]]
    return found


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
