"""Durqan measurements."""

import math
import sys

import numpy as np


class MeasError(ValueError):
    """An input that a measurement cannot use."""


def waveform(t, v):
    """t and v as float arrays, one-dimensional, of equal length, two points or more, all finite."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasError("time and value must be one-dimensional, of equal length, two points at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("a waveform holds a value that is not finite")
    return t, v

def _text(path, first_line=False):
    """An ASCII file's text, or its first line; a missing or unreadable file is a MeasError."""
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            return handle.readline() if first_line else handle.read()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{path}: cannot read ({error})") from None



def read_columns(path, columns, allow_header=False):
    """Read a whitespace table of numbers with a fixed count of columns per line.

    Blank lines and lines starting with '#' are skipped. With allow_header, a
    first line made only of names (as ngspice's wrdata writes with
    wr_vecnames) is skipped too.
    """
    if isinstance(columns, int):
        columns = (columns,)
    lines = _text(path).splitlines()

    rows = []
    width = None
    first = True
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()

        # skip a header of vector names
        if first and allow_header and not any(_is_number(f) for f in fields):
            first = False
            continue
        first = False

        if len(fields) not in columns:
            wanted = " or ".join(str(c) for c in columns)
            raise MeasError(f"{path}:{number}: {len(fields)} columns, expected {wanted}")
        if width is None:
            width = len(fields)
        elif len(fields) != width:
            raise MeasError(f"{path}:{number}: {len(fields)} columns, earlier lines have {width}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number in '{text}'") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasError(f"{path}:{number}: value is not finite in '{text}'")
        rows.append(values)

    if not rows:
        raise MeasError(f"{path}: no data")
    return np.array(rows, dtype=float)


def read_named(path, names=None):
    """Read a table whose first line names its columns, as wrdata writes with wr_vecnames.

    Returns a dict of column arrays. With names, every one must be there.
    """
    first = _text(path, first_line=True).split()
    if not first or any(_is_number(field) for field in first):
        raise MeasError(f"{path}: the first line must name the columns")
    if len(set(first)) != len(first):
        raise MeasError(f"{path}: a column name appears twice")
    table = read_columns(path, len(first), allow_header=True)
    columns = {name: table[:, k] for k, name in enumerate(first)}
    missing = [name for name in (names or []) if name not in columns]
    if missing:
        raise MeasError(f"{path}: no column " + ", ".join(missing))
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def report(results, stream=None):
    """Print results as 'name = number' lines."""
    stream = stream or sys.stdout
    for name, value in results.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}", file=stream)
        else:
            print(f"{name} = {float(value):.9g}", file=stream)


def run_cli(main):
    """Run a command-line main, turning a MeasError into a message and exit code 1."""
    try:
        main()
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
