"""ngspice raw file reader"""

import numpy as np


class RawFileError(Exception):
    """The simulator output is missing, truncated or garbled."""


def read_raw(path):
    """Return {vector name: numpy array} of the last plot in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read simulator output {path}: {error}") from None
    if not data:
        raise RawFileError(f"simulator output {path} is empty")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots[-1]


def _read_plot(data, position, path):
    header = {}
    names = []

    # read header lines up to the data marker
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            marker = line.split(":")[0]
            break
        if line.startswith("\t") or line.startswith(" "):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[1].lower())
            continue
        if ":" not in line:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()

    # check the declared shape
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count == 0:
        raise RawFileError(f"{path}: header declares {count} variables, lists {len(names)}")
    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not expected here")

    # read the values
    if marker == "Binary":
        size = count * points * 8
        if len(data) - position < size:
            raise RawFileError(
                f"{path}: truncated, {len(data) - position} of {size} data bytes present")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
        position += size
    else:
        table, position = _read_ascii(data, position, count, points, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}, position


def _read_ascii(data, position, count, points, path):
    table = np.empty((points, count))
    tokens = []
    end = position
    needed = points * (count + 1)

    # collect index and value tokens
    while len(tokens) < needed:
        next_end = data.find(b"\n", end)
        if next_end < 0:
            next_end = len(data)
        line = data[end:next_end].decode("latin-1").strip()
        if not line and next_end >= len(data):
            break
        if line.startswith("Title:"):
            break
        tokens.extend(line.split())
        end = next_end + 1
    if len(tokens) < needed:
        raise RawFileError(f"{path}: truncated, {len(tokens)} of {needed} values present")

    # each point starts with its index
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError
            table[point] = [float(value.split(",")[0]) for value in row[1:]]
    except ValueError:
        raise RawFileError(f"{path}: garbled value near point {point}") from None
    return table, end
