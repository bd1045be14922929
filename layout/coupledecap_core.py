import sys

import klayout.db as db

import amplifier
import driver
import wake
from floorplan import (ARRAY_X, CORE_WIDTH, LEFT_STRIPE, STRIP, STRIP_CAPS, VDD_STRIP, draw_strip, region, sheet,
                       skeleton)
from kit import RAIL, box, cuts_inside, extent, hop, layer, layout, pin, ports, wire, write
from load import MIDDLE, OUT_STRAP, STRAP_SPAN, VSS_STRAP, draw_switch

# PLACES
# Blocks under the lower row of the array stand with their VDD rails on the channel's centre line,
# blocks under the upper row are mirrored onto it, so one VDD strip feeds them all.
TRACK_PITCH = 0.8
# Vertical Metal2 tracks: a long column at the array's left edge, which the amplifier's and the
# driver's ports face, with the core's ports at its foot; and a short one between the amplifier and
# the pulse generator, which reaches the long one under the amplifier.
LONG_COLUMN = ["inp", "inn", "nbias", "te2", "te1", "te0", "enable", "enable_b", "pbias", "wake_b", "en_arm",
               "rel_b", "rel"]
SHORT_COLUMN = ["en_arm", "wake_b", "delay1", "delay2"]
LONG_X = ARRAY_X + 1.0
BLOCK_X = LONG_X + len(LONG_COLUMN) * TRACK_PITCH + 0.6
UNDER = 20.0                  # y of the lines under the amplifier, from the short column to the long
TURN = 34.0                   # y where wake_b turns back under the pulse generator
SWITCH_Y = 2.0
SWITCH_PITCH = 11.0
BLOCK_NETS = {"en": "enable", "en_b": "enable_b"}
# the strip's gap to the array holds three Metal2 tracks
GAP_TRACKS = {"VDD": STRIP + 0.8, "drive": STRIP + 2.4, "fgate": STRIP + 4.0}


class Core:
    def __init__(self):
        self.cell = layout.create_cell("coupledecap_core")
        self.islands = db.Region()      # out islands on Metal4
        self.vss = []                   # Metal3 boxes to join to the sheet
        self.vdd = []                   # Metal3 boxes to join to the VDD strip
        self.placed = []

    def place(self, block, x, y, mirror_y=False):
        """A block with its lower left corner at x, y, mirrored about its own centre line if asked."""
        height = extent(block)[1]
        trans = db.DCplxTrans(1, 0, True, x, y + height) if mirror_y else db.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(db.DCellInstArray(block.cell_index(), trans))
        placed = Placed(block, trans)
        self.placed.append(placed)
        return placed


class Placed:
    def __init__(self, block, trans):
        self.block, self.trans = block, trans
        # Metal3 names win over the rails' Metal2 ones, so a block's VSS pad is found, not its rail
        self.ports = {name: found.transformed(trans) for metal in ("m1", "m2", "m3")
                      for name, found in ports(block, metal).items()}
        self.box = db.DBox(0, 0, *extent(block)).transformed(trans)

    def metal(self, name):
        """A layer of the block in core coordinates, merged."""
        return db.Region(self.block.begin_shapes_rec(layer(name))).transformed(
            self.trans.to_itrans(layout.dbu)).merged()

    def rail(self, net):
        """The Metal2 rail of a net as a box in core coordinates."""
        width, height = extent(self.block)
        y = 0.0 if net == "VSS" else height - RAIL
        return db.DBox(0, y, width, y + RAIL).transformed(self.trans)


def rail_patch(core, placed, net):
    """Metal3 over the free parts of a block's rail, with Via2 down to it; queued for Via3 up."""
    rail = placed.rail(net)
    free = region(rail.left + 0.3, rail.bottom, rail.right - 0.3, rail.top)
    free -= placed.metal("m3").sized(400)
    free = free.sized(-300).sized(300)
    core.cell.shapes(layer("m3")).insert(free)
    for piece in free.each():
        bbox = piece.bbox().to_dtype(layout.dbu)
        cuts_inside(core.cell, "via2", bbox.left, bbox.bottom, bbox.right, bbox.top, free, region(
            rail.left, rail.bottom, rail.right, rail.top))
    (core.vss if net == "VSS" else core.vdd).append(free)


