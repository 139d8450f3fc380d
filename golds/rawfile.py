from __future__ import annotations

import os

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, garbled, truncated or holds unusable data."""


# HEADER

REQUIRED_KEYS = ("flags", "no. variables", "no. points")


def _header_lines(path, data):
    """Yield (line, offset of the next line) for every header line up to the data marker."""
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before a Binary: or Values: line")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: header holds non-ASCII bytes near offset {position}") from None
        yield line, end + 1
        position = end + 1


def _parse_header(path, data):
    keys = {}
    variables = []
    marker = None
    data_start = None
    in_variables = False

    for number, (line, next_offset) in enumerate(_header_lines(path, data)):
        if number == 0 and not line.startswith("Title:"):
            raise RawFileError(f"{path}: not an ngspice raw file (first line {line[:40]!r})")
        if line in ("Binary:", "Values:"):
            marker = line[:-1].lower()
            data_start = next_offset
            break
        if in_variables and line[:1] in ("\t", " "):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            variables.append((int(fields[0]), fields[1], fields[2]))
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon or not key or key != key.strip():
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key = key.lower()
        if key == "variables":
            in_variables = True
            if value.strip():
                raise RawFileError(f"{path}: garbled header line {line!r}")
            continue
        if key in keys:
            raise RawFileError(f"{path}: header repeats {key!r}; the reader takes a single plot")
        keys[key] = value.strip()

    for key in REQUIRED_KEYS:
        if key not in keys:
            raise RawFileError(f"{path}: header has no {key!r} line")
    flags = keys["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawFileError(f"{path}: flags {keys['flags']!r}; only real (transient) data is read")
    try:
        count = int(keys["no. variables"])
        points = int(keys["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if count < 2 or points < 1:
        raise RawFileError(f"{path}: {count} variables and {points} points; nothing to read")

    if len(variables) != count:
        raise RawFileError(f"{path}: header lists {len(variables)} variables but says {count}")
    if [index for index, _, _ in variables] != list(range(count)):
        raise RawFileError(f"{path}: variable indices are not 0..{count - 1}")
    if variables[0][1].lower() != "time" or variables[0][2].lower() != "time":
        raise RawFileError(f"{path}: first variable is {variables[0][1]!r}, not time; "
                           "only transient plots are read")
    names = [name for _, name, _ in variables]
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise RawFileError(f"{path}: duplicate variable names")

    return keys, names, points, marker, data_start


# DATA

def _binary_values(path, data, start, count, points):
    expected = count * points * 8
    available = len(data) - start
    if available < expected:
        raise RawFileError(f"{path}: truncated, {available} data bytes for {points} points "
                           f"of {count} variables ({expected} bytes)")
    if available > expected:
        raise RawFileError(f"{path}: {available - expected} bytes after the last point; "
                           "the header's point count does not match the data")
    return np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)


def _ascii_values(path, data, start, count, points):
    text = data[start:]
    # ngspice ends every point with a blank line. A file cut inside the last number still
    # splits into the right count of tokens, so the blank line is required.
    if not text.endswith(b"\n\n"):
        raise RawFileError(f"{path}: truncated, the values do not end with a blank line")
    try:
        tokens = text.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-ASCII bytes in the values section") from None
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise RawFileError(f"{path}: {len(tokens)} value tokens, the header implies {expected} "
                           f"({points} points of {count} variables); truncated or garbled")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        indices = table[:, 0].astype(int)
        values = table[:, 1:].astype(float)
    except ValueError:
        raise RawFileError(f"{path}: garbled number in the values section") from None
    if not np.array_equal(indices, np.arange(points)):
        raise RawFileError(f"{path}: point indices are not 0..{points - 1}")
    return values


# ACCESS

class RawData:
    """One transient plot. Vectors are looked up by name, case-insensitively."""

    def __init__(self, path, keys, names, values):
        self.path = path
        self.title = keys.get("title", "")
        self.plotname = keys.get("plotname", "")
        self.names = list(names)
        self._columns = {name.lower(): np.array(values[:, k]) for k, name in enumerate(names)}
        self.time = self._columns["time"]

    def _key(self, name):
        key = name.strip().lower()
        if key in self._columns:
            return key
        # ngspice stores node voltages as v(node) and branch currents as i(source)
        if key.endswith("#branch") and f"i({key[:-7]})" in self._columns:
            return f"i({key[:-7]})"
        if f"v({key})" in self._columns:
            return f"v({key})"
        return None

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawFileError(f"{self.path}: no vector {name!r}; the file holds "
                               + ", ".join(self.names))
        return self._columns[key]

    def __repr__(self):
        return f"RawData({self.path!r}, {len(self.time)} points, {self.names})"


def read_raw(path):
    """Read a transient raw file (binary or ascii) and check it is whole and usable."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None
    if not data:
        raise RawFileError(f"{path}: empty file")

    keys, names, points, marker, start = _parse_header(path, data)
    if marker == "binary":
        values = _binary_values(path, data, start, len(names), points)
    else:
        values = _ascii_values(path, data, start, len(names), points)

    bad = [name for k, name in enumerate(names) if not np.all(np.isfinite(values[:, k]))]
    if bad:
        raise RawFileError(f"{path}: NaN or infinite values in " + ", ".join(bad))
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise RawFileError(f"{path}: time does not increase at point {first + 1} "
                           f"(t = {values[first + 1, 0]:.6g} s)")
    return RawData(path, keys, names, values)
