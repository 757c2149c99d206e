from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (x, y)}, one pair of columns a vector, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the simulation run?")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {len(names)} vectors on every row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}
