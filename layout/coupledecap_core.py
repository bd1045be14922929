import os
import shutil
import sys
import tempfile

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = KIT
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db

# The kit's PCell library writes each device's preprocessed code to a file of fixed name in the
# temporary folder, loads it and deletes it, so two layout builds at once delete each other's files
# and one of them exits 1. Each build takes a temporary folder of its own for that import.
_own_temp = tempfile.mkdtemp(prefix="coupledecap-pcells-")
tempfile.tempdir = _own_temp
try:
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
finally:
    tempfile.tempdir = None
    shutil.rmtree(_own_temp, ignore_errors=True)

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_LEVELS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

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
    size, space = {"Cont": (0.16, 0.20), "TopVia1": (0.42, 0.42)}.get(name, (0.19, 0.29))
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
    first, last = LEVELS.index(bottom), LEVELS.index(top)
    for index in range(first, last + 1):
        rect(cell, LEVELS[index], x1, y1, x2, y2)
    for index in range(first, last):
        inset = 0.42 if CUT_LEVELS[index] == "TopVia1" else 0.06
        cuts(cell, CUT_LEVELS[index], x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def pin(cell, metal, text, x1, y1, x2, y2, port=True):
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

    pin(cell, "TopMetal1", "VDD", 2.0, 2.0, 6.0, 6.0)
    pin(cell, "Metal3", "VSS", right - 2.5, 1.0, right + 1.4, 3.0)
    pin(cell, "Metal4", "out", left_edge, 1.0, right_edge, 3.0)
    pin(cell, "Metal1", "clamp", right - 6.30, 1.0, right - 5.71, 3.0)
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
    lower = LEVELS[CUT_LEVELS.index(cut)]
    upper = LEVELS[CUT_LEVELS.index(cut) + 1]
    rect(cell, lower, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, upper, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(cell, metal, x1, y1, x2, y2, width=0.3):
    """A straight wire between two centre points."""
    half = width / 2
    rect(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def wake_rails(cell, width, height):
    stack(cell, "Metal1", "Metal2", 0, 0, width, RAIL)
    stack(cell, "Metal1", "Metal2", 0, height - RAIL, width, height)
    device(cell, "ptap1", {"w": f"{width - 1:.2f}u", "l": "1u"}, 0.5, 0.7)
    device(cell, "ntap1", {"w": f"{width - 1:.2f}u", "l": "1u"}, 0.5, height - 1.7)
    rect(cell, "NWell", 0, PMOS_Y - 0.6, width, height)
    pin(cell, "Metal2", "VSS", 0, 0, 1.0, RAIL)
    pin(cell, "Metal2", "VDD", 0, height - RAIL, 1.0, height)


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
    wake_rails(cell, width, height)

    # delay stages and the squaring inverter
    drive1, en_pad = column(cell, 4.0, (1, 1), (2, 1), "SD", "SD", height)
    drive2, delay1_pad = column(cell, 6.6, (1, 1), (2, 1), "SD", "SD", height)
    delay3, delay2_pad = column(cell, 9.2, (1, 1), (2, 1), "SD", "SD", height)

    # pulse gate
    # the delay3 pair comes first, so gate_mid joins the NMOS strips and pulse_n the PMOS strips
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
    pin(cell, "Metal3", "wake_b", width - 1.0, WAKE_B_Y - 0.2, width, WAKE_B_Y + 0.2)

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
    pin(cell, "Metal3", "en", 0, EN_Y - 0.2, 1.0, EN_Y + 0.2)

    # re-arm devices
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

    # delay capacitors
    # C2 sits over the VSS rail and C1 over the VDD rail, so their bottom plates drop straight onto them
    device(cell, "cmim", {"w": "12u", "l": "12u"}, 22.6, 0.6)
    device(cell, "cmim", {"w": "12u", "l": "12u"}, 36.4, height - 12.6)
    stack(cell, "Metal2", "Metal5", 22.5, 0.3, 34.1, RAIL - 0.3)
    stack(cell, "Metal2", "Metal5", 36.3, height - RAIL + 0.3, 48.3, height - 0.3)
    top_plate_riser(cell, 28.0, 16.6, DELAY2_Y, ("y", 12.0))
    top_plate_riser(cell, 32.02, 15.0, DELAY1_Y, ("x", 37.2))
    return cell


# AMPLIFIER AND DRIVER
LAYERS.update({
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "psd": (14, 0), "extblock": (111, 0),
    "m1pin": (8, 2), "m1text": (8, 25), "m2pin": (10, 2), "m2text": (10, 25), "m3pin": (30, 2), "m3text": (30, 25),
})
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}


# DRAWING HELPERS

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer + "text"])).insert(db.DText(text, x, y))


