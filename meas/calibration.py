"""Trim code nearest a target rotation, and the calibration testbench's figures."""

import re

import numpy as np

from meas import MeasError, read_columns, rotation

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_sweep(path, fs, codes=32):
    """Rotation frequency at each code from 'code clock vi vq' lines, clocks at fs."""
    table = read_columns(path, (4,))
    frequencies = []
    for code in range(codes):
        rows = table[table[:, 0] == code]
        if len(rows) == 0:
            raise MeasError(f"{path}: no samples at code {code}")
        clock = rows[:, 1]
        if np.any(np.diff(clock) <= 0):
            raise MeasError(f"{path}: clocks at code {code} do not rise")
        frequencies.append(rotation.frequency(clock / fs, rows[:, 2], rows[:, 3]))
    if np.any((table[:, 0] < 0) | (table[:, 0] >= codes) | (table[:, 0] != np.round(table[:, 0]))):
        raise MeasError(f"{path}: a code outside 0 to {codes - 1}")
    return frequencies


def nearest_code(frequencies, target):
    """Code whose rotation is nearest the target, and whether the target lies beyond the ends.

    Frequencies are by code and must fall as the code rises (more resistance).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 2:
        raise MeasError("two codes or more are needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasError("a rotation frequency is not a positive number")
    if np.any(np.diff(frequencies) >= 0):
        raise MeasError("the rotation does not fall at every step of the code")
    if target > frequencies[0]:
        return 0, True
    if target < frequencies[-1]:
        return len(frequencies) - 1, True
    return int(np.argmin(np.abs(frequencies - target))), False


def read_figures(text, names):
    """The integer figures 'name = value' of a testbench log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasError(f"{name} is printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise MeasError(f"{name} = {value} is not an integer") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasError("missing figures: " + ", ".join(missing))
    return found