def track(core, x, y1, y2, width=0.4):
    """A vertical Metal2 track."""
    box(core.cell, "m2", x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def jumper(core, x1, y, x2, height=0.4):
    """A horizontal Metal3 line from x1 to a Metal2 track at x2, with a Via2 onto the track."""
    box(core.cell, "m3", min(x1, x2) - 0.2, y - height / 2, max(x1, x2) + 0.2, y + height / 2)
    hop(core.cell, "via2", x2, y)


def strip_line(core, y, x_track):
    """A 2 um Metal3 line from a strip capacitor's plate out to a 1 um Metal2 track."""
    box(core.cell, "m3", STRIP - 0.2, y - 1.0, x_track + 0.5, y + 1.0)


def assemble():
    core = Core()
    cell = core.cell

    # BLOCKS
    block = amplifier.draw()
    amp = core.place(block, BLOCK_X, MIDDLE - extent(block)[1])
    short_x = amp.box.right + 0.6
    block = wake.draw()
    wake_x = short_x + len(SHORT_COLUMN) * TRACK_PITCH + 0.8
    pulse = core.place(block, wake_x, MIDDLE - extent(block)[1])
    drv = core.place(driver.draw(layout), BLOCK_X, MIDDLE, mirror_y=True)
    switch = draw_switch()
    switches = [core.place(switch, wake_x + 1.0 + index * SWITCH_PITCH, SWITCH_Y) for index in range(4)]
    long = {net: LONG_X + 0.4 + index * TRACK_PITCH for index, net in enumerate(LONG_COLUMN)}
    short = {net: short_x + 0.4 + index * TRACK_PITCH for index, net in enumerate(SHORT_COLUMN)}
    columns = {"long": long, "short": short}

    # STRIP
    draw_strip(cell)

    # BLOCK PORTS TO THE COLUMNS
    reach = {("long", net): [1.0, 1.0] for net in LONG_COLUMN}
    reach.update({("short", net): [UNDER, UNDER] for net in ("en_arm", "wake_b")})
    reach.update({("short", net): [MIDDLE, 0.0] for net in ("delay1", "delay2")})

    def join(column, net, x, y, height=0.4):
        jumper(core, x, y, columns[column][net], height=height)
        low, high = reach[column, net]
        reach[column, net] = [min(low, y), max(high, y)]

    for name in ("inp", "inn", "nbias", "te0", "te1", "te2", "en"):
        found = amp.ports[name]
        join("long", BLOCK_NETS.get(name, name), found.left, found.center().y)
    for name in ("en", "en_b", "pbias", "rel_b", "rel"):
        found = drv.ports[name]
        join("long", BLOCK_NETS.get(name, name), found.left, found.center().y)
    for name in ("en", "delay1", "delay2"):
        found = pulse.ports[name]
        join("short", {"en": "en_arm"}.get(name, name), found.left, found.center().y)

    # the pulse generator's output leaves on its right and turns back under it to the short column
    found = pulse.ports["wake_b"]
    side = found.right + 0.8
    jumper(core, found.right - 0.4, found.center().y, side)
    track(core, side, TURN, found.center().y)
    jumper(core, side, TURN, short["wake_b"])
    hop(cell, "via2", side, TURN)
    reach["short", "wake_b"][1] = TURN

    # en_arm and wake_b from the short column to the long one, under the amplifier
    for index, net in enumerate(("en_arm", "wake_b")):
        y = UNDER - index * TRACK_PITCH
        jumper(core, short[net], y, long[net])
        hop(cell, "via2", short[net], y)
        reach["short", net][0] = min(reach["short", net][0], y)
        reach["long", net][1] = max(reach["long", net][1], y)

    # the driver's trim enables leave on its right, over its top to the long column
    for index, name in enumerate(("te0", "te1", "te2")):
        found = drv.ports[name]
        x = found.right + 0.8 + index * TRACK_PITCH
        y = drv.box.top + 1.0 + index * TRACK_PITCH
        jumper(core, found.right - 0.4, found.center().y, x, height=found.height())
        track(core, x, found.center().y, y)
        join("long", name, x, y)
        hop(cell, "via2", x, y)

    # DELAY CAPACITORS
    # down the short column and along the foot of the amplifier to the strip
    for net, cap in (("delay1", "XC1"), ("delay2", "XC2")):
        y = STRIP_CAPS[cap][4]
        jumper(core, STRIP, y, short[net], height=2.0)
        reach["short", net][0] = min(reach["short", net][0], y)

    for (column, net), (low, high) in reach.items():
        track(core, columns[column][net], low, high)
    for net in LONG_COLUMN:
        pin(cell, "m2", net, long[net] - 0.2, 1.0, long[net] + 0.2, 2.0)

    # CLAMP
    clamp_y = SWITCH_Y - 1.5
    for placed in switches:
        gate = placed.ports["clamp"]
        box(cell, "m1", gate.left, clamp_y - 0.3, gate.right, gate.top)
        hop(cell, "via1", gate.center().x, clamp_y)
    first = switches[0].ports["clamp"].center().x
    wire(cell, "m2", first - 2.0, clamp_y, switches[-1].ports["clamp"].center().x, clamp_y, 0.4)
    pin(cell, "m2", "clamp", first - 2.2, clamp_y - 0.2, first - 1.8, clamp_y + 0.2)

    # OUT
    # islands over the switches' drain straps and the driver's output pad, straight up to the plates
    for placed in switches:
        strap = db.DBox(OUT_STRAP[0], STRAP_SPAN[0], OUT_STRAP[1], STRAP_SPAN[1]).transformed(placed.trans)
        core.islands += region(strap.left, strap.bottom, strap.right, strap.top)
        vss = db.DBox(VSS_STRAP[0], STRAP_SPAN[0], VSS_STRAP[1], STRAP_SPAN[1]).transformed(placed.trans)
        core.vss.append(region(vss.left, vss.bottom, vss.right, vss.top))
    out = drv.ports["out"]
    core.islands += region(out.left, out.bottom, out.right, out.top)
    vss = drv.ports["VSS"]
    core.vss.append(region(vss.left, vss.bottom, vss.right, vss.top))
    for island in core.islands.each():
        bbox = island.bbox().to_dtype(layout.dbu)
        box(cell, "m4", bbox.left, bbox.bottom, bbox.right, bbox.top)
        cuts_inside(cell, "via3", bbox.left, bbox.bottom, bbox.right, bbox.top, db.Region(island),
                    drv.metal("m3") + switches_metal(switches))
    pin(cell, "m4", "out", out.left, out.bottom, out.right, out.top, port=False)

    # FOLD
    fold, sink = drv.ports["fold"], drv.ports["sink"]
    box(cell, "m3", fold.left - 0.8, min(fold.bottom, sink.bottom), fold.left + 0.4, max(fold.top, sink.top))

    # DRIVE AND FGATE
    # Metal2 tracks in the gap between the strip and the array, to the strip's capacitors
    drive = amp.ports["drive"]
    box(cell, "m3", GAP_TRACKS["drive"] - 0.5, drive.bottom, drive.right, drive.top)
    for y in (STRIP_CAPS["XCD"][4], STRIP_CAPS["XCC"][3]):
        strip_line(core, y, GAP_TRACKS["drive"])
    low, high = STRIP_CAPS["XCD"][4], STRIP_CAPS["XCC"][3]
    box(cell, "m2", GAP_TRACKS["drive"] - 0.5, low - 1.0, GAP_TRACKS["drive"] + 0.5, high + 1.0)
    for y, half in ((low, 1.0), (drive.center().y, drive.height() / 2), (high, 1.0)):
        cuts_inside(cell, "via2", GAP_TRACKS["drive"] - 0.5, y - half, GAP_TRACKS["drive"] + 0.5, y + half)
    pin(cell, "m3", "drive", drive.left, drive.bottom, drive.right, drive.top, port=False)

    fgate = drv.ports["fgate"]
    top = STRIP_CAPS["XCC"][4]
    box(cell, "m3", GAP_TRACKS["fgate"] - 0.5, fgate.bottom, fgate.right, fgate.top)
    strip_line(core, top, GAP_TRACKS["fgate"])
    low, high = sorted((top, fgate.center().y))
    box(cell, "m2", GAP_TRACKS["fgate"] - 0.5, low - 1.0, GAP_TRACKS["fgate"] + 0.5, high + 1.0)
    for y, half in ((top, 1.0), (fgate.center().y, fgate.height() / 2)):
        cuts_inside(cell, "via2", GAP_TRACKS["fgate"] - 0.5, y - half, GAP_TRACKS["fgate"] + 0.5, y + half)

    # SUPPLIES
    for placed in [amp, pulse, drv]:
        rail_patch(core, placed, "VDD")
        rail_patch(core, placed, "VSS")

    # the strip's VDD and VSS plates
    vdd_x = GAP_TRACKS["VDD"]
    for y in (STRIP_CAPS["XCD"][3], STRIP_CAPS["XC1"][3]):
        strip_line(core, y, vdd_x)
        cuts_inside(cell, "via2", vdd_x - 0.5, y - 0.9, vdd_x + 0.5, y + 0.9)
    box(cell, "m2", vdd_x - 0.5, STRIP_CAPS["XCD"][3] - 1.0, vdd_x + 0.5, MIDDLE + 1.0)
    feed = region(vdd_x - 0.5, MIDDLE - 1.0, BLOCK_X + 2.0, MIDDLE + 1.0)
    cell.shapes(layer("m3")).insert(feed)
    cuts_inside(cell, "via2", vdd_x - 0.5, MIDDLE - 0.9, vdd_x + 0.5, MIDDLE + 0.9)
    core.vdd.append(feed)
    y = STRIP_CAPS["XC2"][3]
    ground = region(STRIP, y - 1.0, LEFT_STRIPE[1] - 0.5, y + 1.0)
    cell.shapes(layer("m3")).insert(ground)
    core.vss.append(ground)

    # SKELETON
    array = skeleton(cell, core.islands)
    plates = db.Region(array.begin_shapes_rec(layer("m5"))).transformed(db.Trans(db.DPoint(ARRAY_X, 0).to_itype(layout.dbu)))
    for island in core.islands.each():
        bbox = island.bbox().to_dtype(layout.dbu)
        cuts_inside(cell, "via4", bbox.left, bbox.bottom, bbox.right, bbox.top, db.Region(island), plates)

    # wells of the blocks that meet on the centre line, joined across it
    band = region(0, MIDDLE - 2.0, CORE_WIDTH, MIDDLE + 2.0)
    for name, number in (("nwell", 31), ("nbulay", 32)):
        wells = db.Region(cell.begin_shapes_rec(layout.layer(number, 0))) & band
        cell.shapes(layout.layer(number, 0)).insert(wells.sized(800).sized(-800) - wells)
    metal4 = sheet(core.islands)
    vdd_strip = region(*VDD_STRIP)
    for patches, target in ((core.vss, metal4), (core.vdd, vdd_strip)):
        merged = db.Region()
        for patch in patches:
            merged += patch
        for piece in merged.merged().each():
            bbox = piece.bbox().to_dtype(layout.dbu)
            cuts_inside(cell, "via3", bbox.left, bbox.bottom, bbox.right, bbox.top, db.Region(piece), target)
    return cell


def switches_metal(switches):
    found = db.Region()
    for placed in switches:
        found += placed.metal("m3")
    return found


if __name__ == "__main__":
    write(assemble(), sys.argv[1])
