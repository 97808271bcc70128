from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"plot '{self.name}' has no vector '{name}'") from None


def read(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as failure:
        raise RawFileError(f"{path}: {failure.strerror}") from failure
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_plot(data, position, path):
    header, position, encoding = read_header(data, position, path)

    flags = header.get("flags", "").lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags '{header.get('flags')}'")

    names = header["variables"]
    points = header["points"]
    plot = Plot(header.get("title", ""), header.get("plotname", ""), is_complex)

    if encoding == "binary":
        values, position = read_binary_values(data, position, len(names), points, is_complex, path)
    else:
        values, position = read_ascii_values(data, position, len(names), points, is_complex, path)

    for index, name in enumerate(names):
        plot.vectors[name] = values[:, index]
    return plot, position


# HEADER
def read_header(data, position, path):
    header = {}
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its values")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        keyword, _, value = line.partition(":")
        keyword = keyword.strip().lower()
        value = value.strip()

        if keyword in ("values", "binary"):
            check_header(header, path)
            return header, position, "binary" if keyword == "binary" else "ascii"

        if keyword == "variables":
            count = header.get("count")
            if count is None:
                raise RawFileError(f"{path}: variable list before its count")
            header["variables"], position = read_variable_names(data, position, count, path)
        elif keyword == "no. variables":
            header["count"] = parse_count(value, "variables", path)
        elif keyword == "no. points":
            header["points"] = parse_count(value, "points", path)
        elif keyword in ("title", "plotname", "flags"):
            header[keyword] = value
        elif not line.strip() or keyword in ("date", "command", "option"):
            continue
        else:
            raise RawFileError(f"{path}: unexpected header line '{line[:60]}'")


def read_variable_names(data, position, count, path):
    names = []
    for expected in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: variable list is cut short")
        fields = data[position:end].decode("latin-1").split()
        position = end + 1
        if len(fields) < 3 or fields[0] != str(expected):
            raise RawFileError(f"{path}: garbled variable line {expected}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector names")
    return names, position


def parse_count(text, what, path):
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{path}: bad number of {what} '{text}'") from None
    if count < 1:
        raise RawFileError(f"{path}: number of {what} is {count}")
    return count


def check_header(header, path):
    for key, words in (("count", "No. Variables"), ("points", "No. Points"),
                       ("variables", "Variables"), ("flags", "Flags")):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{words}'")


# VALUES
def read_binary_values(data, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = width * count * points
    if position + size > len(data):
        raise RawFileError(f"{path}: binary data is cut short")

    # Complex words are taken as they stand, because building them by arithmetic turns an
    # imaginary -0.0 into +0.0 and flips np.angle of a negative real value from -pi to pi.
    dtype = "<c16" if is_complex else "<f8"
    values = np.frombuffer(data, dtype=dtype, count=count * points, offset=position)
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: binary data holds nan or inf")
    return values, position + size


def read_ascii_values(data, position, count, points, is_complex, path):
    dtype = complex if is_complex else float
    values = np.empty((points, count), dtype=dtype)
    tokens, position = ascii_tokens(data, position, points * (count + 1), path)

    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is out of order")
        for index, token in enumerate(row[1:]):
            values[point, index] = parse_value(token, is_complex, path)
    return values, position


def ascii_tokens(data, position, wanted, path):
    tokens = []
    while len(tokens) < wanted:
        # A line without its newline was cut off, perhaps inside a number.
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: ascii values are cut short")
        line = data[position:end].decode("latin-1")
        if ":" in line:
            raise RawFileError(f"{path}: ascii values are cut short")
        tokens.extend(line.split())
        position = end + 1
    if len(tokens) != wanted:
        raise RawFileError(f"{path}: ascii values do not match the header")
    return tokens, position


def parse_value(token, is_complex, path):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            value = complex(float(real), float(imaginary))
        else:
            value = float(token)
    except ValueError:
        raise RawFileError(f"{path}: garbled value '{token}'") from None
    if not np.isfinite(value):
        raise RawFileError(f"{path}: value '{token}' is not finite")
    return value
