"""Reader of ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import numpy as np


class TableError(ValueError):
    pass


def read(path):
    """{name: column} with the scale under its own name. A vector named twice in a row is
    complex, real part first, as wrdata writes it."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise TableError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise TableError(f"{path}: a row does not match the header's {len(header)} columns")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise TableError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is NaN or infinite")
    names = [name.lower() for name in header]
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise TableError(f"{path}: {name} appears twice apart")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name, path="the table"):
    if name not in table:
        raise TableError(f"{path} has no column {name}")
    return table[name]
