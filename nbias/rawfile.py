"""ngspice raw file reader"""

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, truncated or garbled."""


HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


def _parse_header(lines, path):
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            break
        key, separator, value = line.partition(":")
        if not separator:
            raise RawFileError(f"{path}: unparsed header line {line!r}")
        fields[key.strip()] = value.strip()
    else:
        raise RawFileError(f"{path}: no 'Variables:' section")

    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}'")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as error:
        raise RawFileError(f"{path}: bad variable or point count ({error})") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables, {points} points")

    for number in range(count):
        if index >= len(lines):
            raise RawFileError(f"{path}: variable list ends after {number} of {count}")
        parts = lines[index].split()
        index += 1
        if len(parts) < 3 or parts[0] != str(number):
            raise RawFileError(f"{path}: garbled variable line {lines[index - 1]!r}")
        names.append(parts[1].lower())
    return fields, names, points, index


def read(path):
    """Return the first plot of a raw file as a dict of numpy arrays, keyed by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None

    binary_at = data.find(b"Binary:\n")
    values_at = data.find(b"Values:\n")
    if binary_at < 0 and values_at < 0:
        raise RawFileError(f"{path}: no 'Binary:' or 'Values:' section")
    binary = binary_at >= 0 and (values_at < 0 or binary_at < values_at)
    marker_at = binary_at if binary else values_at
    marker_length = len(b"Binary:\n") if binary else len(b"Values:\n")

    try:
        header = data[:marker_at].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header is not text") from None
    fields, names, points, _ = _parse_header(header.splitlines(), path)
    flags = fields["Flags"].lower()
    complex_values = "complex" in flags
    width = 2 if complex_values else 1
    body = data[marker_at + marker_length:]

    if binary:
        needed = points * len(names) * width * 8
        if len(body) < needed:
            raise RawFileError(f"{path}: truncated, {len(body)} of {needed} data bytes")
        array = np.frombuffer(body[:needed], dtype="<f8").reshape(points, len(names) * width)
    else:
        array = _parse_values(body, path, len(names), points, complex_values)

    if not np.all(np.isfinite(array)):
        raise RawFileError(f"{path}: data holds values that are not finite")

    vectors = {}
    for column, name in enumerate(names):
        if complex_values:
            vectors[name] = array[:, 2 * column] + 1j * array[:, 2 * column + 1]
        else:
            vectors[name] = array[:, column].copy()
    return vectors


def _parse_values(body, path, count, points, complex_values):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: values are not text") from None
    width = 2 if complex_values else 1
    rows = []
    position = 0
    for point in range(points):
        if position >= len(tokens) or tokens[position] != str(point):
            raise RawFileError(f"{path}: truncated or garbled at point {point} of {points}")
        position += 1
        row = []
        for _ in range(count):
            if position >= len(tokens):
                raise RawFileError(f"{path}: truncated at point {point} of {points}")
            try:
                if complex_values:
                    real, imaginary = tokens[position].split(",")
                    row.extend((float(real), float(imaginary)))
                else:
                    row.append(float(tokens[position]))
            except ValueError:
                raise RawFileError(f"{path}: garbled value {tokens[position]!r} at point {point}") from None
            position += 1
        rows.append(row)
    return np.array(rows, dtype=float).reshape(points, count * width)


def vector(vectors, name, path="raw file"):
    """Return one vector, failing clearly where the bench did not save it."""
    key = name.lower()
    if key not in vectors:
        raise RawFileError(f"{path}: no vector {name}; it has {', '.join(sorted(vectors))}")
    return vectors[key]


def node_voltage(vectors, node, length):
    """Return a node's voltage, with ground as zeros of the run's length."""
    if node == "0":
        return np.zeros(length)
    return vector(vectors, f"v({node})")
