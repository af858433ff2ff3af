"""Waveform records"""

import math
import re
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record that can't give a figure."""


def read(path, wanted, axis="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, and return {name: array}.

    The first column is the scale, time or (for an AC analysis) frequency, and must rise.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != axis:
        raise RecordError(f"{path}: the first line names no columns")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise RecordError(f"{path}: {len(rows)} rows, or rows of the wrong length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the record holds nan or inf")
    columns = {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns[axis]) <= 0):
        raise RecordError(f"{path}: {axis} does not rise")
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return columns


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, signal, instants):
    """The signal at the given instants, linearly interpolated."""
    instants = np.atleast_1d(instants)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def report(figures):
    """Print each figure as 'name = number', the form that the sign-off reads."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise RecordError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}")


def main(measure, argv=None):
    """Run a measurement on the record named on the command line; exit 1 when it can't give its figures."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python -m {measure.__module__} RECORD", file=sys.stderr)
        return 2
    try:
        report(measure(argv[0]))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
