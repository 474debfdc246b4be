import dataclasses
import pathlib
import re

import numpy as np

from .runner import SimulationError

HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions", "command", "option")


@dataclasses.dataclass
class Plot:
    path: str
    index: int  # 0-based position in its file
    name: str
    title: str
    variables: list  # (name, type), lowercase
    values: np.ndarray  # points by variables

    def scale(self):
        """The plot's scale (time or a sweep) as (name, column), or None for an operating point."""
        name, kind = self.variables[0]
        if kind == "time" or name.endswith("-sweep"):
            return name, self.values[:, 0]
        return None

    def voltages(self):
        """Column of each node voltage, by node name without v()."""
        found = {}
        for column, (name, kind) in enumerate(self.variables):
            if kind != "voltage":
                continue
            match = re.fullmatch(r"v\((.+)\)", name)
            found.setdefault(match[1] if match else name, column)
        return found

    def where(self):
        return f"{self.path}, plot {self.index + 1} ({self.name})"


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SimulationError(f"cannot read raw file {path} ({error.strerror or error})") from error
    plots, at = [], 0
    while True:
        while at < len(data) and data[at:at + 1] in (b"\n", b"\r", b" ", b"\t"):
            at += 1
        if at >= len(data):
            break
        plot, at = read_plot(path, data, at, len(plots))
        plots.append(plot)
    if not plots:
        raise SimulationError(f"{path}: empty raw file")
    return plots


def next_line(data, at):
    end = data.find(b"\n", at)
    end = len(data) if end < 0 else end
    return data[at:end].decode("latin-1").rstrip("\r"), end + 1


def header_number(path, where, header, key):
    if key not in header:
        raise SimulationError(f"{path}: {where} has no '{key.title()}:' line")
    try:
        number = int(header[key])
    except ValueError:
        raise SimulationError(f"{path}: {where} has '{key.title()}: {header[key]}', which is no count") from None
    if number < 0:
        raise SimulationError(f"{path}: {where} has a negative '{key.title()}'")
    return number


def read_plot(path, data, at, index):
    where = f"plot {index + 1}"
    header = {}

    # header lines
    while True:
        if at >= len(data):
            raise SimulationError(f"{path}: {where} ends in its header, before 'Variables:'")
        line, at = next_line(data, at)
        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables" and colon:
            break
        if not colon or key not in HEADER_KEYS:
            shown = line if line.isprintable() else repr(line[:40])
            raise SimulationError(f"{path}: {where}: '{shown[:60]}' is not a raw file header line")
        if key in header and key not in ("command", "option"):
            raise SimulationError(f"{path}: {where} has a second '{key.title()}:' line before its variables")
        header[key] = rest.strip()
    if "plotname" not in header:
        raise SimulationError(f"{path}: {where} has no 'Plotname:' line")
    where = f"plot {index + 1} ({header['plotname']})"
    flags = header.get("flags")
    if flags is None:
        raise SimulationError(f"{path}: {where} has no 'Flags:' line")
    words = flags.lower().split()
    if "complex" in words:
        raise SimulationError(f"{path}: {where} holds complex data; only real plots can be judged")
    if "real" not in words or any(word not in ("real", "padded") for word in words):
        raise SimulationError(f"{path}: {where} has 'Flags: {flags}'; only 'real' is read")
    count = header_number(path, where, header, "no. variables")
    points = header_number(path, where, header, "no. points")
    if count == 0:
        raise SimulationError(f"{path}: {where} has no variables")

    # variables
    first = rest.strip()
    variables = []
    for number in range(count):
        if number or not first:
            if at >= len(data):
                raise SimulationError(f"{path}: {where} ends after {number} of its {count} variables")
            line, at = next_line(data, at)
        else:
            line = first
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise SimulationError(f"{path}: {where}: variable line '{line.strip()[:60]}' is not variable {number}")
        variables.append((fields[1].lower(), fields[2].lower()))

    # values
    line, at = next_line(data, at)
    kind = line.strip().lower()
    if kind == "binary:":
        values, at = binary_values(path, where, data, at, points, count)
    elif kind == "values:":
        values, at = ascii_values(path, where, data, at, points, count)
    else:
        raise SimulationError(f"{path}: {where}: expected 'Values:' or 'Binary:' after {count} variables, "
                          f"found '{line.strip()[:60]}'")
    return Plot(str(path), index, header["plotname"], header.get("title", ""), variables, values), at


def binary_values(path, where, data, at, points, count):
    size = points * count * 8
    if len(data) - at < size:
        held = (len(data) - at) // (count * 8)
        raise SimulationError(f"{path}: {where}: fewer points than the header says "
                          f"(the file holds {held} of {points}, {size - (len(data) - at)} bytes short)")
    values = np.frombuffer(data, "<f8", points * count, at).reshape(points, count)
    return values.copy(), at + size


def ascii_values(path, where, data, at, points, count):
    lines = []
    while at < len(data):
        line, after = next_line(data, at)
        if line[:1].isalpha():
            break
        lines.append(line)
        at = after
    tokens = " ".join(lines).split()
    width = count + 1
    if len(tokens) < points * width:
        raise SimulationError(f"{path}: {where}: fewer points than the header says "
                          f"(the file holds {len(tokens) // width} of {points})")
    if len(tokens) > points * width:
        raise SimulationError(f"{path}: {where}: more values than the header's {points} points of {count} variables")
    table = np.array(tokens, dtype=object).reshape(points, width) if points else np.empty((0, width), object)
    for number, label in enumerate(table[:, 0]):
        if label != str(number):
            raise SimulationError(f"{path}: {where}: point {number} is numbered '{label}'")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        for number, row in enumerate(table[:, 1:]):
            for token in row:
                try:
                    float(token)
                except ValueError:
                    raise SimulationError(f"{path}: {where}: unreadable number '{token}' at point {number}") from None
        raise
    return values.reshape(points, count), at
