import sys

import klayout.db as db

from kit import box, cuts, layer, layout, pin, place, write
from load import CHANNEL, HEIGHT, ISLANDS, PLATE, WIDE_SPACE, WIDTH, draw_array

# FLOORPLAN
# left to right: the capacitor strip, a VSS stripe, the load array over the blocks, a VSS stripe
STRIP = 30.2                  # as wide as the largest strip capacitor's plate
STRIPE = 3.4                  # TopMetal1 VSS stripes, crossed by the kit's TopMetal2 grid
TM1_SPACE = 1.65              # TM1.b is 1.64
LEFT_STRIPE = (STRIP + TM1_SPACE, STRIP + TM1_SPACE + STRIPE)
ARRAY_X = LEFT_STRIPE[1] + TM1_SPACE
RIGHT_STRIPE = (ARRAY_X + WIDTH + TM1_SPACE, ARRAY_X + WIDTH + TM1_SPACE + STRIPE)
CORE_WIDTH, CORE_HEIGHT = RIGHT_STRIPE[1], HEIGHT
SHEET = (LEFT_STRIPE[0], 0.0, CORE_WIDTH, CORE_HEIGHT)

# The sheet is holed on a fixed 20 um grid, so no solid 30 um square of Metal4 is left (Slt.c).
# Bare holes rather than drawn slits, since the deck allows no slit under a MIM (Slt.e1).
HOLE, HOLE_PITCH = 3.0, 20.0
HOLE_X0, HOLE_Y0 = ARRAY_X + 8.5, 8.5
# Metal4 VDD strip under the islands, fed from the sheet above through them
VDD_STRIP = (ARRAY_X + ISLANDS[0][0] - 0.1, PLATE + WIDE_SPACE - 0.1,
             ARRAY_X + ISLANDS[-1][1] + 0.1, PLATE + CHANNEL - WIDE_SPACE + 0.1)

# STRIP
# Every cap_cmim of the macro but the load, by schematic name: MIM side, plate corner, and the y of
# the Metal3 lines that leave its bottom and top plates for the array. XCp, XCg, XCla and the release
# ramps' XCqa and XCqb belong to blocks beside the core; their places are kept free.
STRIP_CAPS = {
    "XC2": (12.0, 0.0, 2.0, 4.0, 12.0),
    "XCD": (8.0, 17.0, 17.0, 18.5, 22.0),
    "XC1": (12.0, 0.0, 17.0, 24.5, 28.0),
    "XCC": (25.8, 0.0, 66.0, 68.0, 90.0),
}
KEPT = {"XCp": (0.0, 33.0, 30.2, 63.2), "XCg": (0.0, 96.0, 8.2, 104.2), "XCla": (11.0, 96.0, 19.2, 104.2),
        "XCqb": (0.0, 106.0, 14.1, 120.1), "XCqa": (15.6, 106.0, 29.7, 120.1)}
LANDING = 2.0                 # TopMetal1 landing beside a plate, over a Metal5 island


