import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m1text": (8, 25), "m2pin": (10, 2), "m2text": (10, 25), "m3pin": (30, 2), "m3text": (30, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}
RAIL = 2.4                # rail width, both supplies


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
        columns = int((x2 - x1 - 2 * margin + space) // (size + space))
        rows = int((y2 - y1 - 2 * margin + space) // (size + space))
        left = (x1 + x2 - columns * (size + space) + space) / 2
        low = (y1 + y2 - rows * (size + space) + space) / 2
        for i in range(columns):
            for j in range(rows):
                x = round(left + i * (size + space), 3)
                y = round(low + j * (size + space), 3)
                box(cell, VIAS[metal], x, y, x + size, y + size)


def port(cell, name, x1, y1, x2, y2):
    box(cell, "m3", x1, y1, x2, y2)
    box(cell, "m3pin", x1, y1, x2, y2)
    label(cell, "m3", name, (x1 + x2) / 2, (y1 + y2) / 2)


def rails(cell, width, height):
    """VDD along the top edge and VSS along the bottom, Metal1 and Metal2 joined by vias."""
    for name, y in (("VSS", 0), ("VDD", height - RAIL)):
        via(cell, 0, y, width, y + RAIL, "m1", "m2")
        box(cell, "m2pin", 0, y, width, y + RAIL)
        label(cell, "m2", name, width / 2, y + RAIL / 2)
    place(cell, "ptap1", width - 0.5, RAIL / 2 - 0.5, 90, w="1u", l=f"{width - 1:.2f}u")


class Mos:
    """A kit nmos or pmos with vertical fingers; strips and gates are x centres."""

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
            rows = int((y2 - y1 - 0.1 + 0.22) // 0.41)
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

    # tail units, one dummy at each end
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

    # tail switches, each above its own group of units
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

    # switch gates to ports on the left edge
    tracks = [("en", [0, 1], 7.0), ("te0", [2], 5.8), ("te1", [3], 4.6), ("te2", [4], 3.4)]
    for name, index, track in tracks:
        first = switches[index[0]]
        x = first.left - 0.6
        for k in index:
            y_gate = switches[k].heads(range(len(switches[k].gates)), "top", x1=x)
        via(cell, x, y_gate - 0.2, x + 0.4, y_gate + 0.2, "m1", "m3")
        box(cell, "m3", x, track - 0.2, x + 0.4, y_gate + 0.2)
        port(cell, name, 0, track - 0.2, x + 0.4, track + 0.2)

    # pair, 12 fingers in ABBA order on a common source, drains at the ends for XM1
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

    # pair dummies shorted to VSS columns at both sides
    for dummy in dummies:
        dummy.heads([0, 1], "bottom")
        box(cell, "m1", dummy.left, y_pair - 0.46, dummy.right, dummy.top)
    box(cell, "m1", 1.0, 17.45, dummies[0].left, 17.95)
    box(cell, "m1", dummies[1].right, 17.45, width - 1.0, 17.95)
    for x in (0.4, width - 1.4):
        box(cell, "m1", x, RAIL - 0.1, x + 1.0, 18.2)
        place(cell, "ptap1", x, 3.0, w="1u", l="14u")

    # load resistors in ABBA order, a shorted dummy at each end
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

    # drive to the right edge and to the capacitor's top plate
    via(cell, 17.9, 19.05, 18.6, 20.05, "m2", "m3")
    port(cell, "drive", 17.9, 18.3, width, 20.5)
    place(cell, "cmim", 20.0, 21.6, w="8u", l="8u")
    box(cell, "tm1", 22.0, 18.0, 25.0, 22.5)
    via(cell, 22.4, 18.3, 24.6, 20.5, "m3", "tm1")
    via(cell, 19.6, height - RAIL + 0.2, 28.4, height - 0.2, "m2", "m5")
    return cell


def main():
    os.makedirs("build/gds", exist_ok=True)
    for draw in (draw_amplifier,):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = draw(layout)
        layout.write(f"build/gds/{cell.name}.gds")
        print(cell.name, cell.dbbox())


if __name__ == "__main__":
    main()
