# ---------------------------------------------------------------------------
# ngspice.py   reading ngspice tables and printed figures
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that can't be taken from what the simulator wrote."""


def read_table(path):
    """Columns of a file from ngspice's wrdata with wr_vecnames and wr_singlescale.

    A complex vector comes as two columns under one name (real, imaginary) and is
    returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            if name in columns:
                raise MeasureError(f"{path}: vector {name} appears twice")
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name} (have {', '.join(table)})")
    return table[name]


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_values(text):
    """The figures printed as 'name = number' in a log, last one winning."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and _is_number(match[2]):
            values[match[1].lower()] = float(match[2])
    return values


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False
