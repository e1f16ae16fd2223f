# tetgate layout rules
import argparse
import math
import pathlib
import sys

import gdstk

ACTIV, CONT, PSD, NWELL, NSD_BLOCK = (1, 0), (6, 0), (14, 0), (31, 0), (7, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

# Wide-line spaces: (width above, parallel run above, space), from the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR
WIDE = {"Metal1": [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
        **{f"Metal{level}": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)] for level in range(2, 6)},
        "TopMetal2": [(5.0, 50.0, 5.0)]}
LATCHUP_UM = 20.0
GRID = 0.001


class LayoutError(Exception):
    pass


def read(path, top=None):
    """Flat polygons by (layer, datatype) of the top cell of a GDS file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as problem:
        raise LayoutError(f"{path} is not a readable GDS file ({problem})") from problem
    tops = library.top_level()
    if top:
        tops = [cell for cell in library.cells if cell.name == top]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in library.top_level()) or "none"
        raise LayoutError(f"{path} has no single top cell{' named ' + top if top else ''} (top cells: {names})")
    shapes = {}
    for polygon in tops[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise LayoutError(f"{path} holds no shapes in {tops[0].name}")
    return tops[0].name, shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID) if polygons else []


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def latchup_distance(shapes):
    """Largest distance from N+ diffusion outside NWell to a contacted substrate tie, or None without N+."""
    activ, nwell = shapes.get(ACTIV, []), shapes.get(NWELL, [])
    outside = gdstk.boolean(activ, nwell, "not", precision=GRID)
    n_plus = gdstk.boolean(outside, shapes.get(PSD, []) + shapes.get(NSD_BLOCK, []), "not", precision=GRID)
    if not n_plus:
        return None
    p_plus = gdstk.boolean(outside, shapes.get(PSD, []), "and", precision=GRID)
    contacts = shapes.get(CONT, [])
    ties = [polygon for polygon in p_plus if gdstk.boolean([polygon], contacts, "and", precision=GRID)]
    if not ties:
        return math.inf

    # Grow the ties until they cover every N+ area
    def covered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=GRID, precision=GRID)
        return area(gdstk.boolean(n_plus, grown, "not", precision=GRID)) < 1e-6

    low = 0.0
    high = max(abs(value) for polygon in n_plus + ties for point in polygon.points for value in point) * 3 + 1
    if not covered(high):
        return math.inf
    while high - low > 0.0002:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def edges(polygons):
    """Axis-parallel boundary edges with outward normals: (axis, level, start, end, normal sign)."""
    found = []
    for polygon in polygons:
        points = polygon.points
        orientation = 1 if polygon.area() >= 0 and _signed(points) > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(y1 - y0) < GRID / 2 and abs(x1 - x0) > GRID / 2:
                # Horizontal edge: counter-clockwise travel to +x has its outside below
                normal = -1 if (x1 > x0) == (orientation > 0) else 1
                found.append(("y", round(y0, 3), min(x0, x1), max(x0, x1), normal))
            elif abs(x1 - x0) < GRID / 2 and abs(y1 - y0) > GRID / 2:
                normal = 1 if (y1 > y0) == (orientation > 0) else -1
                found.append(("x", round(x0, 3), min(y0, y1), max(y0, y1), normal))
    return found


def _signed(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]])) / 2


def wide_space(polygons, width, run):
    """Smallest space from a part wider than width to facing metal over a parallel run above run.

    None when no part is that wide, infinity when nothing faces a wide part over such a run.
    """
    metal = merged(polygons)
    half = width / 2 + GRID
    wide = gdstk.offset(gdstk.offset(metal, -half, join="miter", precision=GRID), half, join="miter", precision=GRID)
    if not wide:
        return None
    boundary = edges(metal)
    smallest = None
    for axis, level, start, end, normal in edges(wide):
        # Keep only the part of a wide edge that lies on the metal's own boundary
        for other_axis, other_level, other_start, other_end, other_normal in boundary:
            if other_axis != axis or other_normal != normal or abs(other_level - level) > GRID:
                continue
            low, high = max(start, other_start), min(end, other_end)
            if high - low <= GRID:
                continue
            for facing_axis, facing_level, facing_start, facing_end, facing_normal in boundary:
                space = (facing_level - level) * normal
                if facing_axis != axis or facing_normal != -normal or space <= GRID:
                    continue
                if min(high, facing_end) - max(low, facing_start) > run + GRID:
                    smallest = space if smallest is None else min(smallest, space)
    return math.inf if smallest is None else smallest


def measure(path, top=None):
    """Printed lines and whether every rule holds."""
    name, shapes = read(path, top)
    lines, passed = [], True
    distance = latchup_distance(shapes)
    if distance is None:
        lines.append(f"LU.b  {name}: no N+ diffusion outside NWell")
    else:
        holds = distance <= LATCHUP_UM
        passed &= holds
        value = "no substrate tie" if math.isinf(distance) else f"{distance:.2f} um"
        lines.append(f"LU.b  {name}: largest N+ distance to a substrate tie {value}, limit {LATCHUP_UM:g} um: "
                     f"{'pass' if holds else 'FAIL'}")
    for metal, layer in METALS.items():
        if not shapes.get(layer):
            continue
        for width, run, limit in WIDE[metal]:
            space = wide_space(shapes[layer], width, run)
            if space is None:
                lines.append(f"wide  {name} {metal}: no line wider than {width:g} um")
                continue
            if math.isinf(space):
                lines.append(f"wide  {name} {metal}: nothing faces a line wider than {width:g} um over a run above {run:g} um")
                continue
            holds = space >= limit - GRID / 2
            passed &= holds
            lines.append(f"wide  {name} {metal}: smallest space beside a line wider than {width:g} um over "
                         f"a run above {run:g} um is {space:.3f} um, limit {limit:g} um: {'pass' if holds else 'FAIL'}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the latch-up tie distance and the wide-line spaces of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        lines, passed = measure(arguments.gds, arguments.top)
    except LayoutError as problem:
        print(f"rules: error: {problem}", file=sys.stderr)
        return 2
    for text in lines:
        print(f"rules: {text}")
    print(f"rules: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
