"""ngspice ASCII raw file reader"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from elavo import MeasurementError


@dataclass
class Plot:
    name: str
    flags: str
    names: list
    types: list
    values: dict = field(default_factory=dict)
    points: int = 0

    def __getitem__(self, name):
        return self.values[name]


def _header_value(path, lines, index, key):
    if index >= len(lines) or not lines[index].startswith(key):
        found = lines[index].strip() if index < len(lines) else "end of file"
        raise MeasurementError(f"{path}: expected '{key}' at line {index + 1}, found '{found}'")
    return lines[index][len(key):].strip()


def _to_int(path, text, what):
    try:
        return int(text)
    except ValueError:
        raise MeasurementError(f"{path}: {what} '{text}' is not an integer") from None


def _number_repeats(names):
    seen = {}
    numbered = []
    for name in names:
        seen[name] = seen.get(name, 0) + 1
        numbered.append(name if seen[name] == 1 else f"{name}#{seen[name]}")
    return numbered


def read_raw(path, repeats=False):
    """Read every plot of an ASCII raw file, as ngspice 'write' makes it with filetype=ascii.

    With repeats, a name that a plot repeats is kept as NAME#2, NAME#3 and so on.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file not found")
    data = path.read_bytes()
    if b"\nBinary:" in data:
        raise MeasurementError(f"{path}: binary raw file, write it after 'set filetype=ascii'")
    try:
        lines = data.decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file (byte {error.start})") from None

    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue

        # Read the header
        _header_value(path, lines, index, "Title:")
        index += 1
        if index < len(lines) and lines[index].startswith("Date:"):
            index += 1
        if index < len(lines) and lines[index].startswith("Command:"):
            index += 1
        name = _header_value(path, lines, index, "Plotname:")
        flags = _header_value(path, lines, index + 1, "Flags:")
        count = _to_int(path, _header_value(path, lines, index + 2, "No. Variables:"), "variable count")
        points = _to_int(path, _header_value(path, lines, index + 3, "No. Points:"), "point count")
        while index < len(lines) and not lines[index].startswith("Variables:"):
            index += 1
        _header_value(path, lines, index, "Variables:")
        index += 1
        if count < 1 or points < 1:
            raise MeasurementError(f"{path}: plot '{name}' has {count} variables and {points} points")

        # Split variable lines on tabs because names hold spaces
        names, types = [], []
        for number in range(count):
            if index >= len(lines):
                raise MeasurementError(f"{path}: variable list of '{name}' ends after {number} of {count}")
            fields = [part for part in lines[index].strip().split("\t") if part]
            if len(fields) < 3 or fields[0] != str(number):
                raise MeasurementError(f"{path}:{index + 1}: garbled variable line '{lines[index].strip()}'")
            names.append(fields[1])
            types.append(fields[2])
            index += 1
        if len(set(names)) != len(names):
            if not repeats:
                raise MeasurementError(f"{path}: plot '{name}' repeats a variable name")
            names = _number_repeats(names)
        _header_value(path, lines, index, "Values:")
        index += 1

        # Read the values: an index, then one number per variable
        complex_data = "complex" in flags
        tokens = []
        needed = points * (count + 1)
        while index < len(lines) and len(tokens) < needed and not lines[index].startswith("Title:"):
            tokens.extend(lines[index].split())
            index += 1
        if len(tokens) != needed:
            raise MeasurementError(
                f"{path}: plot '{name}' holds {len(tokens)} value fields, expected {needed} "
                f"({points} points of {count} variables); the file is truncated or garbled"
            )
        table = np.empty((points, count), dtype=complex if complex_data else float)
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                raise MeasurementError(f"{path}: plot '{name}' point {point} is numbered '{row[0]}'")
            try:
                if complex_data:
                    table[point] = [complex(*map(float, item.split(","))) for item in row[1:]]
                else:
                    table[point] = [float(item) for item in row[1:]]
            except (ValueError, TypeError):
                raise MeasurementError(f"{path}: plot '{name}' point {point} holds a field that is not a number") from None
        if not np.all(np.isfinite(table)):
            raise MeasurementError(f"{path}: plot '{name}' holds a value that is not finite")

        plot = Plot(name=name, flags=flags, names=names, types=types, points=points)
        plot.values = {variable: table[:, column] for column, variable in enumerate(names)}
        plots.append(plot)

    if not plots:
        raise MeasurementError(f"{path}: empty raw file")
    return plots
