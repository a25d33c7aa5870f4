import re
from pathlib import Path

import numpy as np

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option"}


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, path, header, names, data):
        self.path = Path(path)
        self.name = header["plotname"]
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[self.names[0]]

    def vector(self, name):
        if name in self.data:
            return self.data[name]

        # ngspice wraps some names in v() or i() when it writes them
        wanted = name.lower()
        matches = [key for key in self.names if key.lower() == wanted or _unwrap(key.lower()) == wanted]
        if len(matches) == 1:
            return self.data[matches[0]]
        if len(matches) > 1:
            raise RawFileError(f"{self.path.name}: vector {name} is ambiguous ({', '.join(matches)})")
        raise RawFileError(f"{self.path.name}: no vector {name} in plot '{self.name}'")


def _unwrap(name):
    match = re.fullmatch(r"[vi]\((.*)\)", name)
    return match.group(1) if match else name


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    content = path.read_bytes()
    if not content:
        raise RawFileError(f"{path.name}: empty raw file")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(path, content, position)
        plots.append(plot)

        # only blank space may follow the last plot
        rest = content[position:]
        if rest.strip() == b"":
            break
        position += len(rest) - len(rest.lstrip())
    return plots


def read_plot(path, plotname=None):
    plots = read(path)
    if plotname is not None:
        plots = [plot for plot in plots if plotname.lower() in plot.name.lower()]
    if len(plots) != 1:
        which = f" named '{plotname}'" if plotname else ""
        raise RawFileError(f"{Path(path).name}: expected one plot{which}, found {len(plots)}")
    return plots[0]


def _read_plot(path, content, start):
    header = {}
    names = []
    position = start
    section = None
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path.name}: header ends before its data section")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if section == "variables" and line.startswith(("\t", " ")) and line.strip():
            names.append(_variable(path, line, len(names)))
            continue
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS | {"variables", "binary", "values"}:
            raise RawFileError(f"{path.name}: unexpected header line '{line[:60]}'")
        if key in ("binary", "values"):
            section = key
            break
        if key == "variables":
            section = "variables"
            if value.strip():
                raise RawFileError(f"{path.name}: unexpected text after 'Variables:'")
            continue
        section = None
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path.name}: header has no '{key}' line")
    variables = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if len(names) != variables:
        raise RawFileError(f"{path.name}: header lists {len(names)} variables but declares {variables}")
    # An operating point has no scale, so ngspice writes its first vector twice.
    scale_copy = points == 1 and len(names) > 1 and names[0] == names[1]
    if len(set(names[1:] if scale_copy else names)) != len(names) - scale_copy:
        raise RawFileError(f"{path.name}: repeated variable names")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawFileError(f"{path.name}: flags '{header['flags']}' are neither real nor complex")

    if section == "binary":
        table, position = _binary(path, content, position, points, variables, complex_data)
    else:
        table, position = _ascii(path, content, position, points, variables, complex_data)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path.name}: plot '{header['plotname']}' holds values that are not finite")
    if points > 1 and not complex_data and np.any(np.diff(table[:, 0]) < 0):
        raise RawFileError(f"{path.name}: scale {names[0]} of plot '{header['plotname']}' is not monotonic")

    data = {}
    for index, name in enumerate(names):
        if scale_copy and index == 1:
            continue
        column = table[:, index]
        if index == 0 and complex_data:
            column = column.real
        data[name] = column
    return Plot(path, header, names, data), position


def _variable(path, line, index):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(f"{path.name}: garbled variable line '{line.strip()[:60]}'")
    return fields[1]


def _count(path, header, key):
    text = header[key]
    if not text.isdigit() or int(text) < 1:
        raise RawFileError(f"{path.name}: '{key}' is '{text}', not a positive count")
    return int(text)


def _binary(path, content, position, points, variables, complex_data):
    width = 2 if complex_data else 1
    count = points * variables * width
    end = position + 8 * count
    if end > len(content):
        raise RawFileError(f"{path.name}: binary data is truncated ({len(content) - position} of {8 * count} bytes)")

    # a following plot must start right after the data block
    rest = content[end:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawFileError(f"{path.name}: data block does not match its header (unexpected bytes after the data)")
    values = np.frombuffer(content, dtype="<f8", count=count, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), end


def _ascii(path, content, position, points, variables, complex_data):
    lines = content[position:].split(b"\n")
    table = np.empty((points, variables), dtype=complex if complex_data else float)
    row = 0
    column = 0
    consumed = 0
    for raw_line in lines:
        if row == points:
            break
        consumed += len(raw_line) + 1
        line = raw_line.decode("latin-1").strip()
        if not line:
            continue
        fields = line.split()
        if column == 0:
            if len(fields) != 2 or fields[0] != str(row):
                raise RawFileError(f"{path.name}: garbled ascii data at point {row}")
            text = fields[1]
        else:
            if len(fields) != 1:
                raise RawFileError(f"{path.name}: garbled ascii data at point {row}")
            text = fields[0]
        table[row, column] = _ascii_value(path, text, complex_data)
        column += 1
        if column == variables:
            column = 0
            row += 1
    if row != points:
        raise RawFileError(f"{path.name}: ascii data is truncated ({row} of {points} points)")

    end = position + consumed
    rest = content[end:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawFileError(f"{path.name}: ascii data does not match its header (unexpected lines after the data)")
    return table, min(end, len(content))


def _ascii_value(path, text, complex_data):
    try:
        if complex_data:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError(text)
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path.name}: '{text[:30]}' is not a number") from None
