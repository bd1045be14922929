import sys

from kit import RAIL, Mos, box, layout, place, port, rails, stack, write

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

def draw():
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
    stack(cell, "m1", "m3", 1.9, nbias_y - 0.2, 2.3, nbias_y + 0.2)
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
        stack(cell, "m1", "m3", x, y_gate - 0.2, x + 0.4, y_gate + 0.2)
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
    stack(cell, "m1", "m3", main.left - 0.05, inn_y - 0.2, main.left + 0.35, inn_y + 0.2)
    port(cell, "inn", 0, inn_y - 0.2, main.left + 0.35, inn_y + 0.2)
    inp_y = main.heads(a_fingers, "top")
    stack(cell, "m1", "m3", main.left + 0.97, inp_y - 0.2, main.left + 1.37, inp_y + 0.2)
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
            stack(cell, "m1", "m2", x + 0.2, y_res - 0.48, x + 0.8, y_res - 0.08)
            box(cell, "m2", x + 0.2, 19.5, x + 0.8, y_res - 0.08)
    box(cell, "m1", centre - 1.48, y_res - 0.43, centre + 1.48, y_res - 0.13)
    stack(cell, "m1", "m3", centre - 0.2, y_res - 0.48, centre + 0.2, y_res - 0.08)
    stack(cell, "m2", "m3", centre - 0.2, 17.5, centre + 0.2, 17.9)
    box(cell, "m3", centre - 0.2, 17.5, centre + 0.2, y_res - 0.08)

    # DRIVE
    # out to the left edge beside inp, since its capacitors sit in the strip left of the array
    stack(cell, "m2", "m3", main.strips[0] - 0.1, 19.35, main.strips[0] + 0.4, 19.75)
    port(cell, "drive", 0, 19.35, main.strips[0] + 0.4, 19.75)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1])
