import math
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = KIT
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose or datatype)


def um(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def device(cell, kind, params, x, y, rotation=0, mirror=False):
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(rotation, mirror, um(x), um(y))))
    return pcell


def cuts(cell, name, x1, y1, x2, y2):
    """Fill a box with cuts, centred, at the array pitch of the layer."""
    size, space, margin = {"Cont": (0.16, 0.20, 0.0), "TopVia1": (0.42, 0.42, 0.0)}.get(name, (0.19, 0.29, 0.0))
    columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    x0 = x1 + (x2 - x1 - (columns * size + (columns - 1) * space)) / 2
    y0 = y1 + (y2 - y1 - (rows * size + (rows - 1) * space)) / 2
    for column in range(columns):
        for row in range(rows):
            x = round((x0 + column * (size + space)) / 0.005) * 0.005
            y = round((y0 + row * (size + space)) / 0.005) * 0.005
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over the box, with cut arrays between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        inset = 0.42 if CUTS[index] == "TopVia1" else 0.06
        cuts(cell, CUTS[index], x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def label(cell, metal, text, x1, y1, x2, y2, port=True):
    """Pin box and text on the metal's pin layer, or text only on its label layer for an inner net."""
    number, _ = LAYERS[metal]
    if port:
        cell.shapes(layout.layer(number, 2)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    where = layout.layer(number, 2 if port else 25)
    cell.shapes(where).insert(db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# LOAD
UNIT = 57.9          # MIM side, 5 pF
PLATE = UNIT + 1.2   # Metal5 bottom plate
CHANNEL = 10.0       # between the columns, holds the switches and out
ROW_GAP = 2.0
TAB = 3.0            # Metal5 tab of each plate into the channel, for its vias to out


def switch(cell, right, bottom):
    """One 275 um gating switch turned so that its fingers run across the channel; gate line on its left."""
    device(cell, "nmos", {"w": "275u", "l": "0.13u", "ng": "50"}, right, bottom, rotation=1)
    pitch, fingers = 0.51, 50
    top = bottom + 0.34 + pitch * (fingers - 1) + 0.13

    # gate bar
    rect(cell, "GatPoly", right - 6.08, bottom + 0.34, right - 5.60, top)
    cuts(cell, "Cont", right - 5.92, bottom + 0.41, right - 5.76, top - 0.07)

    # drains and sources up to Metal2
    for strip in range(fingers + 1):
        centre = bottom + 0.15 + pitch * strip
        x1, x2 = (right - 5.40, right - 3.05) if strip % 2 else (right - 2.55, right - 0.05)
        rect(cell, "Metal1", x1, centre - 0.145, x2, centre + 0.145)
        cuts(cell, "Via1", x1 + 0.05, centre - 0.095, x2 - 0.05, centre + 0.095)

    # substrate tie
    device(cell, "ptap1", {"w": "1u", "l": "25.8u"}, right + 0.45, bottom)
    cuts(cell, "Via1", right + 0.80, bottom + 0.3, right + 1.10, top - 0.2)


def draw_load():
    cell = layout.create_cell("coupledecap_load")
    width = 2 * PLATE + CHANNEL
    height = 2 * PLATE + ROW_GAP
    left_edge, right_edge = PLATE, PLATE + CHANNEL

    # MIM units, plates with tabs and their vias to out
    for column in range(2):
        for row in range(2):
            x = column * (PLATE + CHANNEL)
            y = row * (PLATE + ROW_GAP)
            device(cell, "cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x + 0.6, y + 0.6)
            tab = (left_edge - 0.1, left_edge + TAB) if column == 0 else (right_edge - TAB, right_edge + 0.1)
            rect(cell, "Metal5", tab[0], y + 1.0, tab[1], y + PLATE - 1.0)
            cuts(cell, "Via4", tab[0] + 0.2, y + 1.1, tab[1] - 0.1, y + PLATE - 1.1)

    # gating switches, one under each quarter of the channel
    right = left_edge + CHANNEL / 2 + 2.4
    for index in range(4):
        switch(cell, right, 2.0 + index * 29.3)

    # straps along the channel
    rect(cell, "Metal1", right - 6.30, 1.0, right - 5.71, height - 1.0)  # clamp
    for metal in ("Metal2", "Metal3"):
        rect(cell, metal, right - 5.45, 1.0, right - 3.0, height - 1.0)  # out
        rect(cell, metal, right - 2.60, 1.0, right + 1.45, height - 1.0)  # VSS
    cuts(cell, "Via2", right - 5.39, 1.1, right - 3.06, height - 1.1)
    cuts(cell, "Via2", right - 2.54, 1.1, right + 1.39, height - 1.1)
    rect(cell, "Metal4", left_edge - 0.5, 1.0, right_edge + 0.5, height - 1.0)  # out
    cuts(cell, "Via3", right - 5.39, 1.1, right - 3.06, height - 1.1)

    # top plates joined into one VDD sheet
    rect(cell, "TopMetal1", 0.57, 0.57, width - 0.57, height - 0.57)

    label(cell, "TopMetal1", "VDD", 2.0, 2.0, 6.0, 6.0)
    label(cell, "Metal3", "VSS", right - 2.5, 1.0, right + 1.4, 3.0)
    label(cell, "Metal4", "out", left_edge, 1.0, right_edge, 3.0)
    label(cell, "Metal1", "clamp", right - 6.30, 1.0, right - 5.71, 3.0)
    return cell


def main(path, top_name="coupledecap_core"):
    cells = {"coupledecap_load": draw_load()}
    top = cells.get(top_name)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(path, options)


if __name__ == "__main__":
    main(*sys.argv[1:])
