"""Columns written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty or garbled."""


def read(path):
    """Return {column name: array}. The first column is the scale (time or frequency)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if any(_number(word) is not None for word in names):
        raise WaveformError(f"{path}: the first line holds no column names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        values = [_number(word) for word in words]
        if len(values) != len(names) or any(value is None for value in values):
            raise WaveformError(f"{path}, line {number}: expected {len(names)} numbers, read {' '.join(words)[:80]!r}")
        rows.append(values)
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: the scale {names[0]} does not rise monotonically")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), data[:, index])
    return columns


def pair(path, name):
    """The scale and one named column of a file."""
    columns = read(path)
    return columns[next(iter(columns))], column(columns, name)


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise WaveformError(f"no column {name!r} among {', '.join(columns)}") from None


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None
