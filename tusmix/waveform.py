"""Reading ngspice wrdata tables."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_table(path, required=()):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to array. Every name in `required` must be
    present, the table must have at least two rows, and every entry must be a
    finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")

    table = {name: data[:, column] for column, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    return table


def run_dir():
    """The folder of the current signoff run, or the working folder outside signoff."""
    import os
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def report(script, compute, errors):
    """Print the figures that `compute` returns as `name = value` lines.

    Returns the exit status: 1, with the error on stderr, when `compute`
    raises one of `errors` (a missing or garbled table, a failed measurement).
    """
    import sys
    try:
        figures = compute()
    except errors as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
