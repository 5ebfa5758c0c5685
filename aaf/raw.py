import re

import numpy as np

HEADER_KEYS = {"title", "date", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "command", "option"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf)",
                    re.IGNORECASE)
WHITESPACE = b" \t\r\n"


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, flags, vectors):
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector {name}") from None


def read_plots(path):
    data = open(path, "rb").read()
    plots = []
    position = skip_blank(data, 0)
    while position < len(data):
        plot, position = read_one(data, position)
        plots.append(plot)
        position = skip_blank(data, position)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_plot(path, kind=None):
    plots = read_plots(path)
    if kind is not None:
        plots = [plot for plot in plots
                 if plot.name.lower().startswith(kind.lower())]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots of kind {kind}, not one")
    return plots[0]


def skip_blank(data, position):
    while position < len(data) and data[position] in WHITESPACE:
        position += 1
    return position


def next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError("raw file cut short")
    return data[position:end].decode("latin-1").strip(), end + 1


def read_one(data, position):
    fields, position = read_header(data, position)
    flags = fields["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags) or "unpadded" in flags:
        raise RawError(f"unsupported flags: {fields['flags']}")
    is_complex = "complex" in flags
    count = whole_number(fields["no. variables"])
    points = whole_number(fields["no. points"])
    if count < 1:
        raise RawError("a plot without variables")
    names, position = read_variables(data, position, count)
    marker, position = next_line(data, position)
    if marker == "Binary:":
        table, position = binary_values(data, position, points, count,
                                        is_complex)
    elif marker == "Values:":
        table, position = ascii_values(data, position, points, count,
                                       is_complex)
    else:
        raise RawError(f"expected Binary: or Values:, found {marker!r}")
    vectors = {}
    for index, name in enumerate(names):
        column = table[:, index]
        if is_complex and index == 0 and not column.imag.any():
            column = column.real
        vectors[name] = column
    return Plot(fields["plotname"], flags, vectors), position


def read_header(data, position):
    fields = {}
    while True:
        line, position = next_line(data, position)
        if line == "Variables:":
            break
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawError(f"garbled header line: {line!r}")
        fields[key] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"header line '{key}' missing")
    return fields, position


def whole_number(text):
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"not a count: {text!r}")
    return int(text)


def read_variables(data, position, count):
    names = []
    for index in range(count):
        line, position = next_line(data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"garbled variable line: {line!r}")
        name = fields[1].lower()
        # some ngspice versions name branch currents vdd#branch
        if name.endswith("#branch"):
            name = f"i({name[:-7]})"
        if name in names:
            raise RawError(f"variable {name} given twice")
        names.append(name)
    return names, position


def binary_values(data, position, points, count, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width
    if len(data) - position < 8 * size:
        raise RawError("raw file cut short in the binary data")
    table = np.frombuffer(data, "<f8", size, position).reshape(points, count,
                                                               width)
    if is_complex:
        table = table[..., 0] + 1j * table[..., 1]
    else:
        table = table[..., 0].copy()
    return table, position + 8 * size


def ascii_values(data, position, points, count, is_complex):
    table = np.empty((points, count), complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            position = skip_blank(data, position)
            line, position = next_line(data, position)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"garbled data line: {line!r}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawError(f"garbled data line: {line!r}")
            table[point, index] = number(fields[0], is_complex)
    return table, position


def number(text, is_complex):
    parts = text.split(",")
    if len(parts) != (2 if is_complex else 1):
        raise RawError(f"unparsable number: {text!r}")
    for part in parts:
        if not NUMBER.fullmatch(part):
            raise RawError(f"unparsable number: {text!r}")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])
