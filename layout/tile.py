# tetgate core tile
import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "tetgate_tile.gds"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# Bitcell pitch and the read periphery's row height
CELL_WIDTH, CELL_HEIGHT, PERIPHERY_HEIGHT = 9.5, 3.35, 3.8

# Device rules used below
CONTACT, CONTACT_SPACE, GATE_TO_CONTACT, ENDCAP = 0.16, 0.18, 0.15, 0.18
SOURCE_LENGTH = GATE_TO_CONTACT + CONTACT + 0.07
VIA_SIZE, PAD = 0.19, 0.30


def snap(value):
    return round(value * 1000) / 1000


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def line(cell, level, points, width=0.30):
    """Metal path of straight horizontal and vertical pieces, square ends half a width long."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(cell, METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def contact_column(cell, x, y0, y1):
    """Contacts centred on x over y0..y1, with their Metal1 pad; returns the pad's centre."""
    span = y1 - y0
    count = max(1, math.floor((span + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
    total = count * CONTACT + (count - 1) * CONTACT_SPACE
    start = (y0 + y1) / 2 - total / 2
    for index in range(count):
        bottom = start + index * (CONTACT + CONTACT_SPACE)
        box(cell, CONT, x - CONTACT / 2, bottom, x + CONTACT / 2, bottom + CONTACT)
    middle = (y0 + y1) / 2
    half = max(total / 2 + 0.05, 0.20)
    box(cell, METAL[1], x - 0.13, middle - half, x + 0.13, middle + half)
    return x, middle


def mos(cell, x, y, width, length):
    """Transistor with its channel at x..x+length, y..y+width, contacted on both sides: (left, right) pad centres."""
    middle = y + width / 2
    box(cell, ACTIV, x - SOURCE_LENGTH, y, x + length + SOURCE_LENGTH, y + width)
    low, high = y, y + width
    if width < 0.30:
        # Widen the ends only, 0.08 clear of the gate, so that a contact fits
        low, high = middle - 0.15, middle + 0.15
        box(cell, ACTIV, x - SOURCE_LENGTH, low, x - 0.08, high)
        box(cell, ACTIV, x + length + 0.08, low, x + length + SOURCE_LENGTH, high)
    box(cell, GATPOLY, x, y - ENDCAP, x + length, y + width + ENDCAP)
    offset = GATE_TO_CONTACT + CONTACT / 2
    left = contact_column(cell, x - offset, low + 0.07, high - 0.07)
    right = contact_column(cell, x + length + offset, low + 0.07, high - 0.07)
    return left, right


def gate_contact(cell, x0, x1, y, metal=(0.0, 0.0)):
    """Poly pad x0..x1 centred on y with one contact, and a Metal1 pad widened by metal (left, right)."""
    box(cell, GATPOLY, x0, y - 0.15, x1, y + 0.15)
    centre = (x0 + x1) / 2 if x1 - x0 <= 0.30 else x0 + 0.15
    box(cell, CONT, centre - CONTACT / 2, y - CONTACT / 2, centre + CONTACT / 2, y + CONTACT / 2)
    box(cell, METAL[1], centre - 0.13 - metal[0], y - 0.13, centre + 0.13 + metal[1], y + 0.13)
    return centre, y


def via(cell, x, y, low, high, across=False, pads=True):
    """Vias from metal low up to metal high at x, y, with pads on Metal2 and Metal3; across turns the pads."""
    wide, tall = (0.50, PAD) if across else (PAD, 0.50)
    for level in range(low, high):
        box(cell, VIA[level], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
        if pads and level + 1 in (2, 3):
            box(cell, METAL[level + 1], x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)


def label(cell, level, name, x, y):
    box(cell, (METAL[level][0], 2), x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=METAL[level][0], texttype=2))


# Bitcell rows, in the orientation of row 0: VSS rail on y = 0, VDD rail on y = CELL_HEIGHT
NMOS_BOTTOM, PMOS_BOTTOM, NWELL_BOTTOM = 0.80, 2.25, 1.86
GATE_ROW, WWL_Y, VSSL_Y, RGND_Y, RWL_Y, CROSS_Y = 1.80, 0.60, 1.175, 1.775, 2.835, 2.90
HALF = 3.30
WBL_X, WBLB_X, RBL_X = 2.16, HALF + 2.16, 6.00


def latch_half(cell, x):
    """Pull-down, pull-up and write access device of one latch half; returns its node pads."""
    down_source, down_drain = mos(cell, x + 0.60, NMOS_BOTTOM, 0.75, 0.13)
    up_source, up_drain = mos(cell, x + 0.60, PMOS_BOTTOM, 0.15, 2.0)
    box(cell, GATPOLY, x + 0.60, NMOS_BOTTOM + 0.75, x + 0.73, PMOS_BOTTOM - ENDCAP)
    gate_contact(cell, x + 0.30, x + 0.73, GATE_ROW)
    box(cell, METAL[1], x + 0.24, GATE_ROW - 0.13, x + 0.60, GATE_ROW + 0.13)
    access_node, access_line = mos(cell, x + 1.80, NMOS_BOTTOM + 0.30, 0.15, 0.13)
    box(cell, GATPOLY, x + 1.80, WWL_Y, x + 1.93, NMOS_BOTTOM + 0.30)
    gate_contact(cell, x + 1.715, x + 2.015, WWL_Y, metal=(0.435, 0.0))

    # Join the pull-down drain to the access device
    box(cell, METAL[1], down_drain[0], VSSL_Y - 0.125, access_node[0], VSSL_Y + 0.125)

    # Strap the pull-up source to the VDD rail
    box(cell, METAL[1], up_source[0] - 0.13, up_source[1], up_source[0] + 0.13, CELL_HEIGHT)

    # Take the latch ground, write wordline and write bitline up
    via(cell, down_source[0], VSSL_Y, 1, 4, across=True)
    via(cell, x + 1.50, WWL_Y, 1, 4, across=True)
    via(cell, access_line[0], VSSL_Y, 1, 3)
    return {"node": access_node, "up": up_drain, "gate": (x + 0.42, GATE_ROW)}


def read_buffer(cell):
    """Read stack RBL-ra-x-rd-f-fn-RGND with the foot pull-up fp above it."""
    bottom, width = 1.025, 0.30
    box(cell, ACTIV, 6.32, bottom, 8.64, bottom + width)
    for x0, x1 in ((6.70, 6.95), (7.20, 7.45), (8.01, 8.26)):
        box(cell, GATPOLY, x0, bottom - ENDCAP, x1, bottom + width + ENDCAP)
    rbl = contact_column(cell, 6.47, bottom + 0.07, bottom + width - 0.07)
    foot = contact_column(cell, 7.78, bottom + 0.07, bottom + width - 0.07)
    rgnd = contact_column(cell, 8.49, bottom + 0.07, bottom + width - 0.07)

    # Gate contacts: RWL below, the stored node above
    for x0, x1 in ((6.675, 6.975), (7.985, 8.285)):
        box(cell, GATPOLY, x0 + 0.025, WWL_Y, x1 - 0.025, bottom)
        gate_contact(cell, x0, x1, WWL_Y, metal=(0.05, 0.05))
    box(cell, GATPOLY, 7.20, bottom + width, 7.45, GATE_ROW)
    gate_contact(cell, 7.175, 7.475, GATE_ROW)

    # Foot pull-up, its gate on RWL
    pull_drain, pull_source = mos(cell, 8.01, PMOS_BOTTOM, 0.15, 0.13)
    box(cell, GATPOLY, 8.01, PMOS_BOTTOM + 0.15, 8.14, RWL_Y)
    box(cell, GATPOLY, 7.78, RWL_Y - 0.15, 8.14, RWL_Y + 0.15)
    box(cell, CONT, 7.85, RWL_Y - 0.08, 8.01, RWL_Y + 0.08)
    box(cell, METAL[1], 7.70, RWL_Y - 0.13, 8.06, RWL_Y + 0.13)
    box(cell, METAL[1], pull_source[0] - 0.13, pull_source[1], pull_source[0] + 0.13, CELL_HEIGHT)
    box(cell, METAL[1], foot[0] - 0.13, foot[1], foot[0] + 0.13, pull_drain[1])

    # Read bitline, read ground and read wordline up
    box(cell, METAL[1], RBL_X - 0.15, VSSL_Y - 0.15, rbl[0], VSSL_Y + 0.15)
    via(cell, RBL_X, VSSL_Y, 1, 3)
    box(cell, METAL[1], rgnd[0], VSSL_Y - 0.15, 9.12, VSSL_Y + 0.15)
    via(cell, 8.95, VSSL_Y, 1, 2)
    line(cell, 2, [(8.95, VSSL_Y), (8.95, RGND_Y)])
    via(cell, 8.95, RGND_Y, 2, 4)
    for x in (6.825, 8.135):
        via(cell, x, WWL_Y, 1, 2)
    line(cell, 2, [(6.825, WWL_Y), (6.825, RWL_Y), (8.135, RWL_Y), (8.135, WWL_Y)])
    via(cell, 7.88, RWL_Y, 1, 4, across=True)


def bitcell(library):
    cell = library.new_cell("tetgate_tile_bit")
    left, right = latch_half(cell, 0.0), latch_half(cell, HALF)
    read_buffer(cell)

    # Route q in Metal1 to the right gate and the read stack
    qx = left["node"][0]
    box(cell, METAL[1], qx - 0.13, left["node"][1], qx + 0.13, left["up"][1] + 0.13)
    box(cell, METAL[1], qx - 0.13, left["up"][1] - 0.13, left["up"][0], left["up"][1] + 0.13)
    box(cell, METAL[1], qx - 0.13, GATE_ROW - 0.13, 7.455, GATE_ROW + 0.13)

    # Route qb in Metal2 to the left gate
    bx, by = right["node"]
    ux, uy = right["up"]
    via(cell, bx, by, 1, 2, pads=False)
    via(cell, ux, uy, 1, 2)
    via(cell, left["gate"][0], GATE_ROW, 1, 2)
    line(cell, 2, [(bx, by), (bx, CROSS_Y), (left["gate"][0], CROSS_Y), (left["gate"][0], GATE_ROW)])
    line(cell, 2, [(bx, uy), (ux, uy)])

    # Mark the wells and implants of the cell
    box(cell, NWELL, -0.30, NWELL_BOTTOM, CELL_WIDTH - 0.30, CELL_HEIGHT)
    box(cell, PSD, 0.0, 1.95, 8.90, 2.70)
    return cell


def inverter(cell, x, n_width, p_width, p_bottom):
    """NMOS and PMOS on one vertical gate with a gate contact between them: pads of both."""
    n_left, n_right = mos(cell, x, NMOS_BOTTOM, n_width, 0.13)
    p_left, p_right = mos(cell, x, p_bottom, p_width, 0.13)
    box(cell, GATPOLY, x, NMOS_BOTTOM + n_width, x + 0.13, p_bottom)
    gate_contact(cell, x - 0.30, x + 0.13, GATE_ROW)
    box(cell, METAL[1], x - 0.36, GATE_ROW - 0.13, x, GATE_ROW + 0.13)
    box(cell, METAL[1], n_right[0] - 0.13, n_right[1], n_right[0] + 0.13, p_right[1])
    return n_left, n_right, p_left, p_right


PERIPHERY_PORTS = [(1, "PCB", 4.32, GATE_ROW), (1, "SO0", 0.96, 1.30), (1, "Q0", 3.56, 1.50),
                   (4, "VDDZ", 1.60, 2.65), (2, "VSSZ", 1.67, 0.95)]


def periphery(library):
    """Column 0's precharge, keeper and sense stage, drawn with VSS on y = 0 and flipped below the array."""
    cell = library.new_cell("tetgate_tile_read")
    top = 2 * PERIPHERY_HEIGHT

    # Sense inverter, buffer and driver
    sense = inverter(cell, 0.60, 0.60, 0.80, 2.25)
    stage = inverter(cell, 1.90, 0.30, 0.15, 2.25)
    drive = inverter(cell, 3.20, 0.15, 0.60, 2.35)
    box(cell, METAL[1], sense[1][0], GATE_ROW - 0.13, 1.90, GATE_ROW + 0.13)
    box(cell, METAL[1], stage[1][0], GATE_ROW - 0.13, 3.20, GATE_ROW + 0.13)
    for pad in (sense[0], drive[0]):
        box(cell, METAL[1], pad[0] - 0.13, 0.0, pad[0] + 0.13, pad[1])
    box(cell, METAL[1], stage[2][0] - 0.13, stage[2][1], stage[2][0] + 0.13, PERIPHERY_HEIGHT)

    # Precharge device
    pre_source, pre_drain = mos(cell, 4.50, 2.40, 0.50, 0.13)
    box(cell, GATPOLY, 4.50, GATE_ROW, 4.63, 2.40)
    gate_contact(cell, 4.20, 4.63, GATE_ROW)
    box(cell, METAL[1], 4.14, GATE_ROW - 0.13, 4.50, GATE_ROW + 0.13)
    box(cell, METAL[1], pre_source[0] - 0.13, pre_source[1], pre_source[0] + 0.13, PERIPHERY_HEIGHT)

    # Keeper, one long device, its gate joined along a bar
    keeper = top - 2.40
    box(cell, ACTIV, 0.60 - SOURCE_LENGTH, keeper, 7.85 + SOURCE_LENGTH, keeper + 0.15)
    box(cell, ACTIV, 0.22, keeper - 0.075, 0.52, keeper + 0.225)
    box(cell, ACTIV, 7.93, keeper - 0.075, 8.23, keeper + 0.225)
    box(cell, GATPOLY, 0.60, keeper - ENDCAP, 7.85, keeper + 0.15 + ENDCAP)
    bar = keeper + 0.15 + ENDCAP + 0.15
    box(cell, GATPOLY, 0.60, bar - 0.15, 7.85, bar + 0.15)
    box(cell, CONT, 1.27, bar - 0.08, 1.43, bar + 0.08)
    box(cell, METAL[1], 1.17, bar - 0.13, 1.53, bar + 0.13)
    keep_source = contact_column(cell, 0.37, keeper - 0.005, keeper + 0.155)
    keep_drain = contact_column(cell, 8.08, keeper - 0.005, keeper + 0.155)
    box(cell, METAL[1], keep_source[0] - 0.13, PERIPHERY_HEIGHT, keep_source[0] + 0.13, keep_source[1])

    # Sense output to the buffer and keeper gates
    via(cell, 1.35, GATE_ROW, 1, 2)
    via(cell, 1.35, bar, 1, 2)
    line(cell, 2, [(1.35, GATE_ROW), (1.35, bar)])

    # Read bitline to the sense gate, precharge and keeper
    via(cell, 0.42, GATE_ROW, 1, 3)
    via(cell, pre_drain[0], pre_drain[1], 1, 3)
    via(cell, keep_drain[0], keep_drain[1], 1, 3)
    line(cell, 3, [(0.42, GATE_ROW), (RBL_X, GATE_ROW)])
    line(cell, 3, [(pre_drain[0], GATE_ROW), pre_drain])
    line(cell, 3, [(RBL_X, -0.2), (RBL_X, keep_drain[1]), keep_drain])

    # Gated supplies of the sense stage
    via(cell, sense[2][0], sense[2][1], 1, 4, across=True)
    via(cell, drive[2][0], drive[2][1], 1, 4, across=True)
    line(cell, 4, [(sense[2][0], sense[2][1]), (drive[2][0], drive[2][1])])
    via(cell, stage[0][0], stage[0][1], 1, 2, across=True)

    # Wells and implants
    box(cell, NWELL, -0.30, NWELL_BOTTOM, CELL_WIDTH - 0.30, top - NWELL_BOTTOM + 0.15)
    box(cell, PSD, 0.0, 1.95, 5.30, 3.35)
    box(cell, PSD, 0.0, top - 2.70, 8.45, top - 1.95 + 0.15)
    return cell


def tie_row(cell, y, x0, x1, substrate):
    """Tap diffusion under a rail: ptap (with pSD) for the substrate, ntap for the NWell."""
    box(cell, ACTIV, x0, y - 0.15, x1, y + 0.15)
    if substrate:
        box(cell, PSD, x0 - 0.10, y - 0.26, x1 + 0.10, y + 0.26)
    count = math.floor((x1 - x0 - 0.14 - CONTACT) / 0.50) + 1
    for index in range(count):
        left = x0 + 0.07 + index * 0.50
        box(cell, CONT, left, y - CONTACT / 2, left + CONTACT, y + CONTACT / 2)


def tile(library):
    top = library.new_cell("tetgate_tile")
    bit, read = bitcell(library), periphery(library)
    width, rows = 2 * CELL_WIDTH, 4
    left_edge = -3.0

    # Place the cells, odd rows mirrored onto the rails they share
    for row in range(rows):
        for column in range(2):
            x = column * CELL_WIDTH
            if row % 2:
                top.add(gdstk.Reference(bit, (x, (row + 1) * CELL_HEIGHT), x_reflection=True))
            else:
                top.add(gdstk.Reference(bit, (x, row * CELL_HEIGHT)))
    top.add(gdstk.Reference(read, (0.0, 0.0), x_reflection=True))

    # Draw the rails and their ties
    for index in range(rows + 1):
        y = index * CELL_HEIGHT
        substrate = index % 2 == 0
        box(top, METAL[1], -1.85 if substrate else -1.25, y - 0.20, width - 0.30, y + 0.20)
        tie_row(top, y, 0.0, width - 0.70, substrate)
    box(top, METAL[1], -1.25, -PERIPHERY_HEIGHT - 0.20, CELL_WIDTH - 0.30, -PERIPHERY_HEIGHT + 0.20)
    tie_row(top, -PERIPHERY_HEIGHT, 0.0, CELL_WIDTH - 0.70, False)

    # Join the rails with Metal2 straps at the left edge
    vdd = [-PERIPHERY_HEIGHT] + [index * CELL_HEIGHT for index in range(1, rows + 1, 2)]
    vss = [index * CELL_HEIGHT for index in range(0, rows + 1, 2)]
    for x, heights in ((-1.0, vdd), (-1.6, vss)):
        for y in heights:
            via(top, x, y, 1, 2)
        line(top, 2, [(x, heights[0]), (x, heights[-1])])

    # Row lines in Metal4; latch and read grounds joined by Metal3 straps
    strap = {"VSSL": -2.2, "RGND": -2.8}
    for row in range(rows):
        def at(y):
            return (row + 1) * CELL_HEIGHT - y if row % 2 else row * CELL_HEIGHT + y
        for name, y in (("WWL", WWL_Y), ("RWL", RWL_Y)):
            line(top, 4, [(-0.30, at(y)), (width - 0.30, at(y))])
            label(top, 4, f"{name}{row}", -0.10, at(y))
        for name, y in (("VSSL", VSSL_Y), ("RGND", RGND_Y)):
            line(top, 4, [(left_edge, at(y)), (width - 0.30, at(y))])
            via(top, strap[name], at(y), 3, 4)
    for name, x in strap.items():
        offset = VSSL_Y if name == "VSSL" else RGND_Y
        line(top, 3, [(x, offset), (x, rows * CELL_HEIGHT - offset)])
        label(top, 3, name, x, offset)

    # Bitlines in Metal3
    high = rows * CELL_HEIGHT
    for column in range(2):
        x = column * CELL_WIDTH
        for name, offset in (("WBL", WBL_X), ("WBLB", WBLB_X), ("RBL", RBL_X)):
            low = -0.3 if name == "RBL" and column == 0 else 0.5
            line(top, 3, [(x + offset, low), (x + offset, high - 0.5)])
            label(top, 3, f"{name}{column}", x + offset, high - 0.6)

    # Ports of the sense stage, flipped as the periphery is
    for level, name, x, y in PERIPHERY_PORTS:
        label(top, level, name, x, -y)

    # Supply ports
    label(top, 1, "VDD", -0.8, CELL_HEIGHT)
    label(top, 1, "VSS", -0.8, 0.0)
    return top


def main(argv):
    output = pathlib.Path(argv[1]) if len(argv) > 1 else OUTPUT
    library = gdstk.Library("tetgate", unit=1e-6, precision=1e-9)
    tile(library)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"tile: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
