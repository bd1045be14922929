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


# PULSE GENERATOR
WAKE_WIDTH, WAKE_HEIGHT = 50.0, 20.4
RAIL = 2.4
NMOS_Y, PMOS_Y, GAP_Y = 8.0, 13.0, 11.8
PITCH = 0.51         # finger pitch at l=0.13u
EN_Y, DRIVE1_Y, WAKE_B_Y, DELAY1_Y, DELAY2_Y = 9.6, 10.6, 13.6, 15.0, 16.6


def strip(x, index):
    return x + 0.15 + PITCH * index


def hop(cell, cut, x, y):
    """A single cut centred at x, y with 0.3 um landings on both metals."""
    lower = METALS[CUTS.index(cut)]
    upper = METALS[CUTS.index(cut) + 1]
    rect(cell, lower, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, upper, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(cell, metal, x1, y1, x2, y2, width=0.3):
    """A straight wire between two centre points."""
    half = width / 2
    rect(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def rails(cell, width, height):
    stack(cell, "Metal1", "Metal2", 0, 0, width, RAIL)
    stack(cell, "Metal1", "Metal2", 0, height - RAIL, width, height)
    device(cell, "ptap1", {"w": f"{width - 1:.2f}u", "l": "1u"}, 0.5, 0.7)
    device(cell, "ntap1", {"w": f"{width - 1:.2f}u", "l": "1u"}, 0.5, height - 1.7)
    rect(cell, "NWell", 0, PMOS_Y - 0.6, width, height)
    label(cell, "Metal2", "VSS", 0, 0, 1.0, RAIL)
    label(cell, "Metal2", "VDD", 0, height - RAIL, 1.0, height)


def column(cell, x, nmos, pmos, n_roles, p_roles, height):
    """An NMOS under a PMOS with joined gates, l=0.13u, gate pad left of the column in the gap.

    Strips marked S go to their rail and the first D strips of both are joined through the gap."""
    (n_width, n_fingers), (p_width, p_fingers) = nmos, pmos
    n_top = NMOS_Y + n_width / n_fingers
    p_top = PMOS_Y + p_width / p_fingers
    device(cell, "nmos", {"w": f"{n_width:g}u", "l": "0.13u", "ng": str(n_fingers)}, x, NMOS_Y)
    device(cell, "pmos", {"w": f"{p_width:g}u", "l": "0.13u", "ng": str(p_fingers)}, x, PMOS_Y)

    # gates
    for finger in range(n_fingers):
        gate = x + 0.34 + PITCH * finger
        rect(cell, "GatPoly", gate, n_top, gate + 0.13, GAP_Y + 0.2)
    for finger in range(p_fingers):
        gate = x + 0.34 + PITCH * finger
        rect(cell, "GatPoly", gate, GAP_Y - 0.2, gate + 0.13, PMOS_Y)
    last = x + 0.47 + PITCH * (max(n_fingers, p_fingers) - 1)
    rect(cell, "GatPoly", x - 0.75, GAP_Y - 0.2, last, GAP_Y + 0.2)
    rect(cell, "Cont", x - 0.58, GAP_Y - 0.08, x - 0.42, GAP_Y + 0.08)
    rect(cell, "Metal1", x - 0.8, GAP_Y - 0.3, x - 0.2, GAP_Y + 0.3)

    # sources and drains
    for index, role in enumerate(n_roles):
        centre = strip(x, index)
        if role == "S":
            rect(cell, "Metal1", centre - 0.08, RAIL - 0.4, centre + 0.08, NMOS_Y)
    for index, role in enumerate(p_roles):
        centre = strip(x, index)
        if role == "S":
            rect(cell, "Metal1", centre - 0.08, p_top, centre + 0.08, height - RAIL + 0.4)
    if "D" in n_roles and "D" in p_roles:
        centre = strip(x, n_roles.index("D"))
        rect(cell, "Metal1", centre - 0.08, n_top, centre + 0.08, PMOS_Y)
    return strip(x, 1), x - 0.5


def link(cell, drain, pad):
    """Drain line to the next column's gate pad, in the gap."""
    rect(cell, "Metal1", drain - 0.08, GAP_Y - 0.15, pad, GAP_Y + 0.15)


def resistor(cell, x, y, length):
    """A horizontal rppd from x to x + length, centred on y; returns the centres of its heads."""
    device(cell, "rppd", {"w": "0.5u", "l": f"{length:g}u"}, x, y + 0.25, rotation=3)
    for head in (x - 0.28, x + length + 0.28):
        hop(cell, "Via1", head, y)
    return x - 0.28, x + length + 0.28


def top_plate_riser(cell, x, y, track_y, plate_edge):
    """TopMetal1 from a MIM's top plate at plate_edge out to a landing at x, y, down to Metal3 at track_y."""
    rect(cell, "Metal5", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    if plate_edge[0] == "x":
        rect(cell, "TopMetal1", x - 1.0, y - 1.0, plate_edge[1], y + 1.0)
    else:
        rect(cell, "TopMetal1", x - 1.0, plate_edge[1], x + 1.0, y + 1.0)
    rect(cell, "Metal4", x - 0.82, min(y, track_y) - 0.82, x + 0.82, max(y, track_y) + 0.82)
    cuts(cell, "Via4", x - 0.7, y - 0.7, x + 0.7, y + 0.7)
    rect(cell, "Metal3", x - 0.82, track_y - 0.2, x + 0.82, track_y + 0.2)
    cuts(cell, "Via3", x - 0.7, track_y - 0.1, x + 0.7, track_y + 0.1)


def draw_wake():
    cell = layout.create_cell("coupledecap_wake")
    width, height = WAKE_WIDTH, WAKE_HEIGHT
    rails(cell, width, height)

    # delay stages and the squaring inverter
    drive1, en_pad = column(cell, 4.0, (1, 1), (2, 1), "SD", "SD", height)
    drive2, delay1_pad = column(cell, 6.6, (1, 1), (2, 1), "SD", "SD", height)
    delay3, delay2_pad = column(cell, 9.2, (1, 1), (2, 1), "SD", "SD", height)

    # pulse gate, delay3 side then en side; gate_mid between the NMOS pair, pulse_n over the PMOS pair
    _, delay3_pad = column(cell, 11.8, (2, 1), (2, 1), "S-", "S-", height)
    pulse_n, en_pad2 = column(cell, 14.4, (2, 1), (2, 1), "-D", "SD", height)
    link(cell, delay3, delay3_pad)
    rect(cell, "Metal1", strip(11.8, 1) - 0.08, NMOS_Y + 0.85, strip(14.4, 0) + 0.08, NMOS_Y + 1.15)
    hop(cell, "Via1", strip(11.8, 1), PMOS_Y + 1.0)
    hop(cell, "Via1", strip(14.4, 1), PMOS_Y + 1.0)
    wire(cell, "Metal2", strip(11.8, 1), PMOS_Y + 1.0, strip(14.4, 1), PMOS_Y + 1.0)

    # output buffer
    pulse, pulse_n_pad = column(cell, 17.0, (1.5, 1), (3, 1), "SD", "SD", height)
    wake_b, pulse_pad = column(cell, 19.6, (6, 2), (12, 3), "SDS", "SDSD", height)
    link(cell, pulse_n, pulse_n_pad)
    link(cell, pulse, pulse_pad)
    for index in (1, 3):
        hop(cell, "Via1", strip(19.6, index), WAKE_B_Y)
    wire(cell, "Metal2", strip(19.6, 1), WAKE_B_Y, strip(19.6, 3) + 0.8, WAKE_B_Y)
    hop(cell, "Via2", strip(19.6, 3) + 0.8, WAKE_B_Y)
    wire(cell, "Metal3", strip(19.6, 3) + 0.8, WAKE_B_Y, width - 0.2, WAKE_B_Y, 0.4)
    label(cell, "Metal3", "wake_b", width - 1.0, WAKE_B_Y - 0.2, width, WAKE_B_Y + 0.2)

    # delay resistors, 21 k each
    r1_near, r1_far = resistor(cell, 1.0, 6.2, 41)
    r2_near, r2_far = resistor(cell, 3.0, 4.2, 41)
    for drain, head, y in ((drive1, r1_near, 6.2), (drive2, r2_near, 4.2)):
        hop(cell, "Via1", drain, GAP_Y)
        wire(cell, "Metal2", drain, GAP_Y, drain, y)
        wire(cell, "Metal2", head, y, drain, y)

    # delay nodes
    for pad, head, head_y, track in ((delay1_pad, r1_far, 6.2, DELAY1_Y), (delay2_pad, r2_far, 4.2, DELAY2_Y)):
        hop(cell, "Via1", pad, GAP_Y)
        wire(cell, "Metal2", pad, GAP_Y, pad, track)
        hop(cell, "Via2", pad, track)
        wire(cell, "Metal2", head, head_y, head, track)
        hop(cell, "Via2", head, track)
        wire(cell, "Metal3", min(pad, 22.5), track, head, track, 0.4)

    # enable
    for pad in (en_pad, en_pad2):
        hop(cell, "Via1", pad, GAP_Y)
        wire(cell, "Metal2", pad, GAP_Y, pad, EN_Y)
        hop(cell, "Via2", pad, EN_Y)
    wire(cell, "Metal3", 0.2, EN_Y, 22.5, EN_Y, 0.4)
    label(cell, "Metal3", "en", 0, EN_Y - 0.2, 1.0, EN_Y + 0.2)

    # re-arm: delay1 to VDD while en is low, delay2 to VSS through a gate on drive1
    device(cell, "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 23.0, PMOS_Y)
    rect(cell, "GatPoly", 23.34, GAP_Y - 0.2, 23.47, PMOS_Y)
    rect(cell, "GatPoly", 22.25, GAP_Y - 0.2, 23.47, GAP_Y + 0.2)
    rect(cell, "Cont", 22.42, GAP_Y - 0.08, 22.58, GAP_Y + 0.08)
    rect(cell, "Metal1", 22.2, GAP_Y - 0.3, 22.8, GAP_Y + 0.3)
    rect(cell, "Metal1", strip(23.0, 0) - 0.08, PMOS_Y + 1.0, strip(23.0, 0) + 0.08, height - RAIL + 0.4)
    rect(cell, "Metal1", strip(23.0, 1) - 0.08, PMOS_Y + 1.0, strip(23.0, 1) + 0.08, DELAY1_Y)
    hop(cell, "Via1", strip(23.0, 1), DELAY1_Y)
    hop(cell, "Via2", strip(23.0, 1), DELAY1_Y)
    wire(cell, "Metal2", strip(23.0, 1), DELAY1_Y - 0.1, strip(23.0, 1), DELAY1_Y + 0.1)
    hop(cell, "Via1", 22.5, GAP_Y)
    wire(cell, "Metal2", 22.5, GAP_Y, 22.5, EN_Y)
    hop(cell, "Via2", 22.5, EN_Y)

    device(cell, "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, 25.6, NMOS_Y)
    rect(cell, "GatPoly", 25.94, NMOS_Y + 0.5, 26.07, DRIVE1_Y + 0.2)
    rect(cell, "GatPoly", 24.85, DRIVE1_Y - 0.2, 26.07, DRIVE1_Y + 0.2)
    rect(cell, "Cont", 25.02, DRIVE1_Y - 0.08, 25.18, DRIVE1_Y + 0.08)
    rect(cell, "Metal1", 24.8, DRIVE1_Y - 0.3, 25.4, DRIVE1_Y + 0.3)
    rect(cell, "Metal1", strip(25.6, 0) - 0.08, RAIL - 0.4, strip(25.6, 0) + 0.08, NMOS_Y)
    hop(cell, "Via1", 25.1, DRIVE1_Y)
    hop(cell, "Via2", 25.1, DRIVE1_Y)
    wire(cell, "Metal2", 24.99, DRIVE1_Y, 25.21, DRIVE1_Y)
    hop(cell, "Via1", strip(25.6, 1), NMOS_Y + 0.25)
    wire(cell, "Metal2", strip(25.6, 1), NMOS_Y + 0.25, strip(25.6, 1), DELAY2_Y)
    hop(cell, "Via2", strip(25.6, 1), DELAY2_Y)
    hop(cell, "Via2", drive1, DRIVE1_Y)
    wire(cell, "Metal3", drive1, DRIVE1_Y, 25.1, DRIVE1_Y, 0.4)

    # delay capacitors, 0.22 pF each: C2 to VSS over the lower rail, C1 to VDD over the upper one
    device(cell, "cmim", {"w": "12u", "l": "12u"}, 22.6, 0.6)
    device(cell, "cmim", {"w": "12u", "l": "12u"}, 36.4, height - 12.6)
    stack(cell, "Metal2", "Metal5", 22.5, 0.3, 34.1, RAIL - 0.3)
    stack(cell, "Metal2", "Metal5", 36.3, height - RAIL + 0.3, 48.3, height - 0.3)
    top_plate_riser(cell, 28.0, 16.6, DELAY2_Y, ("y", 12.0))
    top_plate_riser(cell, 32.02, 15.0, DELAY1_Y, ("x", 37.2))
    return cell


def main(path, top_name="coupledecap_core"):
    cells = {"coupledecap_load": draw_load(), "coupledecap_wake": draw_wake()}
    top = cells.get(top_name)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(path, options)


if __name__ == "__main__":
    main(*sys.argv[1:])