def region(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def holes():
    found = db.Region()
    columns = int((SHEET[2] - HOLE_X0) / HOLE_PITCH) + 1
    rows = int((SHEET[3] - HOLE_Y0) / HOLE_PITCH) + 1
    for column in range(columns):
        for row in range(rows):
            x, y = HOLE_X0 + column * HOLE_PITCH, HOLE_Y0 + row * HOLE_PITCH
            if x + HOLE < SHEET[2] - 1.0 and y + HOLE < SHEET[3] - 1.0:
                found += region(x, y, x + HOLE, y + HOLE)
    return found


def sheet(islands):
    """The Metal4 VSS sheet, less the VDD strip, the given out islands and the hole grid."""
    cut_out = region(*VDD_STRIP) + islands
    metal = region(*SHEET) - cut_out.sized(int(WIDE_SPACE * 1000)) - holes()
    # slivers left between a hole and an island are dropped, under Mn.a
    return metal.sized(-150).sized(150)


def stripe(cell, x1, x2):
    """A VSS stripe on TopMetal1 over a Metal5 riser down to the sheet."""
    box(cell, "tm1", x1, 0, x2, CORE_HEIGHT)
    box(cell, "m5", x1, 0, x2, CORE_HEIGHT)
    cuts(cell, "topvia1", x1 + 0.42, 0.42, x2 - 0.42, CORE_HEIGHT - 0.42)
    cuts(cell, "via4", x1 + 0.1, 0.1, x2 - 0.1, CORE_HEIGHT - 0.1)


def strip_cap(cell, side, x, y, bottom_y, top_y):
    """A strip capacitor with its bottom plate dropped to Metal3 under the plate and its top plate
    taken out to a landing on the right; both leave as Metal3 lines to the strip's right edge."""
    plate = side + 1.2
    place(cell, "cmim", x + 0.6, y + 0.6, w=f"{side:g}u", l=f"{side:g}u")

    # bottom plate, Via4 under the MIM
    x1 = x + plate - min(3.0, plate - 1.0)
    for name in ("m4", "m3"):
        box(cell, name, x1, bottom_y - 1.0, x + plate - 0.3, bottom_y + 1.0)
    cuts(cell, "via4", x1 + 0.05, bottom_y - 0.95, x + plate - 0.35, bottom_y + 0.95)
    cuts(cell, "via3", x1 + 0.05, bottom_y - 0.95, x + plate - 0.35, bottom_y + 0.95)
    box(cell, "m3", x1, bottom_y - 1.0, STRIP, bottom_y + 1.0)

    # top plate, out to an island beside the plate
    island = (x + plate + WIDE_SPACE, x + plate + WIDE_SPACE + LANDING)
    box(cell, "tm1", x + plate - 1.0, top_y - 1.0, island[1], top_y + 1.0)
    for name in ("m5", "m4", "m3"):
        box(cell, name, island[0], top_y - 1.0, island[1], top_y + 1.0)
    cuts(cell, "topvia1", island[0] + 0.42, top_y - 0.58, island[1] - 0.42, top_y + 0.58)
    for name in ("via4", "via3"):
        cuts(cell, name, island[0] + 0.05, top_y - 0.95, island[1] - 0.05, top_y + 0.95)
    box(cell, "m3", island[0], top_y - 1.0, STRIP, top_y + 1.0)


def draw_strip(cell):
    for name, (side, x, y, bottom_y, top_y) in STRIP_CAPS.items():
        strip_cap(cell, side, x, y, bottom_y, top_y)

    # the places kept for the capacitors of control and bias stay empty
    for name, (x1, y1, x2, y2) in KEPT.items():
        for level in ("m3", "m4", "m5", "tm1", "mim"):
            if not (db.Region(cell.begin_shapes_rec(layer(level))) & region(x1, y1, x2, y2)).is_empty():
                raise ValueError(f"the strip draws on {level} in the place kept for {name}")


def skeleton(cell, islands=db.Region()):
    """Array, sheet, VDD strip and stripes; islands are the out islands that the blocks need."""
    array = draw_array()
    cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(ARRAY_X, 0)))
    cell.shapes(layer("m4")).insert(sheet(islands))
    box(cell, "m4", *VDD_STRIP)
    for x1, x2 in (LEFT_STRIPE, RIGHT_STRIPE):
        stripe(cell, x1, x2)
    pin(cell, "tm1", "VSS", LEFT_STRIPE[0], 1.0, LEFT_STRIPE[1], 5.0)
    pin(cell, "tm1", "VDD", ARRAY_X + 2.0, 2.0, ARRAY_X + 6.0, 6.0)
    return array


if __name__ == "__main__":
    top = layout.create_cell("coupledecap_floorplan")
    skeleton(top)
    draw_strip(top)
    write(top, sys.argv[1])
