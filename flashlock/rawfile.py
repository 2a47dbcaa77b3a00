import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read_ascii(path):
    """Every plot of an ngspice ASCII raw file, in file order, as (plot name, {vector: array})."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RawFileError(f"{path} is empty")
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        plot, index = _plot(path, lines, index)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def _plot(path, lines, index):
    fields = {}
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip().lower()] = value.strip()
        index += 1
    try:
        name = fields["plotname"]
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields["flags"].lower()
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: plot header near line {index} lacks its name, flags or counts") from None
    if index >= len(lines) or count < 1 or points < 1:
        raise RawFileError(f"{path}: plot {name!r} has no variables or no points")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise RawFileError(f"{path}: unreadable variable line {line!r}")
        names.append(parts[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise RawFileError(f"{path}: plot {name!r} has no Values section after its {count} variables")
    index += 1

    complex_values = "complex" in flags
    values = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for variable in range(count):
            # ngspice leaves a blank line between points
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawFileError(f"{path}: plot {name!r} ends inside point {point}")
            parts = lines[index].split()
            index += 1
            if variable == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawFileError(f"{path}: point {point} of plot {name!r} starts with {lines[index - 1]!r}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawFileError(f"{path}: unreadable value line {lines[index - 1]!r}")
                text = parts[0]
            values[point, variable] = _number(path, text, complex_values)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: plot {name!r} holds NaN or infinite values")
    return (name, {vector: values[:, column] for column, vector in enumerate(names)}), index


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _number(path, text, complex_value):
    parts = text.split(",") if complex_value else [text]
    if len(parts) != (2 if complex_value else 1) or not all(NUMBER.match(part) for part in parts):
        raise RawFileError(f"{path}: {text!r} is not a number")
    return complex(float(parts[0]), float(parts[1])) if complex_value else float(parts[0])
