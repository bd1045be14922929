import sys

from kit import box, cuts, layout, pin, place, write

# ARRAY
UNIT = 57.9                   # MIM side, 5 pF
PLATE = UNIT + 1.2            # the PCell's Metal5 bottom plate
WIDE_SPACE = 0.6              # Mn.f and TM1 rules between wide shapes
SPINE = 1.2                   # out on Metal5 between the columns, joined to each plate by a tab
CHANNEL = 3.4                 # between the rows; holds the VDD islands
WIDTH = 2 * PLATE + 2 * WIDE_SPACE + SPINE
HEIGHT = 2 * PLATE + CHANNEL
MIDDLE = PLATE + CHANNEL / 2  # the VDD islands' centre line
SPINE_X = PLATE + WIDE_SPACE
TAB_MARGIN = 4.0              # the tabs stop short of the plates' corners
# VDD islands along the channel, one a column
ISLANDS = [(1.0, PLATE), (SPINE_X + SPINE + WIDE_SPACE, WIDTH - 1.0)]


def draw_array():
    """Four load units under one TopMetal1 VDD sheet, their plates joined to out on Metal5."""
    cell = layout.create_cell("coupledecap_load")
    for column in range(2):
        for row in range(2):
            x, y = column * (PLATE + 2 * WIDE_SPACE + SPINE), row * (PLATE + CHANNEL)
            place(cell, "cmim", x + 0.6, y + 0.6, w=f"{UNIT}u", l=f"{UNIT}u")
            tab = (x + PLATE - 0.5, SPINE_X + 0.5) if column == 0 else (SPINE_X + SPINE - 0.5, x + 0.5)
            box(cell, "m5", tab[0], y + TAB_MARGIN, tab[1], y + PLATE - TAB_MARGIN)
    box(cell, "m5", SPINE_X, 0, SPINE_X + SPINE, HEIGHT)

    # VDD islands up to the sheet and down to Metal4
    for x1, x2 in ISLANDS:
        y1, y2 = PLATE + WIDE_SPACE, PLATE + CHANNEL - WIDE_SPACE
        box(cell, "m5", x1, y1, x2, y2)
        cuts(cell, "topvia1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        cuts(cell, "via4", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    box(cell, "tm1", 0, 0, WIDTH, HEIGHT)
    pin(cell, "tm1", "VDD", 2.0, 2.0, 6.0, 6.0)
    pin(cell, "m5", "out", SPINE_X, 2.0, SPINE_X + SPINE, 6.0, port=False)
    return cell


# GATING SWITCH
# one 275 um device turned so that its 50 fingers stack along y; gate bar on its left, out strap
# beside it and the VSS strap on its right over the substrate tie
FINGERS, PITCH = 50, 0.51
RIGHT = 6.35                  # the device's drain-side edge
OUT_STRAP = (RIGHT - 5.45, RIGHT - 3.0)     # x span of the out strap, Metal2 and Metal3
VSS_STRAP = (RIGHT - 2.6, RIGHT + 1.45)     # x span of the VSS strap
SWITCH_WIDTH, SWITCH_HEIGHT = RIGHT + 1.5, 26.2
STRAP_SPAN = (0.0, 26.1)      # y span of both straps, past the last strip's cuts


def draw_switch():
    cell = layout.create_cell("coupledecap_switch")
    right, bottom = RIGHT, 0.2
    place(cell, "nmos", right, bottom, 90, w="275u", l="0.13u", ng=str(FINGERS))
    top = bottom + 0.34 + PITCH * (FINGERS - 1) + 0.13

    # gate bar
    box(cell, "poly", right - 6.08, bottom + 0.34, right - 5.60, top)
    cuts(cell, "cont", right - 5.92, bottom + 0.41, right - 5.76, top - 0.07)
    box(cell, "m1", right - 6.30, bottom + 0.34, right - 5.71, top)

    # drains to the out strap, sources to the VSS strap
    for strip in range(FINGERS + 1):
        centre = bottom + 0.15 + PITCH * strip
        x1, x2 = (right - 5.40, right - 3.05) if strip % 2 else (right - 2.55, right - 0.05)
        box(cell, "m1", x1, centre - 0.145, x2, centre + 0.145)
        cuts(cell, "via1", x1 + 0.05, centre - 0.095, x2 - 0.05, centre + 0.095)
    y1, y2 = STRAP_SPAN
    for x1, x2 in (OUT_STRAP, VSS_STRAP):
        for metal in ("m2", "m3"):
            box(cell, metal, x1, y1, x2, y2)
        cuts(cell, "via2", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)

    # substrate tie under the VSS strap
    place(cell, "ptap1", right + 0.45, bottom, w="1u", l="25.8u")
    cuts(cell, "via1", right + 0.80, bottom + 0.3, right + 1.10, top - 0.2)

    pin(cell, "m3", "out", OUT_STRAP[0], bottom, OUT_STRAP[1], bottom + 1.0)
    pin(cell, "m3", "VSS", VSS_STRAP[0], bottom, VSS_STRAP[1], bottom + 1.0)
    pin(cell, "m1", "clamp", right - 6.30, bottom + 0.34, right - 5.71, bottom + 1.34)
    return cell


if __name__ == "__main__":
    blocks = {"array": draw_array, "switch": draw_switch}
    write(blocks[sys.argv[1]](), sys.argv[2])
