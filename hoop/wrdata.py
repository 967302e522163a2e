"""Reader for ngspice wrdata files and log scalars."""

import math
import re
from pathlib import Path

import numpy as np

from hoop import MeasurementError


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text()
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return text


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path, require=()):
    """Return {name: array} from a wrdata file, complex where a name comes as a pair."""
    lines = [line.split() for line in _text(path).splitlines() if line.strip()]
    header = [name.lower() for name in lines[0]]
    if all(_is_number(word) for word in header):
        raise MeasurementError(f"{path}: no header line of vector names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, header has {len(header)}")
        try:
            values = [float(word) for word in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    table = np.array(rows)

    # pair up complex columns
    data = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in data:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        if column + 1 < len(header) and header[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1

    scale = data[header[0]]
    if np.iscomplexobj(scale):
        raise MeasurementError(f"{path}: scale {header[0]} is complex")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale {header[0]} is not increasing")

    for name in require:
        vector(data, name, path)
    return data


def scale(data):
    """The first vector of the file (time or frequency)."""
    return next(iter(data.values()))


def vector(data, name, path=""):
    key = name.lower()
    if key not in data:
        where = f"{path}: " if path else ""
        raise MeasurementError(
            f"{where}vector {name} absent (have {', '.join(data)})")
    return data[key]


def read_scalars(path, names):
    """Return {name: float} from `name = value` lines of an ngspice log, last one wins."""
    text = _text(path)
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise MeasurementError(f"{path}: scalar {name} not found")
        try:
            value = float(found[-1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: scalar {name} is {found[-1]}, not a number")
        values[name] = value
    return values
