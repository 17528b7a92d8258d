import math
import re
from pathlib import Path

import numpy as np

from towba.errors import MeasurementError

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
STRAY = re.compile(r"[^0-9eE+.\-\s]")
MATCH = 1e-6


class Table(dict):
    """Columns of one wrdata table by lower-case name, first column the scale."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


def text(path):
    path = Path(path)
    try:
        # Latin-1 decodes any byte, so a stray one shows up as a field that is not a number
        content = path.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if not content.strip():
        raise MeasurementError(f"{path}: empty file")
    return content


def number(field, where):
    if not NUMBER.fullmatch(field):
        raise MeasurementError(f"{where}: {field!r} is not a number")
    value = float(field)
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {field} overflows")
    return value


def read(path, least_rows=2):
    path = Path(path)
    lines = [
        (line_number, line.split())
        for line_number, line in enumerate(text(path).splitlines(), 1)
        if line.strip()
    ]

    # header
    names = [name.lower() for name in lines[0][1]]
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasurementError(f"{path}: no header line (write it with 'set wr_vecnames')")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(
            f"{path}: column {repeated[0]} appears twice (a complex vector, "
            "or a table written without 'set wr_singlescale')"
        )

    # rows
    rows = lines[1:]
    if len(rows) < least_rows:
        raise MeasurementError(f"{path}: too few data rows ({len(rows)}, {least_rows} needed)")
    for line_number, fields in rows:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path} line {line_number}: {len(fields)} fields, the header names {len(names)}"
            )
    data = numbers(path, rows)

    # scale
    rising = np.diff(data[:, 0]) > 0
    if not rising.all():
        line_number = rows[np.argmin(rising) + 1][0]
        raise MeasurementError(f"{path} line {line_number}: {names[0]} does not increase")

    return Table(path, {name: data[:, index] for index, name in enumerate(names)})


def numbers(path, rows):
    # numpy reads a long transient in one pass; a fault is then sought row by row to name its line
    fields = [fields for _, fields in rows]
    if not STRAY.search(" ".join(map(" ".join, fields))):
        try:
            data = np.array(fields, dtype=float)
        except ValueError:
            data = None
        if data is not None and np.isfinite(data).all():
            return data
    return np.array(
        [[number(field, f"{path} line {line_number}") for field in row] for line_number, row in rows]
    )


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"{table.path}: no column {name} (columns: {', '.join(table)})")
    return table[key]


def value_at(table, name, frequency):
    frequencies = column(table, "frequency")
    values = column(table, name)
    match = np.flatnonzero(np.isclose(frequencies, frequency, rtol=MATCH, atol=0))
    if match.size == 0:
        raise MeasurementError(f"{table.path}: no point at {frequency:g} Hz")
    return float(values[match[0]])
