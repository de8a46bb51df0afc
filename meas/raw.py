"""Reader for ngspice raw files, binary and ASCII, one or several plots per file."""

import math
from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    pass


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
               "dimensions", "command", "option")
KNOWN_FLAGS = ("real", "complex", "padded", "unpadded")


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list
    types: list
    data: list = field(repr=False)
    path: str = ""

    @property
    def is_complex(self):
        return self.flags == "complex"

    @property
    def points(self):
        return len(self.data[0]) if self.data else 0

    def index(self, name):
        wanted = name.strip().lower()
        for position, variable in enumerate(self.variables):
            if variable.lower() == wanted:
                return position
        raise RawError(f"{self.path}: plot '{self.name}' has no vector '{name}' "
                       f"(it holds {', '.join(self.variables)})")

    def __contains__(self, name):
        wanted = name.strip().lower()
        return any(variable.lower() == wanted for variable in self.variables)

    def __getitem__(self, name):
        return self.data[self.index(name)]


def _next_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: file ends inside a plot header (truncated)")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _header_int(header, key, path):
    text = header.get(key)
    if text is None:
        raise RawError(f"{path}: header has no '{key}' line")
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: bad '{key}' value '{text}'") from None
    if value < 0 or (key == "no. variables" and value < 1):
        raise RawError(f"{path}: bad '{key}' value '{text}'")
    return value


def _parse_header(blob, position, path):
    header = {}
    variables = []
    types = []

    while True:
        line, position = _next_line(blob, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: garbled header line '{line[:60]}'")
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for expected in range(count):
                line, position = _next_line(blob, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(expected):
                    raise RawError(f"{path}: garbled variable line '{line[:60]}'")
                variables.append(fields[1])
                types.append(fields[2])
            continue
        if key not in HEADER_KEYS:
            raise RawError(f"{path}: garbled header line '{line[:60]}'")
        if key == "option":
            continue
        header[key] = value.strip()

    if "title" not in header or "plotname" not in header:
        raise RawError(f"{path}: header lacks Title or Plotname")
    flags = header.get("flags", "").lower().split()
    if not flags or any(flag not in KNOWN_FLAGS for flag in flags):
        raise RawError(f"{path}: unknown flags '{header.get('flags', '')}'")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: flags must say either real or complex, not '{header['flags']}'")
    count = _header_int(header, "no. variables", path)
    if len(variables) != count:
        raise RawError(f"{path}: header lists {len(variables)} variables, expected {count}")
    points = _header_int(header, "no. points", path)

    return header, "complex" if "complex" in flags else "real", variables, types, points, key, position


def _read_binary(blob, position, flags, count, points, path):
    width = 2 if flags == "complex" else 1
    size = points * count * width * 8
    if len(blob) - position < size:
        raise RawError(f"{path}: binary data truncated ({len(blob) - position} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    if width == 2:
        table = values[..., 0] + 1j * values[..., 1]
    else:
        table = values[..., 0].copy()
    return table.T, position + size


def _parse_number(text, flags, path):
    try:
        if flags == "complex":
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: garbled value '{text[:40]}'") from None


def _read_ascii(blob, position, flags, count, points, path):
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    chunk = blob[position:end]
    if not chunk.endswith(b"\n"):
        raise RawError(f"{path}: ASCII data truncated (no line end after the last value)")
    tokens = chunk.decode("latin-1").split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawError(f"{path}: ASCII data truncated ({len(tokens)} of {expected} fields)")
    if len(tokens) > expected:
        raise RawError(f"{path}: ASCII data has {len(tokens) - expected} fields too many")

    table = np.zeros((count, points), dtype=complex if flags == "complex" else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: garbled point index '{row[0][:40]}', expected {point}")
        for variable in range(count):
            table[variable, point] = _parse_number(row[variable + 1], flags, path)
    return table, end


def read_raw(path):
    """Return every plot in an ngspice raw file, in file order.

    Vectors of complex plots are complex arrays, except the scale (the first
    variable, frequency), which is returned as its real part.
    """
    path = str(path)
    with open(path, "rb") as stream:
        blob = stream.read()

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        header, flags, variables, types, points, kind, position = _parse_header(blob, position, path)
        if kind == "binary":
            table, position = _read_binary(blob, position, flags, len(variables), points, path)
        else:
            table, position = _read_ascii(blob, position, flags, len(variables), points, path)

        # keep only the real part of the scale, whose imaginary half ngspice -r leaves uninitialized
        vectors = [np.array(row) for row in table]
        if flags == "complex":
            vectors[0] = vectors[0].real.copy()

        plots.append(Plot(title=header["title"], name=header["plotname"], flags=flags,
                          variables=variables, types=types, data=vectors, path=path))

    if not plots:
        raise RawError(f"{path}: no plots in file")
    return plots


def find_plot(plots, vectors=(), name_contains=None):
    """Return the one plot that holds all the given vectors and whose name matches."""
    matches = []
    for plot in plots:
        if name_contains is not None and name_contains.lower() not in plot.name.lower():
            continue
        if all(vector in plot for vector in vectors):
            matches.append(plot)

    where = plots[0].path if plots else "raw file"
    wanted = []
    if name_contains is not None:
        wanted.append(f"name containing '{name_contains}'")
    if vectors:
        wanted.append("vectors " + ", ".join(vectors))
    wanted = " and ".join(wanted) or "any plot"
    if not matches:
        names = "; ".join(plot.name for plot in plots)
        raise RawError(f"{where}: no plot with {wanted} (plots: {names})")
    if len(matches) > 1:
        raise RawError(f"{where}: {len(matches)} plots with {wanted}, expected one")
    return matches[0]


def read_plot(path, name_contains=None):
    """Return the one plot of a raw file whose Plotname contains the given text."""
    return find_plot(read_raw(path), name_contains=name_contains)


def finite_number(text, what):
    """A printed figure as a float, which must be a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} reads '{text}'") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return value
