"""ngspice raw file reader."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name: array} of the first plot in an ngspice raw file (real data)."""
    try:
        with open(path, "rb") as stream:
            blob = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    # header
    names, points, count, flags = [], None, None, ""
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise RawFileError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count:
        raise RawFileError(f"{path}: incomplete header")
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data are not supported")

    # data
    if key == "binary":
        size = count * points * 8
        if len(blob) - position < size:
            raise RawFileError(f"{path}: {points} points announced, data cut short")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        data = data.reshape(points, count)
    else:
        numbers = blob[position:].decode("latin-1").split()
        values = []
        index = 0
        try:
            for _ in range(points):
                index += 1  # point number
                values.append([float(word) for word in numbers[index:index + count]])
                index += count
        except ValueError as error:
            raise RawFileError(f"{path}: garbled value ({error})") from None
        data = np.array(values)
        if data.shape != (points, count):
            raise RawFileError(f"{path}: {points} points announced, data cut short")
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data hold NaN or infinity")
    return {name: data[:, column].copy() for column, name in enumerate(names)}
