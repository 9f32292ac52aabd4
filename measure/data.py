"""Reading ngspice wrdata files."""

import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The data cannot give the figure; the message says why."""


def read_wrdata(path, vectors):
    """Return (scale, [vector, ...]) from a wrdata file of `vectors` vectors.

    wrdata writes the scale before each vector, so a row holds 2 * vectors numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the simulation run?")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if table.size == 0:
        raise MeasureError(f"{path}: empty")
    if table.shape[1] != 2 * vectors:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * vectors} ({vectors} vectors with their scale)")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: the scale of column {column + 1} differs from the first")
    return scale, [table[:, column] for column in range(1, table.shape[1], 2)]


def report(name, value):
    """Print a figure as signoff reads it."""
    print(f"{name} = {value:.6g}")


def command_line(main, name, errors=MeasureError, package="measure"):
    """Run main(argv) as a command: one of errors ends it with a message and exit status 1."""
    try:
        main(sys.argv[1:])
    except errors as error:
        print(f"{package + '.' if package else ''}{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
