from pathlib import Path

import numpy as np

from elerin import MeasurementError


class RawFileError(MeasurementError):
    """An ngspice raw file that is missing, truncated or does not parse."""


def read(path):
    """Vectors of the last plot in an ngspice raw file (binary or ascii, real data).

    Keys are the vector names in lower case, values are float arrays.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    position = 0
    while True:
        names, points, binary, position = _header(data, position, path)
        if binary:
            values, position = _binary_values(data, position, names, points, path)
        else:
            values, position = _ascii_values(data, position, names, points, path)

        rest = data[position:].lstrip()
        if not rest:
            break
        if not rest.startswith(b"Title:"):
            raise RawFileError(f"{path}: data runs past the {points} points in the header")

    if not np.isfinite(values).all():
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    vectors = {name: values[:, i].copy() for i, name in enumerate(names)}
    if "time" in vectors and np.any(np.diff(vectors["time"]) <= 0):
        raise RawFileError(f"{path}: time is not strictly increasing")
    return vectors


def _header(data, position, path):
    fields = {}
    names = None
    while True:
        line, position = _line(data, position, path)
        if line in ("Binary:", "Values:"):
            break
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or (not fields and key != "title"):
            raise RawFileError(f"{path}: header line does not parse: {line[:60]!r}")
        if key == "variables":
            names, position = _variables(data, position, fields, path)
        else:
            fields[key] = value.strip()

    if names is None or "no. points" not in fields or "flags" not in fields:
        raise RawFileError(f"{path}: header lacks flags, point count or variables")
    if "complex" in fields["flags"].lower():
        raise RawFileError(f"{path}: complex data is not supported")
    points = _count(fields, "no. points", path)
    if points == 0:
        raise RawFileError(f"{path}: plot holds no points")
    return names, points, line == "Binary:", position


def _variables(data, position, fields, path):
    count = _count(fields, "no. variables", path)
    names = []
    for index in range(count):
        line, position = _line(data, position, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(
                f"{path}: header counts {count} variables, line {index} reads {line[:60]!r}"
            )
        names.append(parts[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: vector names repeat")
    return names, position


def _line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its data")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(fields, key, path):
    try:
        count = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid {key!r} line") from None
    if count < 0:
        raise RawFileError(f"{path}: negative {key!r}")
    return count


def _binary_values(data, position, names, points, path):
    size = 8 * points * len(names)
    block = data[position : position + size]
    if len(block) < size:
        raise RawFileError(
            f"{path}: binary data holds {len(block)} of {size} bytes, truncated file"
        )
    values = np.frombuffer(block, dtype="<f8").reshape(points, len(names))
    return values, position + size


def _ascii_values(data, position, names, points, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].split()
    expected = points * (len(names) + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: ascii data holds {len(tokens)} of {expected} numbers, truncated file"
        )
    if len(tokens) > expected:
        raise RawFileError(f"{path}: ascii data runs past the {points} points in the header")
    try:
        table = np.array(tokens).astype(float).reshape(points, len(names) + 1)
    except ValueError:
        raise RawFileError(f"{path}: ascii data does not parse") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: ascii point indices are out of sequence")
    return table[:, 1:], end
