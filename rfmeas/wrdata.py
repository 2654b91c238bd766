from pathlib import Path

import numpy as np

from .files import MeasurementError, about, parse_fields, read_lines


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_rows(lines, width):
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if number == 1 or not fields:
            continue
        parse_fields(number, fields, width, f"under a header of {width}")


def read_wrdata(path):
    path = Path(path)
    lines = read_lines(path)
    with about(path):
        names = lines[0].split()
        if not names or all(is_number(name) for name in names):
            raise MeasurementError("no header line of vector names (write it with 'set wr_vecnames')")
        if len(set(name.lower() for name in names)) != len(names):
            raise MeasurementError(
                f"line 1: repeated column names in '{' '.join(names)}' (write with 'set wr_singlescale')")

        if not any(line.strip() for line in lines[1:]):
            raise MeasurementError("header but no data")

        # numpy parses a long transient far faster; the line scan only names the fault
        try:
            data = np.loadtxt(lines[1:], comments=None, ndmin=2)
        except ValueError:
            data = None
        if data is None or data.shape[1:] != (len(names),) or not np.all(np.isfinite(data)):
            check_rows(lines, len(names))
            raise MeasurementError("unreadable table")

        backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
        if backwards.size:
            raise MeasurementError(
                f"{names[0]} goes backwards after data row {backwards[0] + 1}"
                " (more than one block in the file?)")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasurementError(f"no column '{name}' (columns: {', '.join(table)})")


def scale(table, name):
    first = next(iter(table))
    if first.lower() != name.lower():
        raise MeasurementError(f"first column is '{first}' where '{name}' was expected")
    return table[first]
