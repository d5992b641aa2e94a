# ----------------------------------------------------------------------------
# rawfile.py    Reader of ngspice raw files, binary and ASCII
# ----------------------------------------------------------------------------
"""Read the plots of an ngspice raw file.

    raw = read("tran.raw")           # the last plot in the file
    raw.plotname                     # "Transient Analysis"
    raw.names                        # ["time", "v(out)", "v(in)"]
    raw["out"]                       # same as raw["v(out)"], float64 array

Both "Binary:" and "Values:" files, real and complex flags. A complex plot
gives complex128 arrays for every vector, the scale included. Names are
matched without regard to case, and a node may be named with or without
v( ) when that picks one vector only.

Anything short of a whole, well-formed plot raises RawFileError.
"""

import os
import re

import numpy as np

REQUIRED = ("plotname", "flags", "no. variables", "no. points")
NEXT_PLOT = re.compile(r"^[A-Za-z][A-Za-z. ]*:", re.MULTILINE)


class RawFileError(Exception):
    """The raw file is missing, malformed or truncated, or lacks a vector."""


class Raw:
    """One plot: its title, plot name, vector names and data."""

    def __init__(self, title, plotname, names, columns):
        self.title = title
        self.plotname = plotname
        self.names = names
        self._columns = columns

    def __len__(self):
        return len(self._columns[0])

    def __contains__(self, name):
        return len(self._matches(name)) == 1

    def __getitem__(self, name):
        found = self._matches(name)
        if not found:
            raise RawFileError(f"no vector {name!r} in plot {self.plotname!r}; vectors: {', '.join(self.names)}")
        if len(found) > 1:
            raise RawFileError(f"vector name {name!r} is ambiguous: {', '.join(self.names[i] for i in found)}")
        return self._columns[found[0]]

    def _matches(self, name):
        wanted = name.strip().lower()
        bare = wanted[2:-1] if wanted.startswith("v(") and wanted.endswith(")") else wanted
        found = []
        for index, each in enumerate(self.names):
            other = each.lower()
            other_bare = other[2:-1] if other.startswith("v(") and other.endswith(")") else other
            if other == wanted or other_bare == bare:
                found.append(index)
        return found


def read(path):
    """The last plot of the raw file at path."""
    return read_all(path)[-1]


def read_all(path):
    """Every plot of the raw file at path, in file order."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _line(data, position, path):
    """The text line at position, without its newline, and the next position."""
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline")
    try:
        return data[position:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header holds a non-ASCII byte near offset {position}") from None


def _plot(data, position, path):
    """Parse one plot from position; return it and the position after it."""
    header = {}
    names = []
    while True:
        text, position = _line(data, position, path)
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or not key or key[0].isdigit():
            raise RawFileError(f"{path}: bad header line {text!r}")
        if key in ("values", "binary"):
            break
        if key == "variables":
            names = _variables(data, position, path, header)
            for _ in names:
                _, position = _line(data, position, path)
            continue
        header[key] = value.strip()
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    if not names:
        raise RawFileError(f"{path}: header has no Variables table")
    flags = header["flags"].lower().split()
    complex_data = "complex" in flags
    if not complex_data and "real" not in flags:
        raise RawFileError(f"{path}: flags {header['flags']!r} are neither real nor complex")
    points = _count(header["no. points"], "No. Points", path)
    if key == "binary":
        columns, position = _binary(data, position, path, len(names), points, complex_data)
    else:
        columns, position = _ascii(data, position, path, len(names), points, complex_data)
    return Raw(header.get("title", ""), header["plotname"], names, columns), position


def _count(text, what, path):
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{path}: {what} is {text!r}, not a count") from None
    if value < 0:
        raise RawFileError(f"{path}: {what} is negative")
    return value


def _variables(data, position, path, header):
    """Names from the Variables table that starts at position."""
    if "no. variables" not in header:
        raise RawFileError(f"{path}: Variables table comes before No. Variables")
    count = _count(header["no. variables"], "No. Variables", path)
    if count == 0:
        raise RawFileError(f"{path}: No. Variables is 0")
    names = []
    for index in range(count):
        text, position = _line(data, position, path)
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad Variables line {text!r}, expected variable {index}")
        names.append(fields[1])
    return names


def _binary(data, position, path, variables, points, complex_data):
    width = 2 if complex_data else 1
    size = points * variables * width * 8
    block = data[position:position + size]
    if len(block) < size:
        raise RawFileError(f"{path}: truncated, {len(block)} data bytes of {size} for {points} points")
    position += size
    rest = data[position:position + 6]
    if rest and not (rest.startswith(b"Title:") or rest.startswith(b"Plotna")):
        raise RawFileError(f"{path}: {len(data) - position} bytes after {points} points, more than the header says")
    table = np.frombuffer(block, dtype="<f8").reshape(points, variables * width)
    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return [np.array(table[:, index]) for index in range(variables)], position


def _ascii(data, position, path, variables, points, complex_data):
    """Values of an ASCII plot: each point is its index then one value a variable."""
    text = data[position:].decode("latin-1")
    following = NEXT_PLOT.search(text)
    end = following.start() if following else len(text)
    tokens = text[:end].split()
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: truncated, {len(tokens)} values of {expected} for {points} points")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: {len(tokens)} values where {points} points need {expected}")
    table = np.empty((points, variables), dtype=complex if complex_data else float)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is numbered {row[0]!r}")
        for index, token in enumerate(row[1:]):
            table[point, index] = _number(token, complex_data, path, point)
    return [table[:, index].copy() for index in range(variables)], position + end


def _number(token, complex_data, path, point):
    try:
        if complex_data:
            real, comma, imag = token.partition(",")
            if not comma:
                raise ValueError(token)
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: value {token!r} of point {point} is not a number") from None
