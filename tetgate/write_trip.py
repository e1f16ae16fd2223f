"""Write trip point of a cell from a swept write bitline."""

import math
import os
import sys
from pathlib import Path

from .curves import CurveError, read_wrdata

# Nodes that each bitline pulls down, and the node opposite it
SIDES = {"wbl": ("q", "qb"), "wblb": ("qb", "q")}


def trip_point(bitline, pulled, opposite):
    """Highest bitline level (V) at which the cell has flipped.

    The bitline is swept down from the supply while the node on its side
    (pulled) starts high. A cell that holds the other state at the first
    point has flipped before the sweep, and a cell that never flips cannot
    be written: both give 0.
    """
    if not (len(bitline) == len(pulled) == len(opposite)) or len(bitline) < 3:
        raise CurveError("the sweep needs three or more points in each curve, of equal count")
    if any(later >= earlier for earlier, later in zip(bitline, bitline[1:])):
        raise CurveError("the bitline must fall at every point of the sweep")
    if pulled[0] <= opposite[0]:
        return 0.0
    for level, high, low in zip(bitline, pulled, opposite):
        if low > high:
            return level
    return 0.0


def trip_from_files(folder, side):
    """Trip point (V) of one side from SIDE_q.txt and SIDE_qb.txt in folder."""
    if side not in SIDES:
        raise CurveError(f"unknown side {side!r}; the sides are {', '.join(SIDES)}")
    folder = Path(folder)
    bitline, q = read_wrdata(folder / f"{side}_q.txt")
    other, qb = read_wrdata(folder / f"{side}_qb.txt")
    if len(other) != len(bitline) or any(not math.isclose(a, b, abs_tol=1e-9) for a, b in zip(bitline, other)):
        raise CurveError(f"{folder}: {side}_q.txt and {side}_qb.txt come from different sweeps")
    nodes = {"q": q, "qb": qb}
    pulled, opposite = SIDES[side]
    return trip_point(bitline, nodes[pulled], nodes[opposite])


def main(argv):
    """Print each side's trip point and the worst as wtp_mv."""
    if len(argv) < 2:
        print("usage: python3 -m tetgate.write_trip SIDE [SIDE ...]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = math.inf
    try:
        for side in argv[1:]:
            trip = trip_from_files(folder, side) * 1000.0
            if trip == 0.0:
                print(f"write_trip: {side}: the cell held the wrong state at the start or never flipped")
            print(f"wtp_{side}_mv = {trip:.3f}")
            worst = min(worst, trip)
    except CurveError as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1
    print(f"wtp_mv = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
