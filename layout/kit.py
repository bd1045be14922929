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
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "mim": (36, 0),
    "extblock": (111, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
CUT_SIZES = {"cont": (0.16, 0.20), "topvia1": (0.42, 0.42)}   # size and space; the rest 0.19 and 0.29
GRID = 0.005
RAIL = 2.4

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def snap(value):
    return round(value / GRID) * GRID


# SHAPES

def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, x1, y1, x2, y2, width=0.3):
    """A straight wire between two centre points."""
    half = width / 2
    box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def cut_array(name, x1, y1, x2, y2):
    """A box filled with cuts, centred, at the array pitch of the layer, as a region."""
    size, space = CUT_SIZES.get(name, (0.19, 0.29))
    columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    x0 = x1 + (x2 - x1 - (columns * size + (columns - 1) * space)) / 2
    y0 = y1 + (y2 - y1 - (rows * size + (rows - 1) * space)) / 2
    found = db.Region()
    for column in range(columns):
        for row in range(rows):
            x, y = snap(x0 + column * (size + space)), snap(y0 + row * (size + space))
            found.insert(db.DBox(x, y, x + size, y + size).to_itype(layout.dbu))
    return found


def cuts(cell, name, x1, y1, x2, y2):
    """A box filled with cuts, centred, at the array pitch of the layer."""
    cell.shapes(layer(name)).insert(cut_array(name, x1, y1, x2, y2))


def cuts_inside(cell, name, x1, y1, x2, y2, *regions):
    """Cuts over the box, inset by 0.05 um, kept only where every region encloses them by 0.05 um."""
    found = cut_array(name, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    for region in regions:
        found = found.inside(region.sized(-50))
    cell.shapes(layer(name)).insert(found)
    return found.count()


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over the box, with cut arrays between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        inset = 0.42 if CUTS[index] == "topvia1" else 0.05
        cuts(cell, CUTS[index], x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def pad(cell, x, y, bottom, top):
    """A 0.4 um via stack with its left edge at x and its centre at y."""
    stack(cell, bottom, top, x, y - 0.2, x + 0.4, y + 0.2)


def hop(cell, cut, x, y):
    """A single cut centred at x, y with 0.3 um landings on both metals."""
    index = CUTS.index(cut)
    box(cell, METALS[index], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, METALS[index + 1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tie(cell, x, y1, y2):
    """A Metal1 strip extension, as wide as a device's own strip."""
    box(cell, "m1", x - 0.08, y1, x + 0.08, y2)


# LABELS

def pin(cell, metal, text, x1, y1, x2, y2, port=True):
    """Pin box and text on the metal's pin layer, or text only on its label layer for an inner net."""
    number, _ = LAYERS[metal]
    if port:
        cell.shapes(layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    where = layout.layer(number, 2 if port else 25)
    cell.shapes(where).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def port(cell, name, x1, y1, x2, y2, metal="m3"):
    """An edge port: metal, pin box and text."""
    box(cell, metal, x1, y1, x2, y2)
    pin(cell, metal, name, x1, y1, x2, y2)


def ports(cell, metal="m3"):
    """Pin boxes of a cell by name, in its own coordinates."""
    number, _ = LAYERS[metal]
    boxes = db.Region(cell.begin_shapes_rec(layout.layer(number, 2))).merged()
    found = {}
    shapes = cell.begin_shapes_rec(layout.layer(number, 2))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            for polygon in boxes.each():
                if polygon.bbox().contains(db.Point(text.x, text.y)):
                    found[text.string] = polygon.bbox().to_dtype(layout.dbu)
        shapes.next()
    return found


# DEVICES

def place(cell, kind, x, y, rotation=0, mirror=False, **params):
    """A kit PCell at x, y; rotation in degrees, parameters as strings such as '2u'."""
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))
    return pcell


def rails(cell, width, height, ntap=False):
    """VSS along the bottom edge and VDD along the top, Metal1 and Metal2 joined by cuts."""
    for name, y in (("VSS", 0), ("VDD", height - RAIL)):
        stack(cell, "m1", "m2", 0, y, width, y + RAIL)
        pin(cell, "m2", name, 0, y, width, y + RAIL)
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
        """A Metal2 bar across the device from y1 to y2, with Via1 cuts on the given strips."""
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


# OUTPUT

def extent(cell):
    """Width and height of a block from its rails, which span it."""
    bbox = db.Region(cell.begin_shapes_rec(layer("m2"))).bbox().to_dtype(layout.dbu)
    return bbox.right, bbox.top


def write(cell, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)