def place(cell, device, x, y, rotation=0, **params):
    pcell = cell.layout().create_cell(device, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def via(cell, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over the box, with via arrays between."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        box(cell, metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        size, space, margin = (0.42, 0.42, 0.42) if metal == "m5" else (0.19, 0.29, 0.05)
        columns = int(round((x2 - x1 - 2 * margin + space) / (size + space), 6))
        rows = int(round((y2 - y1 - 2 * margin + space) / (size + space), 6))
        left = (x1 + x2 - columns * (size + space) + space) / 2
        low = (y1 + y2 - rows * (size + space) + space) / 2
        for i in range(columns):
            for j in range(rows):
                x = round(left + i * (size + space), 3)
                y = round(low + j * (size + space), 3)
                box(cell, VIAS[metal], x, y, x + size, y + size)


def pad(cell, x, y, bottom, top):
    """A 0.4 um via stack with its left edge at x and its centre at y."""
    via(cell, x, y - 0.2, x + 0.4, y + 0.2, bottom, top)


def tie(cell, x, y1, y2):
    """A Metal1 strip extension, as wide as the device's own strip."""
    box(cell, "m1", x - 0.08, y1, x + 0.08, y2)


def port(cell, name, x1, y1, x2, y2):
    box(cell, "m3", x1, y1, x2, y2)
    box(cell, "m3pin", x1, y1, x2, y2)
    label(cell, "m3", name, (x1 + x2) / 2, (y1 + y2) / 2)


def rails(cell, width, height, ntap=False):
    """VDD along the top edge and VSS along the bottom, Metal1 and Metal2 joined by vias."""
    for name, y in (("VSS", 0), ("VDD", height - RAIL)):
        via(cell, 0, y, width, y + RAIL, "m1", "m2")
        box(cell, "m2pin", 0, y, width, y + RAIL)
        label(cell, "m2", name, width / 2, y + RAIL / 2)
    place(cell, "ptap1", width - 0.5, RAIL / 2 - 0.5, 90, w="1u", l=f"{width - 1:.2f}u")
    if ntap:
        place(cell, "ntap1", width - 0.5, height - RAIL / 2 - 0.5, 90, w="1u", l=f"{width - 1:.2f}u")


class Mos:
    """A kit nmos or pmos with vertical fingers; strips and gates are x centres."""

    # The positions repeat the PCell's own arithmetic (0.16 um contacts 0.11 um from the gate), which
    # holds for fingers of 0.3 um or more.

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        self.cell = cell
        self.finger = round(w / ng, 3)
        pitch = 0.38 + l
        place(cell, kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.l = l
        self.left, self.right = x, x + 0.3 + ng * pitch
        self.bottom, self.top = y, y + self.finger
        self.strips = [round(x + 0.15 + k * pitch, 3) for k in range(ng + 1)]
        self.gates = [round(x + 0.34 + l / 2 + k * pitch, 3) for k in range(ng)]

    def heads(self, fingers, side, x1=None, x2=None):
        """Poly contacts on the given fingers, above or below the active, and a Metal1 bar over them."""
        sign, edge = (1, self.top) if side == "top" else (-1, self.bottom)
        half = max(0.15, self.l / 2)
        for k in fingers:
            x = self.gates[k]
            box(self.cell, "poly", x - half, edge + sign * 0.18, x + half, edge + sign * 0.48)
            box(self.cell, "cont", x - 0.08, edge + sign * 0.25, x + 0.08, edge + sign * 0.41)
        xs = [self.gates[k] for k in fingers]
        left = min(xs + [x1]) if x1 is not None else min(xs) - 0.15
        right = max(xs + [x2]) if x2 is not None else max(xs) + 0.15
        box(self.cell, "m1", left, edge + sign * 0.2, right, edge + sign * 0.46)
        return edge + sign * 0.4

    def bar(self, strips, y1, y2, x1=None, x2=None):
        """A Metal2 bar across the device from y1 to y2, with vias on the given strips."""
        for k in strips:
            x = self.strips[k]
            box(self.cell, "m1", x - 0.105, y1, x + 0.105, y2)
            rows = int(round((y2 - y1 - 0.1 + 0.22) / 0.41, 6))
            low = (y1 + y2 - rows * 0.41 + 0.22) / 2
            for j in range(rows):
                y = round(low + j * 0.41, 3)
                box(self.cell, "via1", x - 0.095, y, x + 0.095, y + 0.19)
        xs = [self.strips[k] for k in strips]
        left = min(xs) - 0.15 if x1 is None else min(x1, min(xs) - 0.15)
        right = max(xs) + 0.15 if x2 is None else max(x2, max(xs) + 0.15)
        box(self.cell, "m2", left, y1, right, y2)


# AMPLIFIER
# 29.9 x 30.3 um; Metal3 stubs, 0.4 um wide unless noted
# port   edge   y centre (um)
# inp    left   20.6
# inn    left   14.8
# nbias  left   9.1
# en     left   7.0
# te0    left   5.8
# te1    left   4.6
# te2    left   3.4
# drive  right  19.4, 2.2 um wide

def draw_amplifier(layout):
    cell = layout.create_cell("coupledecap_amplifier")
    width, height = 29.9, 30.3
    rails(cell, width, height)

    # TAIL UNITS
    pitch, x0, y0 = 1.5, 2.9, 3.2
    units = [Mos(cell, "nmos", x0 + k * pitch, y0, 5.5, 0.3) for k in range(17)]
    for unit in units:
        box(cell, "m1", unit.strips[0] - 0.08, RAIL - 0.1, unit.strips[0] + 0.08, y0)
    for unit in (units[0], units[-1]):
        unit.heads([0], "bottom")
        box(cell, "m1", unit.left, RAIL - 0.1, unit.right, y0 + 0.3)
    nbias_y = units[1].heads([0], "top", x1=1.9, x2=units[15].gates[0])
    for unit in units[2:16]:
        unit.heads([0], "top")
    via(cell, 1.9, nbias_y - 0.2, 2.3, nbias_y + 0.2, "m1", "m3")
    port(cell, "nbias", 0, nbias_y - 0.2, 2.3, nbias_y + 0.2)

    # TAIL SWITCHES
    # each above its own group of units
    groups = [units[1:5], units[5:9], units[9:10], units[10:12], units[12:16]]
    sizes = [(16, 4), (16, 4), (4, 1), (8, 2), (16, 4)]
    y_switch = 9.7
    switches = []
    for group, (w, ng) in zip(groups, sizes):
        centre = (group[0].left + group[-1].right) / 2
        switch = Mos(cell, "nmos", round(centre - (0.3 + ng * 0.51) / 2, 2), y_switch, w, 0.13, ng)
        switches.append(switch)
        for unit in group:
            unit.bar([1], 7.6, 8.4)
        box(cell, "m2", group[0].strips[1] - 0.15, 7.6, group[-1].strips[1] + 0.15, 8.4)
        switch.bar(range(0, ng + 1, 2), 9.9, 10.7)
        box(cell, "m2", switch.strips[0] - 0.15, 7.6, switch.strips[-1] + 0.15, 10.7)
        switch.bar(range(1, ng + 1, 2), 12.8, 13.6)
    box(cell, "m2", switches[0].strips[1], 12.8, switches[-1].strips[-2], 13.6)

    # switch gates to the left edge
    tracks = [("en", [0, 1], 7.0), ("te0", [2], 5.8), ("te1", [3], 4.6), ("te2", [4], 3.4)]
    for name, index, track in tracks:
        first = switches[index[0]]
        x = first.left - 0.6
        for k in index:
            y_gate = switches[k].heads(range(len(switches[k].gates)), "top", x1=x)
        via(cell, x, y_gate - 0.2, x + 0.4, y_gate + 0.2, "m1", "m3")
        box(cell, "m3", x, track - 0.2, x + 0.4, y_gate + 0.2)
        port(cell, name, 0, track - 0.2, x + 0.4, track + 0.2)

    # PAIR
    # 12 fingers in ABBA order on a common source, XM1 drains at both ends
    y_pair = 15.2
    main = Mos(cell, "nmos", 9.29, y_pair, 60, 0.13, 12)
    dummies = [Mos(cell, "nmos", main.left - 1.72, y_pair, 10, 0.13, 2),
               Mos(cell, "nmos", main.right + 0.4, y_pair, 10, 0.13, 2)]
    a_fingers, b_fingers = [0, 3, 4, 7, 8, 11], [1, 2, 5, 6, 9, 10]
    main.bar(range(1, 13, 2), 15.35, 16.35)             # tail
    main.bar([2, 6, 10], 17.2, 18.2)                    # dummy
    main.bar([0, 4, 8, 12], 19.05, 20.05, x2=18.6)      # drive
    box(cell, "m2", main.strips[0] + 0.8, 12.8, main.strips[-1] - 0.3, 16.35)
    inn_y = main.heads(b_fingers, "bottom", x1=main.left - 0.05)
    via(cell, main.left - 0.05, inn_y - 0.2, main.left + 0.35, inn_y + 0.2, "m1", "m3")
    port(cell, "inn", 0, inn_y - 0.2, main.left + 0.35, inn_y + 0.2)
    inp_y = main.heads(a_fingers, "top")
    via(cell, main.left + 0.97, inp_y - 0.2, main.left + 1.37, inp_y + 0.2, "m1", "m3")
    port(cell, "inp", 0, inp_y - 0.2, main.left + 1.37, inp_y + 0.2)

    # dummies tied to VSS columns at both sides
    for dummy in dummies:
        dummy.heads([0, 1], "bottom")
        box(cell, "m1", dummy.left, y_pair - 0.46, dummy.right, dummy.top)
    box(cell, "m1", 1.0, 17.45, dummies[0].left, 17.95)
    box(cell, "m1", dummies[1].right, 17.45, width - 1.0, 17.95)
    for x in (0.4, width - 1.4):
        box(cell, "m1", x, RAIL - 0.1, x + 1.0, 18.2)
        place(cell, "ptap1", x, 3.0, w="1u", l="14u")

    # LOADS
    # two parallel pieces each, in ABBA order, a shorted dummy at each end
    y_res = 21.7
    centre = (main.left + main.right) / 2
    for i, offset in enumerate([-5, -3, -1, 1, 3, 5]):
        x = centre + offset - 0.5
        place(cell, "rppd", x, y_res, w="1u", l="6u")
        if i in (0, 5):
            box(cell, "m1", x + 0.02, y_res - 0.43, x + 0.98, y_res + 6.43)
        elif i in (1, 4):
            via(cell, x + 0.2, y_res - 0.48, x + 0.8, y_res - 0.08, "m1", "m2")
            box(cell, "m2", x + 0.2, 19.5, x + 0.8, y_res - 0.08)
    box(cell, "m1", centre - 1.48, y_res - 0.43, centre + 1.48, y_res - 0.13)
    via(cell, centre - 0.2, y_res - 0.48, centre + 0.2, y_res - 0.08, "m1", "m3")
    via(cell, centre - 0.2, 17.5, centre + 0.2, 17.9, "m2", "m3")
    box(cell, "m3", centre - 0.2, 17.5, centre + 0.2, y_res - 0.08)

    # DRIVE CAPACITOR
    via(cell, 17.9, 19.05, 18.6, 20.05, "m2", "m3")
    port(cell, "drive", 17.9, 18.3, width, 20.5)
    place(cell, "cmim", 20.0, 21.6, w="8u", l="8u")
    box(cell, "tm1", 22.0, 18.0, 25.0, 22.5)
    via(cell, 22.4, 18.3, 24.6, 20.5, "m3", "tm1")
    via(cell, 19.6, height - RAIL + 0.2, 28.4, height - 0.2, "m2", "m5")
    return cell


# DRIVER
# 92.5 x 32.0 um; Metal3 stubs, 0.4 um wide unless noted
# port    edge   y centre (um)
# drive   left   16.0, 2.0 um wide
# out     right  4.3, 2.0 um wide
# sink    right  8.8, 2.0 um wide
# fold    right  11.2, 2.0 um wide
# te0     right  12.8
# te1     right  13.8
# te2     right  14.8
# wake_b  right  15.8
# en_b    right  16.8
# pbias   right  17.8
# en      right  22.24

def draw_driver(layout):
    cell = layout.create_cell("coupledecap_driver")
    width, height = 92.5, 32.0
    top = height - RAIL
    rails(cell, width, height, ntap=True)
    rows = {"te0": 12.8, "te1": 13.8, "te2": 14.8, "wake_b": 15.8, "en_b": 16.8, "pbias": 17.8}

    # lanes: Metal4 runs along x, Metal3 drops along y
    def lane(y, x1, x2=width - 0.6):
        box(cell, "m4", x1, y - 0.2, x2, y + 0.2)

    def drop(x, y1, y2):
        box(cell, "m3", x, min(y1, y2) - 0.2, x + 0.4, max(y1, y2) + 0.2)
        pad(cell, x, y2, "m3", "m4")

    # REPLICA AND WAKE-LEG RESISTORS
    # 28 pieces along x, dummies at both ends and the replica in the middle; the wake leg is 25
    # replica pieces in parallel, so that it matches the replica piece for piece
    x0, pitch = 1.7, 0.9
    for i in range(28):
        y = 3.0 + i * pitch
        place(cell, "rppd", x0 + 24, y, 90, w="0.5u", l="24u")
        if i in (0, 27):
            box(cell, "m1", x0 - 0.43, y + 0.02, x0 + 24.43, y + 0.48)
        elif i != 13:
            box(cell, "via1", x0 + 24.185, y + 0.155, x0 + 24.375, y + 0.345)
    box(cell, "m1", 0.5, RAIL - 0.1, x0 - 0.13, 27.8)
    box(cell, "psd", x0 - 0.61, 2.8, x0 + 24.61, 28.0)
    box(cell, "extblock", x0 - 0.61, 2.8, x0 + 24.61, 28.0)
    box(cell, "m2", 25.75, 3.92, 26.4, 26.88)                       # vrepw
    y_rep = 3.0 + 13 * pitch
    box(cell, "m1", x0 + 24.13, y_rep + 0.02, 27.1, y_rep + 0.48)   # vrep
    pad(cell, 26.7, y_rep + 0.25, "m1", "m3")
    drop(26.7, y_rep + 0.25, 9.0)

    # coupling capacitor over the resistors, drive below and fgate above
    place(cell, "cmim", 0.8, 3.1, w="25.8u", l="25.8u")
    via(cell, 0.4, 15.0, 2.4, 17.0, "m3", "m5")
    port(cell, "drive", 0, 15.0, 2.4, 17.0)
    box(cell, "tm1", 26.0, 17.6, 65.9, 19.3)
    box(cell, "tm1", 64.1, 8.6, 65.9, 19.3)
    via(cell, 32.6, 17.6, 34.3, 19.3, "m2", "tm1")
    via(cell, 64.1, 8.6, 65.9, 10.3, "m3", "tm1")

    # REPLICA AND WAKE LEG
    # each row holds the 25-finger wake device and its one-finger replica at the right
    xc, xr = 28.2, 46.2
    x_pbias, x_enb, x_en, x_fref = 48.2, 48.85, 49.5, 50.15
    x_wref = 42.1
    box(cell, "nwell", 27.0, 17.61, 51.0, height - 0.3)
    box(cell, "psd", xc - 0.18, 22.64, xr + 1.16, 28.9)

    source = Mos(cell, "pmos", xc, 27.6, 25, 0.3, 25)               # XPW
    source_rep = Mos(cell, "pmos", xr, 27.6, 1, 0.3)                 # XPR
    for device in (source, source_rep):
        for x in device.strips[0::2]:
            tie(cell, x, device.top, top + 0.1)
    source.bar(range(1, 26, 2), 27.95, 28.25)
    source_rep.bar([1], 27.95, 28.25)
    source.heads(range(25), "bottom", x2=source_rep.gates[0])
    y = source_rep.heads([0], "bottom", x2=x_pbias + 0.4)
    pad(cell, x_pbias, y, "m1", "m3")
    drop(x_pbias, y, rows["pbias"])

    switch = Mos(cell, "pmos", xc, 25.6, 25, 0.13, 25)              # XPWS
    switch_rep = Mos(cell, "pmos", xr, 25.6, 1, 0.13)                # XPRS
    switch.bar(range(0, 26, 2), 26.25, 26.55)
    switch_rep.bar([0], 26.25, 26.55)
    switch.bar(range(1, 26, 2), 25.65, 25.95, x2=x_wref + 0.4)      # wref
    switch_rep.bar([1], 25.65, 25.95, x2=x_fref + 0.4)              # fref
    box(cell, "m2", xc + 0.5, 26.25, xc + 12.5, 28.25)              # wsrc
    box(cell, "m2", xr, 26.25, xr + 0.98, 28.25)                    # rsrc

    gate = Mos(cell, "pmos", xc, 22.94, 50, 0.13, 25)               # XTWP
    gate_rep = Mos(cell, "pmos", xr, 22.94, 2, 0.13)                 # XTRP
    gate.bar(range(1, 26, 2), 24.14, 24.84)
    gate_rep.bar([1], 24.14, 24.84)
    box(cell, "m2", xc + 0.5, 24.14, xc + 12.5, 25.95)              # wref
    box(cell, "m2", xr + 0.51, 24.14, xr + 0.81, 25.95)
    gate.bar(range(0, 26, 2), 23.04, 23.74)                         # wdiode
    gate_rep.bar([0], 23.04, 23.74, x1=xr - 0.3)                     # rdiode

    # the two rows share their gate contacts between them
    switch.heads(range(25), "bottom", x1=27.4)
    y = gate.heads(range(25), "top", x1=27.4)                       # wake_b_late
    pad(cell, 27.4, y, "m1", "m4")
    switch_rep.heads([0], "bottom")
    y = gate_rep.heads([0], "top", x2=x_enb + 0.4) - 0.15            # en_b
    pad(cell, x_enb, y, "m1", "m3")
    drop(x_enb, y, rows["en_b"])

    gate_n = Mos(cell, "nmos", xc, 11.2, 25, 0.13, 25)              # XTWN
    gate_n_rep = Mos(cell, "nmos", xr, 11.2, 1, 0.13)                # XTRN
    gate_n.bar(range(0, 26, 2), 11.85, 12.15)
    gate_n_rep.bar([0], 11.85, 12.15, x1=xr - 0.3)
    gate_n.bar(range(1, 26, 2), 11.25, 11.55, x2=x_wref + 0.4)
    gate_n_rep.bar([1], 11.25, 11.55, x2=x_fref + 0.4)
    y = gate_n.heads(range(25), "bottom", x1=27.4)                  # wake_late
    pad(cell, 27.4, y, "m1", "m4")
    y = gate_n_rep.heads([0], "bottom", x2=x_en + 0.4)               # en
    pad(cell, x_en, y, "m1", "m3")
    drop(x_en, y, 22.24)

    diode = Mos(cell, "nmos", xc, 8.8, 25, 0.13, 25)                # XMW
    diode_rep = Mos(cell, "nmos", xr, 8.8, 1, 0.13)                  # XMR
    diode.heads(range(25), "top", x1=diode.strips[0] - 0.08)
    diode_rep.heads([0], "top", x1=diode_rep.strips[0] - 0.08)
    for x in diode.strips[0::2] + diode_rep.strips[:1]:
        tie(cell, x, diode.top, diode.top + 0.3)
    diode.bar(range(0, 26, 2), 9.45, 9.75)
    diode_rep.bar([0], 9.45, 9.75, x1=xr - 0.3)
    diode.bar(range(1, 26, 2), 8.85, 9.15, x1=25.75)                # vrepw
    diode_rep.bar([1], 8.85, 9.15, x2=xr + 1.2)                      # vrep
    pad(cell, xr + 0.8, 9.0, "m2", "m4")
    lane(9.0, 26.7, xr + 1.2)

    # diode lines, fref and wref
    # wref takes its own line left of the replica column and never meets fref, since the wake leg's
    # switches kick it by up to 0.4 V as they open
    for x in (xc + 0.9, xr - 0.25):
        box(cell, "m3", x, 9.45, x + 0.4, 23.74)
        for y1, y2 in ((23.04, 23.74), (11.85, 12.15), (9.45, 9.75)):
            via(cell, x, y1, x + 0.4, y2, "m2", "m3")
    box(cell, "m3", x_fref, 11.25, x_fref + 0.4, 25.95)
    for y1, y2 in ((25.65, 25.95), (20.84, 21.74), (11.25, 11.55)):
        via(cell, x_fref, y1, x_fref + 0.4, y2, "m2", "m3")
    box(cell, "m3", x_wref, 11.25, x_wref + 0.4, 25.95)
    for y1, y2 in ((25.65, 25.95), (19.6, 20.5), (13.4, 14.3), (11.25, 11.55)):
        via(cell, x_wref, y1, x_wref + 0.4, y2, "m2", "m3")

    # FOLLOWER GATE SWITCHES
    # XDMP, XSWP and XDMP again on one diffusion: fgate fgate wref fgate wref fgate fgate
    xp = 35.3
    strong = Mos(cell, "pmos", xp, 17.94, 24, 0.13, 6)
    strong.bar([0, 1, 3, 5, 6], 18.04, 18.94, x1=32.6, x2=41.2)    # fgate
    strong.bar([2, 4], 19.6, 20.5, x2=x_wref + 0.4)                # wref
    y_wake = strong.heads([0, 5], "top", x1=xp - 0.6)
    pad(cell, xp - 0.6, y_wake, "m1", "m3")
    y = strong.heads([1, 2, 3, 4], "bottom", x2=xp + 3.96)         # wake_b
    pad(cell, xp + 3.56, y, "m1", "m3")
    drop(xp + 3.56, y, rows["wake_b"])

    # XDMN takes its gate from the shared contact of the wake_b fingers above it
    dummy_n = Mos(cell, "nmos", xp + 0.51, 15.28, 2, 0.13)
    strong_n = Mos(cell, "nmos", xp + 2.44, 13.28, 4, 0.13)          # XSWN
    dummy_n.heads([0], "top")
    dummy_n.bar([0, 1], 16.3, 17.2)
    strong_n.bar([0], 16.3, 17.2, x1=dummy_n.strips[1])
    strong_n.bar([1], 13.4, 14.3, x2=x_wref + 0.4)
    box(cell, "m2", dummy_n.left, 16.3, dummy_n.right, 18.94)
    y = strong_n.heads([0], "bottom", x1=strong_n.left - 0.6)       # wake
    pad(cell, strong_n.left - 0.6, y, "m1", "m3")
    box(cell, "m3", xp - 0.6, y - 0.2, strong_n.left - 0.2, y + 0.2)
    box(cell, "m3", xp - 0.6, y - 0.2, xp - 0.2, y_wake + 0.2)
    pad(cell, xp - 0.6, 20.4, "m3", "m4")

    weak = Mos(cell, "pmos", 39.9, 21.44, 0.3, 0.13)                  # XMWK
    weak.bar([0], 21.44, 21.74, x2=x_fref + 0.4)                   # fref
    box(cell, "m1", weak.strips[0] - 0.105, 21.2, weak.strips[0] + 0.105, 21.74)
    tie(cell, weak.strips[1], 18.04, 21.44)
    weak.bar([1], 18.04, 18.94)
    y = weak.heads([0], "top", x2=41.78) + 0.06                     # VSS
    pad(cell, 41.38, y, "m1", "m3")
    box(cell, "m3", 41.38, 0.6, 41.78, y + 0.2)
    via(cell, 41.38, 0.6, 41.78, 1.8, "m2", "m3")

    pullup = Mos(cell, "pmos", 32.7, 20.84, 1, 0.13)                  # XPU
    tie(cell, pullup.strips[0], 18.2, 20.84)
    pullup.bar([0], 18.2, 18.9)
    pullup.bar([1], 21.44, 21.74, x1=31.8)
    via(cell, 31.8, 21.44, 32.2, 21.84, "m2", "m3")
    box(cell, "m3", 31.8, 21.44, 32.2, 30.8)
    via(cell, 31.8, 29.8, 32.2, 30.8, "m2", "m3")
    y = pullup.heads([0], "top", x2=34.31)                          # en
    pad(cell, 33.91, y, "m1", "m4")
    lane(y, 33.91)

    # LOCAL INVERTERS
    # stacked, NMOS under PMOS on one poly line; order keeps the te*_b tracks from crossing
    box(cell, "nwell", 51.0, 19.29, width - 0.3, height - 0.3)
    inverters = []
    for k, (wp, wn) in enumerate([(2, 1), (4, 2), (2, 1), (0.6, 0.3), (0.6, 0.3), (0.6, 0.3)]):
        n = Mos(cell, "nmos", 52.0 + 2 * k, 18.4 - wn, wn, 0.13)
        p = Mos(cell, "pmos", 52.0 + 2 * k, 19.6, wp, 0.13)
        g, d = n.gates[0], n.strips[1]
        tie(cell, n.strips[0], RAIL - 0.1, n.bottom)
        tie(cell, p.strips[0], p.top, top + 0.1)
        box(cell, "poly", g - 0.065, 18.4, g + 0.065, 19.6)
        box(cell, "poly", g - 0.62, 18.8, g + 0.065, 19.2)
        box(cell, "cont", g - 0.52, 18.92, g - 0.36, 19.08)
        box(cell, "m1", g - 1.005, 18.8, g - 0.2, 19.2)
        pad(cell, g - 1.005, 19.0, "m1", "m3")
        box(cell, "m1", d - 0.08, 18.4, d + 0.08, 19.6)
        pad(cell, d - 0.08, 19.0, "m1", "m3")
        inverters.append((g - 1.005, d - 0.08))
    (wake_in, wake), (wake_in2, late_b), (late_in, late), te2, te1, te0 = inverters

    box(cell, "m3", wake, 18.8, wake_in2 + 0.4, 19.2)
    drop(wake + 0.4, 19.0, 20.4)
    lane(20.4, xp - 0.6, wake + 0.8)
    box(cell, "m3", late_b, 18.8, late_in + 0.4, 19.2)
    drop(late_b + 0.4, 19.0, 25.34)
    lane(25.34, 27.4, late_b + 0.8)
    drop(late, 19.0, 10.8)
    lane(10.8, 27.4, late + 0.4)
    drop(wake_in, 19.0, rows["wake_b"])
    lane(rows["wake_b"], xp + 3.56)

    # FOLLOWER AND SHUNT SINK
    # one diffusion, out fold out ... out VSS out ..., so that out, fold and VSS stay short and wide
    xb = 64.0
    box(cell, "nwell", 64.6, 11.69, width - 0.3, height - 0.3)
    pulldown = Mos(cell, "nmos", xb, 5.8, 2, 0.13)                  # XPD
    follower = Mos(cell, "nmos", xb + 2.4, 3.2, 120, 0.13, 24)      # XMF and XMS
    tie(cell, pulldown.strips[0], RAIL - 0.1, pulldown.bottom)

    # a Metal2 line on every strip, so that no Metal1 strip carries more than its share of one finger
    for k in range(25):
        follower.bar([k], 3.3, 8.1)
        x = follower.strips[k]
        if k % 2 == 0:                                              # out
            via(cell, x - 0.15, 3.4, x + 0.15, 7.1, "m2", "m3")
        elif k < 16:                                                # fold
            box(cell, "m2", x - 0.15, 3.3, x + 0.15, 10.05)
        else:                                                       # VSS
            box(cell, "m2", x - 0.15, RAIL - 0.1, x + 0.15, 8.1)
    box(cell, "m3", follower.left, 3.3, 80.0, 7.2)
    port(cell, "out", 79.0, 3.3, width, 5.3)
    pulldown.bar([1], 5.9, 7.7)
    box(cell, "m2", pulldown.strips[1] - 0.15, 5.9, pulldown.strips[1] + 0.15, 10.05)
    box(cell, "m2", pulldown.strips[1] - 0.15, 9.05, 81.0, 10.05)  # fold
    box(cell, "m2", 80.0, 9.05, 81.0, 11.0)
    via(cell, 80.0, 10.2, 81.0, 11.0, "m2", "m3")
    port(cell, "fold", 80.0, 10.2, width, 12.2)
    y = follower.heads(range(16), "top", x1=follower.left - 0.6)    # fgate
    pad(cell, follower.left - 0.6, y, "m1", "m3")
    y = follower.heads(range(16, 24), "top", x2=follower.right + 0.6)
    pad(cell, follower.right + 0.2, y, "m1", "m3")
    port(cell, "sink", follower.right + 0.2, y - 0.8, width, y + 1.2)
    y = pulldown.heads([0], "top", x1=pulldown.left - 0.6)          # en_b
    pad(cell, pulldown.left - 0.6, y, "m1", "m3")
    drop(pulldown.left - 0.6, y, rows["en_b"])

    # SOURCE UNITS AND SWITCHES
    xu = 65.0
    units = [Mos(cell, "pmos", xu + k * 1.5, 12.0, 7.3, 0.3) for k in range(17)]
    box(cell, "psd", xu - 0.18, 11.7, units[-1].right + 0.18, 19.6)
    y = units[1].heads([0], "bottom", x1=xu - 0.7, x2=units[15].gates[0])     # pbias
    for unit in units[2:16]:
        unit.heads([0], "bottom")
    pad(cell, xu - 0.7, y, "m1", "m3")
    drop(xu - 0.7, y, rows["pbias"])
    for unit in units[1:16]:
        unit.bar([1], 12.1, 13.1)
    box(cell, "m2", units[1].strips[1] - 0.15, 12.1, units[15].strips[1] + 0.15, 13.1)
    box(cell, "m2", 68.5, 9.05, 75.0, 13.1)                         # fold
    for unit in (units[0], units[16]):
        unit.heads([0], "top")
        box(cell, "m1", unit.left, unit.top - 0.5, unit.right, top + 0.1)

    groups = [units[1:5], units[5:9], units[9:10], units[10:12], units[12:16]]
    sizes = [(24, 4), (24, 4), (6, 1), (12, 2), (24, 4)]
    switches = []
    for group, (w, ng) in zip(groups, sizes):
        centre = (group[0].left + group[-1].right) / 2
        switch = Mos(cell, "pmos", round(centre - (0.3 + ng * 0.51) / 2, 2), 21.6, w, 0.13, ng)
        switches.append(switch)
        for k in range(ng + 1):
            if k % 2 == 0:                                          # VDD
                switch.bar([k], 22.95, 27.5)
                box(cell, "m2", switch.strips[k] - 0.15, 22.95, switch.strips[k] + 0.15, top + 0.1)
            else:
                switch.bar([k], 21.7, 27.5)
        for unit in group:
            unit.bar([0], 18.2, 19.2)
        box(cell, "m2", group[0].strips[0] - 0.15, 18.2, group[-1].strips[0] + 0.15, 19.2)
        box(cell, "m2", switch.left + 0.05, 18.2, switch.strips[-1] + 0.15, 22.7)

    box(cell, "psd", switches[0].left - 0.18, 21.3, switches[-1].right + 0.18, 27.9)
    x = switches[0].left - 0.6
    for switch in switches[:2]:
        y = switch.heads(range(len(switch.gates)), "bottom", x1=x)   # en_b
    pad(cell, x, y, "m1", "m3")
    drop(x, y, rows["en_b"])
    for switch, output, track in zip(switches[2:], (te0[1], te1[1], te2[1]), (24.5, 25.5, 26.5)):
        x = switch.left - 0.6
        y = switch.heads(range(len(switch.gates)), "bottom", x1=x)
        pad(cell, x, y, "m1", "m3")
        box(cell, "m3", x, y - 0.2, x + 0.4, track + 0.2)
        box(cell, "m3", output, track - 0.2, x + 0.4, track + 0.2)
        box(cell, "m3", output, 18.8, output + 0.4, track + 0.2)

    # PORTS ON THE RIGHT EDGE
    rows["en"] = 22.24
    starts = {"te0": te0[0], "te1": te1[0], "te2": te2[0], "en_b": x_enb, "pbias": x_pbias}
    for name, y in rows.items():
        x = starts.get(name)
        if x is not None:
            if name.startswith("te"):
                drop(x, 19.0, y)
            lane(y, x)
        port(cell, name, width - 1.0, y - 0.2, width, y + 0.2)
        pad(cell, width - 1.0, y, "m3", "m4")
    return cell


# CORE
DRIVER_GAP = 12.0         # between amplifier and driver, also for drive and the load's VSS and clamp
RIGHT_GAP = 10.0          # right of the driver, for out and the driver's ports
MARGIN = 8.5              # left of the row, for the trunks of the amplifier's and the pulse generator's ports
CHANNEL_HEIGHT = 10.0     # between the row and the array
BUS = 4.0                 # VSS bus under the row
# port tracks under the row, bottom up
# the bias and input lines keep 2 um from the logic lines, to halve their coupling
TRACKS = {"inp": 1.0, "inn": 2.0, "nbias": 3.0, "pbias": 4.0,
          "enable": 6.0, "enable_b": 7.0, "te0": 8.0, "te1": 9.0, "te2": 10.0, "clamp": 11.0, "wake_b": 12.0}
BLOCK_NETS = {"en": "enable", "en_b": "enable_b"}


def extent(cell):
    box = db.Region(cell.begin_shapes_rec(layer("Metal2"))).bbox()
    return box.right / 1000, box.top / 1000


def block_ports(cell):
    """Metal3 pin boxes of a block by name, in its own coordinates."""
    pins = db.Region(cell.begin_shapes_rec(layout.layer(30, 2))).merged()
    found = {}
    for purpose in (2, 25):
        shapes = cell.begin_shapes_rec(layout.layer(30, purpose))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                point = db.Point(text.x, text.y)
                for polygon in pins.each():
                    if polygon.bbox().contains(point):
                        found[text.string] = polygon.bbox().to_dtype(layout.dbu)
            shapes.next()
    return found


def free_span(cell, y1, y2, width, clearance=2.2):
    """Widest x span of a block over y1..y2 with nothing from Metal3 up near it, for a supply stack."""
    blocked = []
    for name in ("Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM"):
        number, datatype = LAYERS[name]
        for polygon in db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged().each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if box.bottom < y2 + clearance and box.top > y1 - clearance:
                blocked.append((box.left - clearance, box.right + clearance))
    spans, start = [], 0.0
    for left, right in sorted(blocked):
        if left > start:
            spans.append((start, left))
        start = max(start, right)
    spans.append((start, width))
    return max(spans, key=lambda span: span[1] - span[0])


class Core:
    def __init__(self):
        self.cell = layout.create_cell("coupledecap_core")
        self.tracks = dict(TRACKS)
        self.reach = {name: 2.0 for name in TRACKS}

    def place(self, block, x, y):
        self.cell.insert(db.CellInstArray(block.cell_index(), db.Trans(um(x), um(y))))

    def trunk(self, net, x_stub, y_stub, x_trunk, stub_height=0.4):
        """An edge port out to a Metal4 trunk at x_trunk and down to the net's track."""
        half = max(stub_height, 0.4) / 2
        rect(self.cell, "Metal3", min(x_stub, x_trunk - 0.2), y_stub - half, max(x_stub, x_trunk + 0.2), y_stub + half)
        hop(self.cell, "Via3", x_trunk, y_stub)
        track = self.tracks[net]
        wire(self.cell, "Metal4", x_trunk, y_stub, x_trunk, track, 0.4)
        hop(self.cell, "Via3", x_trunk, track)
        self.reach[net] = max(self.reach[net], x_trunk)

    def finish_tracks(self):
        for net, y in self.tracks.items():
            wire(self.cell, "Metal3", 0.2, y, self.reach[net], y, 0.4)
            pin(self.cell, "Metal3", net, 0, y - 0.2, 1.2, y + 0.2)


def assemble():
    load = draw_load()
    wake = draw_wake()
    blocks = [("amplifier", draw_amplifier(layout), DRIVER_GAP), ("driver", draw_driver(layout), RIGHT_GAP)]
    core = Core()
    cell = core.cell

    # ROW
    # tops aligned, so every VDD rail meets the routing channel and the VSS rails reach down to the bus
    bus_bottom = max(TRACKS.values()) + 1.5
    row_bottom = bus_bottom + BUS
    tallest = max(extent(block)[1] for _, block, _ in blocks)
    top = row_bottom + tallest
    placed = {}
    x = MARGIN
    for name, block, gap in blocks:
        width, height = extent(block)
        placed[name] = (block, x, top - height, width, height)
        core.place(block, x, top - height)
        x += width + gap
    row_right = x

    stack(cell, "Metal1", "Metal2", 0, bus_bottom, row_right, row_bottom)
    for block, x, y, width, height in placed.values():
        if y > row_bottom:
            rect(cell, "Metal2", x, row_bottom - 0.5, x + width, y + 0.5)
    pin(cell, "Metal2", "VSS", 0, bus_bottom, 1.2, row_bottom)

    # array over the driver, flush with the row's right end
    array_x, array_y = row_right - (2 * PLATE + CHANNEL), top + CHANNEL_HEIGHT
    core.place(load, array_x, array_y)

    # VDD band over the routing channel
    # it joins the top plates to a stack on each block's rail
    rect(cell, "TopMetal1", MARGIN, top + 2.0, row_right, top + 8.0)
    rect(cell, "TopMetal1", array_x + 1.0, top + 2.0, row_right, array_y + 2.0)
    for block, x, y, width, height in placed.values():
        left, right = free_span(block, height - RAIL, height, width)
        left, right = x + left, x + min(right, left + 12.0)
        stack(cell, "Metal2", "TopMetal1", left, top - RAIL + 0.2, right, top - 0.2)
        rect(cell, "TopMetal1", left, top - RAIL + 0.2, right, top + 3.0)
    pin(cell, "TopMetal1", "VDD", MARGIN + 1.0, top + 3.0, MARGIN + 5.0, top + 7.0)

    # EDGE PORTS
    # trunks in the gap beside each edge
    # the driver's right gap keeps its first 3 um for out
    for name, (block, x, y, width, height) in placed.items():
        ports = block_ports(block)
        first = 3.5 if name == "driver" else 1.0
        left_ports = sorted((net, box) for net, box in ports.items() if box.left < 0.05)
        right_ports = sorted((net, box) for net, box in ports.items() if box.right > width - 0.05)
        for index, (net, box) in enumerate(left_ports):
            net = BLOCK_NETS.get(net, net)
            if net in core.tracks:
                core.trunk(net, x, y + box.center().y, x - 1.0 - 0.8 * index, box.height())
        for index, (net, box) in enumerate(right_ports):
            net = BLOCK_NETS.get(net, net)
            if net in core.tracks:
                core.trunk(net, x + width, y + box.center().y, x + width + first + 0.8 * index, box.height())

    # DRIVE, OUT AND FOLD
    amplifier_ports = {net: shifted(box, placed["amplifier"]) for net, box in block_ports(placed["amplifier"][0]).items()}
    driver_ports = {net: shifted(box, placed["driver"]) for net, box in block_ports(placed["driver"][0]).items()}
    gap_left = amplifier_ports["drive"][2]
    start, end = amplifier_ports["drive"], driver_ports["drive"]
    jog = gap_left + 6.0
    rect(cell, "Metal3", start[0], start[1], jog + 2.0, start[3])
    rect(cell, "Metal4", jog, min(start[1], end[1]), jog + 2.0, max(start[3], end[3]))
    cuts(cell, "Via3", jog + 0.1, start[1] + 0.1, jog + 1.9, start[3] - 0.1)
    cuts(cell, "Via3", jog + 0.1, end[1] + 0.1, jog + 1.9, end[3] - 0.1)
    rect(cell, "Metal3", jog, end[1], end[2], end[3])
    pin(cell, "Metal3", "drive", *start, port=False)

    # out rises beside the driver to a Metal5 tab under the lower right unit's bottom plate
    out = driver_ports["out"]
    riser = (out[2] + 0.5, out[2] + 3.0)
    rect(cell, "Metal3", out[0], out[1], riser[1], out[3])
    cuts(cell, "Via3", riser[0] + 0.1, out[1] + 0.1, riser[1] - 0.1, out[3] - 0.1)
    rect(cell, "Metal4", riser[0], out[1], riser[1], array_y + 0.5)
    rect(cell, "Metal5", riser[0], array_y - 3.0, riser[1], array_y + 0.5)
    cuts(cell, "Via4", riser[0] + 0.1, array_y - 2.9, riser[1] - 0.1, array_y - 0.1)
    pin(cell, "Metal4", "out", riser[0], array_y - 6.0, riser[1], array_y - 5.0, port=False)

    # the driver's fold and sink ports are one net in the core
    fold, sink = driver_ports["fold"], driver_ports["sink"]
    rect(cell, "Metal3", fold[2] - 0.5, min(fold[1], sink[1]), fold[2] + 2.5, max(fold[3], sink[3]))
    pin(cell, "Metal3", "fold", *fold, port=False)

    # LOAD NETS
    # clamp and the switches' VSS leave the channel's foot through the routing channel to the gap after the amplifier
    channel = array_x + PLATE + CHANNEL / 2 + 2.4
    foot = array_y + 1.0
    clamp_y = top + 3.0
    rect(cell, "Metal1", channel - 6.30, clamp_y - 0.3, channel - 5.71, foot + 0.5)
    hop(cell, "Via1", channel - 6.0, clamp_y)
    hop(cell, "Via2", channel - 6.0, clamp_y)
    wire(cell, "Metal2", channel - 6.2, clamp_y, channel - 5.8, clamp_y)
    core.trunk("clamp", channel - 6.0, clamp_y, gap_left + 4.3)

    vss_y = top + 7.0
    rect(cell, "Metal3", channel - 2.60, vss_y - 1.5, channel + 1.45, foot + 0.5)
    rect(cell, "Metal3", gap_left + 0.5, vss_y - 1.5, channel + 1.45, vss_y + 1.5)
    rect(cell, "Metal4", gap_left + 0.5, bus_bottom + 0.5, gap_left + 3.5, vss_y + 1.5)
    cuts(cell, "Via3", gap_left + 0.6, vss_y - 1.4, gap_left + 3.4, vss_y + 1.4)
    stack(cell, "Metal2", "Metal4", gap_left + 0.5, bus_bottom + 0.5, gap_left + 3.5, row_bottom - 0.5)

    # PULSE GENERATOR
    # turned a quarter, left of the array: VSS rail on its left, VDD rail against the array,
    # en at its top end and wake_b at its foot
    wake_x, wake_y = 1.5, array_y
    cell.insert(db.CellInstArray(wake.cell_index(), db.Trans(3, False, um(wake_x), um(wake_y + WAKE_WIDTH))))

    def turned(x, y):
        return wake_x + y, wake_y + WAKE_WIDTH - x

    rect(cell, "Metal2", wake_x, row_bottom - 0.5, wake_x + RAIL, wake_y + 0.5)
    left, right = free_span(wake, WAKE_HEIGHT - RAIL, WAKE_HEIGHT, WAKE_WIDTH)
    right = min(right, left + 12.0)
    low, high = turned(right, 0)[1], turned(left, 0)[1]
    rail = turned(0, WAKE_HEIGHT - RAIL)[0]
    stack(cell, "Metal2", "TopMetal1", rail + 0.2, low, rail + RAIL - 0.2, high)
    rect(cell, "TopMetal1", rail + 0.2, low, array_x + 3.0, high)

    ports = block_ports(wake)
    en_x, en_y = turned(ports["en"].center().x, ports["en"].center().y)
    wake_b_x, wake_b_y = turned(ports["wake_b"].center().x, ports["wake_b"].center().y)
    for net, x, y, level, trunk in (("enable", en_x, en_y, top + 5.0, 1.9), ("wake_b", wake_b_x, wake_b_y, top + 7.0, 1.1)):
        hop(cell, "Via3", x, y)
        wire(cell, "Metal4", x, y, x, level, 0.4)
        hop(cell, "Via3", x, level)
        core.trunk(net, x, level, trunk)

    core.finish_tracks()
    return cell


def shifted(box, placement):
    """A block's box in core coordinates."""
    _, x, y, _, _ = placement
    return box.left + x, box.bottom + y, box.right + x, box.top + y


def main(path, top_name="coupledecap_core"):
    if top_name == "coupledecap_core":
        top = assemble()
    else:
        blocks = {"coupledecap_load": draw_load, "coupledecap_wake": draw_wake,
                  "coupledecap_amplifier": lambda: draw_amplifier(layout), "coupledecap_driver": lambda: draw_driver(layout)}
        top = blocks[top_name]()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(path, options)


if __name__ == "__main__":
    main(*sys.argv[1:])
