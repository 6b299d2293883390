"""Reader for ngspice raw files, binary and ASCII."""

import dataclasses

import numpy as np


class RawFileError(ValueError):
    """The file is not a complete ngspice raw file."""


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict  # lower-case name -> numpy array

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}") from None

    def __contains__(self, name):
        return name.lower() in self.vectors


def read(path):
    """Every plot in the file, in order. A short, cut or garbled file raises RawFileError."""
    data = open(path, "rb").read()
    if not data:
        raise RawFileError(f"{path} is empty")
    plots, position = [], 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def read_plot(path, kind=None):
    """The last plot of the file, or the last whose name contains kind (e.g. 'transient', 'sp analysis')."""
    plots = read(path)
    if kind:
        plots = [plot for plot in plots if kind.lower() in plot.name.lower()]
        if not plots:
            raise RawFileError(f"{path} holds no {kind} plot")
    return plots[-1]


def _read_plot(data, position, path):
    header, count, points = {}, None, None
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            if count is None:
                raise RawFileError(f"{path}: 'Variables' comes before 'No. Variables'")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: the list of variables is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: a variable line reads '{' '.join(words)}'")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
        if key == "no. variables":
            count = _whole(value, path, key)
        elif key == "no. points":
            points = _whole(value, path, key)
    if count is None or points is None or not names:
        raise RawFileError(f"{path}: the header lacks the number of variables or points")
    flags = header.get("flags", "real").lower()
    is_complex = "complex" in flags
    if key == "binary":
        values, position = _binary(data, position, count, points, is_complex, path)
    else:
        values, position = _ascii(data, position, count, points, is_complex, path)
    vectors = {name: values[:, index] for index, name in enumerate(names)}
    return Plot(header.get("title", ""), header.get("plotname", ""), is_complex, vectors), position


def _whole(text, path, key):
    try:
        number = int(text.strip())
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a whole number: {text.strip()}") from None
    if number < 1:
        raise RawFileError(f"{path}: '{key}' is {number}")
    return number


def _binary(data, position, count, points, is_complex, path):
    width = count * (2 if is_complex else 1)
    size = width * points * 8
    if len(data) - position < size:
        raise RawFileError(f"{path}: {points} points need {size} bytes of data, and only {len(data) - position} are there")
    flat = np.frombuffer(data, dtype="<f8", count=width * points, offset=position).reshape(points, width)
    values = flat[:, 0::2] + 1j * flat[:, 1::2] if is_complex else flat.copy()
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: the data hold values that are not finite")
    return values, position + size


def _ascii(data, position, count, points, is_complex, path):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = data[position:].decode("latin-1").split("\n")
    used, row, column = 0, -1, 0
    for line in lines:
        used += len(line) + 1
        words = line.split()
        if not words:
            if row == points - 1 and column == count:
                break
            continue
        if column == count or row < 0:
            if len(words) != 2 or not words[0].isdigit() or int(words[0]) != row + 1:
                raise RawFileError(f"{path}: expected point {row + 1}, read '{line.strip()}'")
            row, column = row + 1, 0
            words = words[1:]
        if len(words) != 1:
            raise RawFileError(f"{path}: a value line reads '{line.strip()}'")
        values[row, column] = _number(words[0], is_complex, path)
        column += 1
        if row == points - 1 and column == count:
            break
    if row != points - 1 or column != count:
        raise RawFileError(f"{path}: the data end at point {max(row, 0)} of {points}")
    return values, min(position + used, len(data))


def _number(word, is_complex, path):
    try:
        if is_complex:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{path}: '{word}' is not a number") from None
