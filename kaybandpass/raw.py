"""ngspice raw file reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
KNOWN_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions", "command", "option", "offset"}
FLAG_WORDS = {"real", "complex", "padded", "unpadded", "double"}


class RawFileError(ValueError):
    pass


class MissingVariableError(RawFileError, KeyError):
    pass


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: str
    names: list
    types: list
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    @property
    def points(self):
        return len(next(iter(self.data.values()))) if self.data else 0

    def __getitem__(self, name):
        key = name.lower()
        for variable in self.names:
            if variable.lower() == key:
                return self.data[variable]
        raise MissingVariableError(f"variable {name!r} is not in plot {self.plotname!r} (has {', '.join(self.names)})")

    def __contains__(self, name):
        return name.lower() in (variable.lower() for variable in self.names)


def _read_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError("header ends before its data section")
    return blob[position:end].decode("ascii", errors="strict").rstrip("\r"), end + 1


def _parse_header(blob, position):
    header = {}
    names, types = [], []
    while True:
        try:
            line, position = _read_line(blob, position)
        except UnicodeDecodeError as error:
            raise RawFileError(f"header is not text: {error}") from None
        if not line.strip():
            continue
        key, separator, value = line.partition(":")
        if not separator:
            raise RawFileError(f"header line does not parse: {line!r}")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return header, names, types, key, position
        if key == "variables":
            count = _header_count(header, "no. variables")
            if value.strip():
                raise RawFileError(f"unexpected text after Variables: {value!r}")
            for index in range(count):
                line, position = _read_line(blob, position)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"variable line {index} does not parse: {line!r}")
                names.append(fields[1])
                types.append(fields[2])
            continue
        if key not in KNOWN_KEYS:
            raise RawFileError(f"unknown header line: {line!r}")
        header[key] = value.strip()


def _header_count(header, key):
    if key not in header:
        raise RawFileError(f"header has no {key!r} line before the variables")
    try:
        count = int(header[key])
    except ValueError:
        raise RawFileError(f"{key!r} is not an integer: {header[key]!r}") from None
    if count < 0 or (key == "no. variables" and count < 1):
        raise RawFileError(f"{key!r} is out of range: {count}")
    return count


def _check_header(header, names):
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"header has no {key!r} line")
    variables = _header_count(header, "no. variables")
    if len(names) != variables:
        raise RawFileError(f"header lists {len(names)} variables, expected {variables}")
    if len(set(name.lower() for name in names)) != len(names):
        raise RawFileError("a variable name appears twice")
    words = set(header["flags"].lower().split())
    if not words <= FLAG_WORDS or len(words & {"real", "complex"}) != 1:
        raise RawFileError(f"flags do not parse: {header['flags']!r}")
    return variables, _header_count(header, "no. points"), "complex" in words


def _next_plot_or_end(blob, position):
    rest = blob[position:].lstrip(b"\r\n\t ")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{len(rest)} bytes of unexpected data after the last point")
    return len(blob) - len(rest)


def _binary_values(blob, position, variables, points, is_complex):
    width = 2 if is_complex else 1
    count = points * variables * width
    size = 8 * count
    if len(blob) - position < size:
        raise RawFileError(f"binary data is truncated: {len(blob) - position} bytes, expected {size}")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position).reshape(points, variables * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, position + size


_HEADER_LINE = re.compile(rb"^[A-Za-z][A-Za-z. ]*:", re.M)


def _ascii_values(blob, position, variables, points, is_complex):
    match = _HEADER_LINE.search(blob, position)
    end = match.start() if match else len(blob)
    tokens = blob[position:end].split()
    expected = points * (variables + 1)
    if len(tokens) != expected:
        raise RawFileError(f"ascii data has {len(tokens)} fields, expected {expected}")

    kind = complex if is_complex else float
    values = np.empty((points, variables), dtype=kind)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point).encode():
            raise RawFileError(f"ascii point {point} has index {row[0]!r}")
        for index, token in enumerate(row[1:]):
            try:
                if is_complex:
                    real, separator, imaginary = token.partition(b",")
                    if not separator:
                        raise ValueError("complex value without a comma")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(token)
            except ValueError:
                raise RawFileError(f"ascii value {token!r} at point {point} does not parse") from None
    return values, end


def read_raw(path):
    """Return every plot in an ngspice raw file as a list of RawPlot."""
    blob = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(blob):
        header, names, types, section, position = _parse_header(blob, position)
        variables, points, is_complex = _check_header(header, names)
        if section == "binary":
            values, position = _binary_values(blob, position, variables, points, is_complex)
        else:
            values, position = _ascii_values(blob, position, variables, points, is_complex)
        position = _next_plot_or_end(blob, position)
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"plot {header['plotname']!r} holds values that are not finite")
        data = {name: values[:, index].copy() for index, name in enumerate(names)}
        plots.append(RawPlot(header.get("title", ""), header["plotname"], header["flags"], names, types, data))
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def read_vectors(path, names, plot=-1):
    """Return the named variables of one plot (the last by default) as numpy arrays."""
    selected = read_raw(path)[plot]
    return {name: selected[name] for name in names}
