"""Strict readers for the text and raw files that the benches write."""

import math
import re
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A bench output that is missing, garbled or cut short."""


def read_values(path, count=None):
    """One number a line, as the benches echo them. Every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            raise RecordError(f"{path}:{number}: empty line")
        values.append(_number(text, path, number))
    if not values:
        raise RecordError(f"{path}: no values")
    if count is not None and len(values) != count:
        raise RecordError(f"{path}: {len(values)} values where {count} were expected")
    return np.array(values)


def read_table(path, columns):
    """Whitespace-separated rows under a header line that names the columns."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != list(columns):
        raise RecordError(f"{path}: the header must be '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise RecordError(f"{path}:{number}: {len(words)} fields where {len(columns)} were expected")
        rows.append([_number(word, path, number) for word in words])
    if not rows:
        raise RecordError(f"{path}: no rows")
    return {name: np.array([row[index] for row in rows]) for index, name in enumerate(columns)}


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}:{line}: '{text[:40]}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}:{line}: {text} is not finite")
    return value


def read_raw(path):
    """An ngspice raw file, binary or ASCII, real data only. Returns {name: array}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    data = path.read_bytes()
    names, points, body, binary = _raw_header(data, path)
    if binary:
        expected = points * len(names) * 8
        if len(body) < expected:
            raise RecordError(f"{path}: {len(body)} bytes of data where {expected} were expected")
        table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, len(names))
    else:
        table = _raw_ascii(body.decode(errors="replace"), len(names), points, path)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: data that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def _raw_header(data, path):
    binary = data.find(b"\nBinary:\n")
    ascii = data.find(b"\nValues:\n")
    marker = min(place for place in (binary, ascii, len(data)) if place >= 0)
    if marker == len(data):
        raise RecordError(f"{path}: no Binary: or Values: section")
    header = data[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    if "complex" in fields.get("Flags", ""):
        raise RecordError(f"{path}: complex data are not read here")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path}: the header has no variable or point count") from None
    listing = re.split(r"(?m)^Variables:[ \t]*$", header, maxsplit=1)
    rows = [line.split() for line in listing[1].strip().splitlines()] if len(listing) == 2 else []
    if len(rows) != count or any(len(row) < 3 or row[0] != str(index) for index, row in enumerate(rows)):
        raise RecordError(f"{path}: the variable list does not match its count of {count}")
    if points < 1:
        raise RecordError(f"{path}: no points")
    return [row[1].lower() for row in rows], points, data[marker + 9:], marker == binary


def _raw_ascii(text, count, points, path):
    words = text.split()
    table = np.empty((points, count))
    position = 0
    try:
        for point in range(points):
            if int(words[position]) != point:
                raise RecordError(f"{path}: point {point} is out of order")
            table[point] = [float(word) for word in words[position + 1:position + 1 + count]]
            position += count + 1
    except (IndexError, ValueError):
        raise RecordError(f"{path}: the values end or break at point {point}") from None
    return table
