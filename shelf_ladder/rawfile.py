"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """A raw file is missing, truncated or not in the ngspice format."""


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list
    data: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"{name!r} is not in plot {self.name!r}; it holds {', '.join(self.variables)}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data


def read(path):
    """Return every plot in the raw file at path, in file order."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error}") from error
    if not blob:
        raise RawFileError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def read_plot(path, name_contains=""):
    """Return the last plot whose name holds name_contains (case-insensitive)."""
    plots = [plot for plot in read(path) if name_contains.lower() in plot.name.lower()]
    if not plots:
        raise RawFileError(f"raw file {path} has no plot named like {name_contains!r}")
    return plots[-1]


def _next_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"raw file {path} ends inside its header")
    try:
        text = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise RawFileError(f"raw file {path} has a garbled header") from error
    return text, end + 1


def _read_plot(blob, position, path):
    # read the header fields up to the variable list
    header = {}
    while True:
        line, position = _next_line(blob, position, path)
        if line.startswith("Variables:"):
            break
        if line.startswith(("Binary:", "Values:")):
            raise RawFileError(f"raw file {path} has no variable list")
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"raw file {path} has a garbled header line {line[:60]!r}")
        header[key.strip()] = value.strip()
    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"raw file {path} has no '{key}' header line")
    title, name, flags = header["Title"], header["Plotname"], header["Flags"]
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise RawFileError(f"raw file {path} has a garbled variable or point count") from error
    if count < 1 or points < 0:
        raise RawFileError(f"raw file {path} declares {count} variables and {points} points")

    variables = []
    for index in range(count):
        line, position = _next_line(blob, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"raw file {path} has a garbled variable line {line!r}")
        variables.append(fields[1].lower())

    line, position = _next_line(blob, position, path)
    is_complex = "complex" in flags
    if line.startswith("Binary:"):
        values, position = _read_binary(blob, position, count, points, is_complex, path)
    elif line.startswith("Values:"):
        values, position = _read_ascii(blob, position, count, points, is_complex, path)
    else:
        raise RawFileError(f"raw file {path} has {line[:40]!r} where its data should start")

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"raw file {path} holds values that are not finite")
    plot = Plot(title, name, flags, variables)
    for index, variable in enumerate(variables):
        plot.data[variable] = values[:, index]
    return plot, position


def _read_binary(blob, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = count * points * width
    chunk = blob[position:position + size]
    if len(chunk) != size:
        raise RawFileError(f"raw file {path} is truncated: {len(chunk)} of {size} data bytes")
    numbers = np.frombuffer(chunk, dtype="<f8")
    if is_complex:
        numbers = numbers[0::2] + 1j * numbers[1::2]
    return numbers.reshape(points, count), position + size


def _read_ascii(blob, position, count, points, is_complex, path):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            line, position = _next_line(blob, position, path)
            # points are separated by blank lines
            while index == 0 and not line.strip():
                line, position = _next_line(blob, position, path)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"raw file {path} has a garbled data line {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"raw file {path} has a garbled data line {line!r}")
                text = fields[0]
            try:
                if is_complex:
                    real, imaginary = text.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(text)
            except ValueError as error:
                raise RawFileError(f"raw file {path} has a garbled number {text!r}") from error
    return values, position
