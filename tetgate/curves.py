"""Reading ngspice wrdata files."""

import math
from pathlib import Path


class CurveError(ValueError):
    """A simulation output that cannot be measured."""


def read_wrdata(path):
    """Return (x, y) lists from a two-column ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing simulation output")
    xs, ys = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise CurveError(f"{path}:{number}: expected two columns, got {line!r}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise CurveError(f"{path}:{number}: non-finite value in {line!r}")
        xs.append(x)
        ys.append(y)
    if len(xs) < 3:
        raise CurveError(f"{path}: only {len(xs)} points")
    return xs, ys
