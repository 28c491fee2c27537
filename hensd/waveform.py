# ----------------------------------------------------------------------------
# waveform.py   reader for ngspice wrdata files
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_wrdata(path, names=(), repeats=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by vector name in file order, the scale
    (time or frequency) first. Every name in names must be present. With
    repeats, the scale may repeat a value, as the simulator's own time steps
    do at a breakpoint, but never fall.
    """
    if isinstance(names, str):
        names = (names,)
    path = Path(path)
    text = path.read_text()

    # header and rows
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = lines[0][1]
    rows = lines[1:]

    if _is_number(header[0]):
        raise MeasurementError(f"{path}: no vector names on line 1 (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated vector name in {header} (set wr_singlescale)")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    width = len(header)
    for number, fields in rows:
        if len(fields) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, header names {width}")

    # values
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasurementError(f"{path}:{number}: not a number: {field!r}") from None
        raise
    bad = ~np.isfinite(values)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}:{rows[row][0]}: non-finite value in {header[column]}")

    scale = values[:, 0]
    steps = np.diff(scale)
    backwards = steps < 0 if repeats else steps <= 0
    if backwards.any():
        row = int(np.argmax(backwards)) + 1
        raise MeasurementError(
            f"{path}:{rows[row][0]}: {header[0]} does not increase")

    vectors = {name: values[:, column].copy() for column, name in enumerate(header)}
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)} among {header}")
    return vectors


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def printed_values(text):
    """Every "name = number" line a deck echoed, as lists of values by name."""
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not (sep and name.isidentifier()):
            continue
        try:
            number = float(value)
        except ValueError:
            continue
        values.setdefault(name, []).append(number)
    return values
