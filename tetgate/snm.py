"""Static noise margin of a latch from its two voltage transfer curves.

Both curves are rotated by 45 degrees (Seevinck's method). At every point
of the rotated axis u the gap between them is the diagonal of a square
that fits between the curves, so the side of the largest square in a lobe
is the largest gap of that sign over the square root of two. The cell's
margin is the smaller lobe.
"""

import math
import os
import sys
from pathlib import Path

from .curves import CurveError, read_wrdata

ROOT2 = math.sqrt(2.0)


def _rotate(points):
    """Map (x, y) points to (u, v) sorted by u."""
    turned = [((x - y) / ROOT2, (x + y) / ROOT2) for x, y in points]
    turned.sort()
    return turned


def _interpolate(table, u):
    """Linear interpolation in a table sorted by its first column."""
    low, high = 0, len(table) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if table[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = table[low], table[high]
    if u1 == u0:
        return v0
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def butterfly_lobes(q_sweep, qb_of_q, qb_sweep, q_of_qb, steps=2001):
    """Return the sides of the largest squares in the two lobes (V).

    The first curve is QB against a forced Q, the second Q against a
    forced QB. The first value is the lobe where QB is high (the cell
    holds 0 on Q), the second where Q is high. A closed lobe gives a
    negative side.
    """
    for name, xs, ys in (("first", q_sweep, qb_of_q), ("second", qb_sweep, q_of_qb)):
        if len(xs) != len(ys) or len(xs) < 3:
            raise CurveError(f"{name} curve has too few or unequal points")
    first = _rotate(zip(q_sweep, qb_of_q))
    second = _rotate(zip(q_of_qb, qb_sweep))
    start = max(first[0][0], second[0][0])
    stop = min(first[-1][0], second[-1][0])
    if stop <= start:
        raise CurveError("the two curves do not overlap")
    grid = [start + (stop - start) * index / (steps - 1) for index in range(steps)]
    gaps = [_interpolate(first, u) - _interpolate(second, u) for u in grid]

    # Split the lobes at the metastable crossing, the sign change nearest
    # u = 0. A monostable latch has none there, so both sides are judged
    # against u = 0 and the closed lobe comes out negative.
    split = 0.0
    crossings = [
        grid[index] for index in range(1, steps)
        if (gaps[index - 1] > 0) != (gaps[index] > 0)
    ]
    if crossings:
        split = min(crossings, key=abs)
    qb_high = max(gap for u, gap in zip(grid, gaps) if u <= split) if grid[0] <= split else -math.inf
    q_high = max(-gap for u, gap in zip(grid, gaps) if u >= split) if grid[-1] >= split else -math.inf
    return qb_high / ROOT2, q_high / ROOT2


def snm(q_sweep, qb_of_q, qb_sweep, q_of_qb):
    """Static noise margin (V): the smaller of the two lobes."""
    return min(butterfly_lobes(q_sweep, qb_of_q, qb_sweep, q_of_qb))


def snm_from_files(folder, state):
    """Margin of one state from STATE_qb.txt and STATE_q.txt in folder."""
    folder = Path(folder)
    q_sweep, qb_of_q = read_wrdata(folder / f"{state}_qb.txt")
    qb_sweep, q_of_qb = read_wrdata(folder / f"{state}_q.txt")
    return snm(q_sweep, qb_of_q, qb_sweep, q_of_qb)


def main(argv):
    """Print each state's margin and the worst as snm_mv."""
    if len(argv) < 2:
        print("usage: python3 -m tetgate.snm STATE [STATE ...]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = math.inf
    try:
        for state in argv[1:]:
            margin = snm_from_files(folder, state) * 1000.0
            print(f"snm_{state}_mv = {margin:.3f}")
            worst = min(worst, margin)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
