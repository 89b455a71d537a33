"""Columns of an ngspice wrdata file."""

import re

import numpy as np


class FormatError(ValueError):
    pass


def read_table(path, count):
    """Frequency and count columns of an ngspice wrdata file, one scale or a scale before each column."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise FormatError(f"cannot read {path}: {error}") from error
    if lines and re.match(r"^\s*[A-Za-z]", lines[0]):
        lines = lines[1:]
    try:
        rows = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise FormatError(f"unparsed line in {path}: {error}") from error
    if rows.shape[0] < 2:
        raise FormatError(f"{path} holds {rows.shape[0]} rows, at least 2 needed")
    if rows.shape[1] == 2 * count:
        scales = rows[:, 0::2]
        if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0):
            raise FormatError(f"{path}: the columns do not share one frequency scale")
        frequency, values = rows[:, 0], rows[:, 1::2]
    elif rows.shape[1] == count + 1:
        frequency, values = rows[:, 0], rows[:, 1:]
    else:
        raise FormatError(f"{path} has {rows.shape[1]} columns, {count + 1} or {2 * count} expected")
    if not np.all(np.isfinite(rows)):
        raise FormatError(f"{path} holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FormatError(f"{path}: frequency is not positive and rising")
    return frequency, values
