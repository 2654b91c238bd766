from contextlib import contextmanager
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    def __init__(self, reason, path=None):
        self.reason = reason
        self.path = path
        super().__init__(f"{path}: {reason}" if path is not None else reason)


@contextmanager
def about(path):
    try:
        yield
    except MeasurementError as error:
        if error.path is not None:
            raise
        raise MeasurementError(error.reason, path) from None


def read_text(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError("no such file", path) from None
    except IsADirectoryError:
        raise MeasurementError("is a directory, not a file", path) from None
    except UnicodeDecodeError:
        raise MeasurementError("not a text file", path) from None
    except OSError as error:
        raise MeasurementError(f"cannot read it ({error.strerror})", path) from None
    if not text.strip():
        raise MeasurementError("empty file", path)
    return text


def read_lines(path):
    return read_text(path).splitlines()


def parse_fields(number, fields, width, shape):
    if len(fields) != width:
        raise MeasurementError(f"line {number}: {len(fields)} fields {shape}")
    text = " ".join(fields)
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"line {number}: non-numeric field in '{text}'") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"line {number}: value that is not finite in '{text}'")
    return values


def ghz(frequency):
    return f"{frequency / 1e9:g} GHz"


def check_finite(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}, not a number that can be reported")
    return {name: float(value) for name, value in figures.items()}
