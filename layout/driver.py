import sys

from kit import RAIL, Mos, box, cuts, hop, layout, pad, pin, place, port, rails, stack, tie, write

WIDTH, HEIGHT = 78.8, 32.4
TOP = HEIGHT - RAIL

# Metal2 lanes across the middle of the source units, 0.25 um wide
LANES = {name: 15.075 + 0.5 * k for k, name in enumerate(
    ["rel_b", "wref", "fref", "en", "en_b", "te0_b", "te1_b", "te2_b"], start=1)}
# rel runs only left of the wref and fref lanes, between their rows, so that its edge port has room
# between those of rel_b and en
LANES["rel"] = 16.325


def draw(layout):
    cell = layout.create_cell("coupledecap_driver")
    rails(cell, WIDTH, HEIGHT, ntap=True)

    # FOLLOWER AND SINK
    # one diffusion, sink fingers at the left: out VSS out ... out fold out ... out
    follower = Mos(cell, "nmos", 1.6, 5.9, 120, 0.13, 24)          # XMS and XMF
    for k, x in enumerate(follower.strips):
        follower.bar([k], 6.0, 10.8)
        if k % 2 == 0:                                              # out
            box(cell, "m3", x - 0.15, 6.05, x + 0.15, 10.5)
            for j in range(11):
                y = 6.14 + 0.41 * j
                box(cell, "via2", x - 0.095, y, x + 0.095, y + 0.19)
        elif k < 8:                                                 # VSS
            box(cell, "m1", x - 0.105, 5.6, x + 0.105, 6.0)
            box(cell, "m2", x - 0.15, 5.6, x + 0.15, 6.0)
        else:                                                       # fold
            box(cell, "m2", x - 0.15, 10.8, x + 0.15, 13.8)

    # out and VSS pads for the Via3 arrays dropped from above
    box(cell, "m3", 0.27, 6.05, 15.47, 10.5)
    pin(cell, "m3", "out", 0.27, 6.05, 15.47, 10.5)
    # the sink's VSS strips end in Metal1 and Metal2 plates under the diffusion
    box(cell, "m1", 0.6, RAIL - 0.1, 14.7, 5.72)
    box(cell, "m2", 0.6, RAIL - 0.1, 14.7, 5.69)
    cuts(cell, "via1", 0.65, RAIL + 0.05, 14.65, 5.64)
    box(cell, "m3", 0.6, 2.5, 14.7, 5.5)
    for k in range(-1, 26):                                         # on the strip grid
        x = follower.strips[0] + 0.51 * k
        cuts(cell, "via2", x - 0.095, 2.55, x + 0.095, 5.45)
    pin(cell, "m3", "VSS", 0.6, 2.5, 14.7, 5.5)

    # sink crosses the fgate lane in Metal2 to reach the edge beside fold
    y = follower.heads(range(8), "top", x1=1.0)                     # sink
    pad(cell, 1.0, y, "m1", "m2")
    box(cell, "m2", 1.0, y, 1.4, 13.3)
    pad(cell, 1.0, 13.1, "m2", "m3")
    port(cell, "sink", 0, 12.9, 1.4, 13.3)
    y = follower.heads(range(8, 24), "top", x2=14.8)                # fgate
    pad(cell, 14.4, y, "m1", "m3")
    port(cell, "fgate", 0, 11.85, 1.0, 12.65)
    box(cell, "m3", 1.0, 12.05, 14.8, 12.45)
    box(cell, "m3", 14.4, y - 0.2, 14.8, 12.45)

    # SOURCE UNITS
    # 15 units in a row, a shorted dummy at each end
    units = [Mos(cell, "pmos", 1.0 + k * 1.5, 13.6, 7.3, 0.3) for k in range(17)]
    box(cell, "psd", units[0].left - 0.18, 13.3, units[-1].right + 0.18, 21.2)
    y_pbias = units[1].heads([0], "bottom", x2=units[15].gates[0])
    for unit in units[2:16]:
        unit.heads([0], "bottom")
    for unit in units[1:16]:
        unit.bar([1], 13.7, 14.7)
    box(cell, "m2", 0.3, 13.7, units[15].strips[1] + 0.15, 14.7)   # fold
    stack(cell, "m2", "m3", 0.3, 13.7, 1.1, 14.7)
    port(cell, "fold", 0, 13.8, 1.1, 14.6)
    for unit in (units[0], units[16]):
        unit.heads([0], "top")
        box(cell, "m1", unit.left, unit.top - 0.5, unit.right, TOP + 0.1)

    # SOURCE SWITCHES
    groups = [units[1:5], units[5:9], units[9:10], units[10:12], units[12:16]]
    sizes = [(24, 4), (24, 4), (6, 1), (12, 2), (24, 4)]
    switches = []
    for group, (w, ng) in zip(groups, sizes):
        centre = (group[0].left + group[-1].right) / 2
        switch = Mos(cell, "pmos", round(centre - (0.3 + ng * 0.51) / 2, 2), 22.0, w, 0.13, ng)
        switches.append(switch)
        for k in range(ng + 1):
            if k % 2 == 0:                                          # VDD
                switch.bar([k], 23.35, 27.9)
                box(cell, "m2", switch.strips[k] - 0.15, 23.35, switch.strips[k] + 0.15, TOP + 0.1)
            else:
                switch.bar([k], 22.1, 27.9)
        for unit in group:
            unit.bar([0], 19.8, 20.8)
        box(cell, "m2", group[0].strips[0] - 0.15, 19.8, group[-1].strips[0] + 0.15, 20.8)
        box(cell, "m2", switch.left + 0.05, 19.8, switch.strips[-1] + 0.15, 23.1)
    box(cell, "psd", switches[0].left - 0.18, 21.7, switches[-1].right + 0.18, 28.3)
    box(cell, "nwell", 0.3, 12.9, 29.0, HEIGHT - 0.3)

    # switch gates, fed up from their lanes
    drops = {"en_b": switches[0].left - 0.6}
    for switch in switches[:2]:
        y = switch.heads(range(len(switch.gates)), "bottom", x1=drops["en_b"])
    port(cell, "en_b", 0, y - 0.2, 1.0, y + 0.2)
    box(cell, "m3", 1.0, y - 0.2, drops["en_b"], y + 0.2)
    for switch, name in zip(switches[2:], ("te0_b", "te1_b", "te2_b")):
        drops[name] = switch.left - 0.6
        y = switch.heads(range(len(switch.gates)), "bottom", x1=drops[name])
    for name, x in drops.items():
        pad(cell, x, y, "m1", "m3")
        box(cell, "m3", x, LANES[name] - 0.15, x + 0.4, y)

    # pbias from the right end of its contact bar, up over the switches
    box(cell, "m1", units[15].gates[0], y_pbias - 0.06, 24.85, y_pbias + 0.2)
    pad(cell, 24.45, y_pbias, "m1", "m3")
    box(cell, "m3", 24.45, y_pbias, 24.85, 27.8)

    # FOLLOWER GATE SWITCHES
    # XDMP, XSWP and XDMP again on one diffusion: fgate fgate wref fgate wref fgate fgate
    xp = 16.6
    strong = Mos(cell, "pmos", xp, 8.2, 24, 0.13, 6)
    strong.bar([0, 1, 3, 5, 6], 8.3, 9.2, x1=14.4, x2=24.8)       # fgate
    box(cell, "m2", 14.4, 8.3, 14.8, 11.5)
    strong.bar([2, 4], 9.86, 10.76, x2=21.2)                        # wref
    y = strong.heads([0, 5], "top", x1=xp - 0.6)                    # rel
    pad(cell, xp - 0.6, y, "m1", "m3")
    y = strong.heads([1, 2, 3, 4], "bottom", x2=xp + 3.96)          # rel_b
    pad(cell, xp + 3.56, y, "m1", "m3")
    box(cell, "nwell", 15.9, 7.87, 29.0, 12.9)

    # XDMN takes its gate from the shared contact of the rel_b fingers above it
    dummy_n = Mos(cell, "nmos", xp + 0.51, 5.54, 2, 0.13)
    strong_n = Mos(cell, "nmos", xp + 2.44, 3.54, 4, 0.13)          # XSWN
    dummy_n.heads([0], "top")
    dummy_n.bar([0, 1], 6.56, 7.46)
    strong_n.bar([0], 6.56, 7.46, x1=dummy_n.strips[1])
    strong_n.bar([1], 3.66, 4.56, x2=21.2)
    box(cell, "m2", dummy_n.left, 6.56, dummy_n.right, 9.2)
    y = strong_n.heads([0], "bottom", x1=strong_n.left - 0.6)       # rel
    pad(cell, strong_n.left - 0.6, y, "m1", "m3")
    box(cell, "m3", xp - 0.6, y - 0.2, strong_n.left - 0.2, y + 0.2)
    box(cell, "m3", xp - 0.6, y - 0.2, xp - 0.2, LANES["rel"] + 0.15)

    # wref from its lane to both switches
    box(cell, "m3", 20.8, 3.66, 21.2, LANES["wref"] + 0.15)
    for y1, y2 in ((3.66, 4.56), (9.86, 10.76)):
        stack(cell, "m2", "m3", 20.8, y1, 21.2, y2)
    box(cell, "m3", xp + 3.56, 7.6, xp + 3.96, LANES["rel_b"] + 0.15)

    # weak gate, gate tied to VSS in Metal1
    weak = Mos(cell, "pmos", 22.0, 10.6, 0.3, 0.13)                   # XMWK
    weak.bar([0], 8.3, 9.2)
    tie(cell, weak.strips[0], 9.2, weak.bottom)
    weak.bar([1], weak.bottom, weak.top)
    box(cell, "m1", weak.strips[1] - 0.105, 10.0, weak.strips[1] + 0.105, weak.top)
    pad(cell, weak.strips[1] - 0.2, weak.bottom + 0.15, "m2", "m3")  # fref
    box(cell, "m3", weak.strips[1] - 0.2, weak.bottom - 0.05, weak.strips[1] + 0.2, LANES["fref"] + 0.15)
    y = weak.heads([0], "top", x2=23.6)                             # VSS
    box(cell, "m1", 23.3, RAIL - 0.1, 23.6, y + 0.06)

    pullup = Mos(cell, "pmos", 24.5, 10.6, 1, 0.13)                   # XPU
    pullup.bar([0], 8.3, 9.2)
    tie(cell, pullup.strips[0], 9.2, pullup.bottom)
    pullup.bar([1], 10.7, 11.5, x2=28.8)                            # VDD
    box(cell, "via1", 28.505, 11.005, 28.695, 11.195)
    y = pullup.heads([0], "top", x2=25.9)                           # en
    pad(cell, 25.5, y, "m1", "m3")
    box(cell, "m3", 25.5, y - 0.2, 25.9, LANES["en"] + 0.15)

    # fold pull-down
    pulldown = Mos(cell, "nmos", 26.2, 2.9, 2, 0.13)                  # XPD
    tie(cell, pulldown.strips[0], RAIL - 0.1, pulldown.bottom)
    pulldown.bar([1], 3.0, 4.8)
    pad(cell, pulldown.strips[1] - 0.2, 3.9, "m2", "m3")             # fold
    box(cell, "m3", pulldown.strips[1] - 0.2, 3.7, pulldown.strips[1] + 0.2, 14.7)
    stack(cell, "m2", "m3", pulldown.strips[1] - 0.2, 13.7, pulldown.strips[1] + 0.2, 14.7)
    box(cell, "m2", units[15].strips[1], 13.7, pulldown.strips[1] + 0.2, 14.7)
    y = pulldown.heads([0], "top", x2=27.8)                          # en_b
    pad(cell, 27.4, y, "m1", "m3")
    box(cell, "m3", 27.4, y - 0.2, 27.8, LANES["en_b"] + 0.15)

    # VDD down the right of the source units, for the local inverters and the pull-up
    box(cell, "m1", 28.4, 10.6, 28.8, TOP + 0.1)
    place(cell, "ntap1", 28.8, 11.8, 90, w="1u", l="2.6u")

    # LOCAL INVERTERS
    # NMOS under PMOS on one poly line, inputs on the left, outputs on the right
    pads = []
    for k, (wp, wn) in enumerate([(2, 1), (4, 2), (2, 1), (0.6, 0.3), (0.6, 0.3), (0.6, 0.3)]):
        x = 31.6 + 2 * k
        p = Mos(cell, "pmos", x, 6.4, wp, 0.13)
        g, d = p.gates[0], p.strips[1]
        if k == 2:
            # XIWN, 0.15u/1u: the PCell widens its contact ends to 0.3 um, so it is placed by its
            # own geometry, gate under the PMOS's gate and its drain joined by a Metal1 step
            place(cell, "nmos", g - 0.87, 4.9, w="0.15u", l="1u", ng="1")
            tie(cell, g - 0.87 + 0.15, RAIL - 0.1, 5.0)
            box(cell, "m1", d - 0.08, 4.92, g - 0.87 + 1.67, 5.25)
        else:
            n = Mos(cell, "nmos", x, 5.2 - wn, wn, 0.13)
            tie(cell, n.strips[0], RAIL - 0.1, n.bottom)
        tie(cell, p.strips[0], p.top, 10.9)
        box(cell, "poly", g - 0.065, 5.2, g + 0.065, 6.4)
        box(cell, "poly", g - 0.62, 5.6, g + 0.065, 6.0)
        box(cell, "cont", g - 0.52, 5.72, g - 0.36, 5.88)
        box(cell, "m1", g - 1.005, 5.6, g - 0.2, 6.0)
        pad(cell, g - 1.005, 5.8, "m1", "m3")
        box(cell, "m1", d - 0.08, 5.2, d + 0.08, 6.4)
        pad(cell, d - 0.08, 5.8, "m1", "m3")
        pads.append((g - 1.005, d - 0.08))
    box(cell, "m1", 28.4, 10.6, 44.2, 10.9)                         # VDD
    box(cell, "nwell", 31.0, 6.09, 44.5, 11.2)
    place(cell, "ntap1", 43.2, 7.0, w="1u", l="3u")
    box(cell, "m1", 43.28, 7.2, 44.12, 10.9)
    (late_in, late), (late_b_in, late_b), (wake_in, wake), te2, te1, te0 = pads

    # wake_b_late back to the last stage in Metal2, wake to the middle stage in Metal3 under the pads
    box(cell, "m2", late_b, 4.75, late_b + 0.4, 6.0)
    box(cell, "m2", late_in, 4.75, late_b + 0.4, 5.05)
    box(cell, "m2", late_in, 4.75, late_in + 0.4, 6.0)
    box(cell, "m3", wake, 4.3, wake + 0.4, 6.0)
    box(cell, "m3", late_b_in, 4.3, wake + 0.4, 4.6)
    box(cell, "m3", late_b_in, 4.3, late_b_in + 0.4, 6.0)

    # wake_late and wake_b_late up the left of the rows
    box(cell, "m3", late, 5.8, late + 0.4, 13.2)
    box(cell, "m3", 29.1, 12.8, late + 0.4, 13.2)
    box(cell, "m3", 29.1, 12.8, 29.5, 21.4)
    box(cell, "m3", late_b, 5.8, late_b + 0.4, 14.2)
    box(cell, "m3", 30.0, 13.8, late_b + 0.4, 14.2)
    box(cell, "m3", 30.0, 13.8, 30.4, 25.94)
    box(cell, "m3", wake_in, LANES["rel_b"] - 0.15, wake_in + 0.4, 6.0)
    for (x_in, x_out), name, y in zip((te0, te1, te2), ("te0", "te1", "te2"), (4.0, 3.4, 2.8)):
        box(cell, "m3", x_out, 5.8, x_out + 0.4, LANES[name + "_b"] + 0.15)
        box(cell, "m3", x_in, y - 0.15, x_in + 0.4, 6.0)
        box(cell, "m3", x_in, y - 0.15, WIDTH - 1.0, y + 0.15)
        port(cell, name, WIDTH - 1.0, y - 0.15, WIDTH, y + 0.15)

    # REPLICA AND WAKE LEG
    # each row holds the 25-finger wake device and its one-finger replica at the right
    xc, xr = 31.5, 49.5
    x_enb, x_en, x_fref = 51.1, 51.75, 52.4
    box(cell, "nwell", 29.9, 22.95, xr + 1.6, HEIGHT - 0.3)
    box(cell, "psd", xc - 0.18, 23.04, xr + 1.16, 29.3)

    source = Mos(cell, "pmos", xc, 28.0, 25, 0.3, 25)               # XPW
    source_rep = Mos(cell, "pmos", xr, 28.0, 1, 0.3)                 # XPR
    for device in (source, source_rep):
        for x in device.strips[0::2]:
            tie(cell, x, device.top, TOP + 0.1)
    source.bar(range(1, 26, 2), 28.35, 28.65)
    source_rep.bar([1], 28.35, 28.65)
    y = source.heads(range(25), "bottom", x1=30.0, x2=source_rep.gates[0])  # pbias
    source_rep.heads([0], "bottom")
    pad(cell, 30.0, y, "m1", "m3")
    port(cell, "pbias", 0, y - 0.2, 1.0, y + 0.2)
    box(cell, "m3", 1.0, y - 0.2, 30.4, y + 0.2)

    switch = Mos(cell, "pmos", xc, 26.0, 25, 0.13, 25)              # XPWS
    switch_rep = Mos(cell, "pmos", xr, 26.0, 1, 0.13)                # XPRS
    switch.bar(range(0, 26, 2), 26.65, 26.95)
    switch_rep.bar([0], 26.65, 26.95)
    switch.bar(range(1, 26, 2), 26.05, 26.35, x1=30.8)              # wref
    switch_rep.bar([1], 26.05, 26.35, x2=x_fref + 0.4)              # fref
    box(cell, "m2", xc + 0.5, 26.65, xc + 12.5, 28.65)              # wsrc
    box(cell, "m2", xr, 26.65, xr + 0.98, 28.65)                    # rsrc

    gate = Mos(cell, "pmos", xc, 23.34, 50, 0.13, 25)               # XTWP
    gate_rep = Mos(cell, "pmos", xr, 23.34, 2, 0.13)                 # XTRP
    gate.bar(range(1, 26, 2), 24.54, 25.24)
    gate_rep.bar([1], 24.54, 25.24)
    box(cell, "m2", xc + 0.5, 24.54, xc + 12.5, 26.35)              # wref
    box(cell, "m2", xr + 0.51, 24.54, xr + 0.81, 26.35)             # fref
    gate.bar(range(0, 26, 2), 23.44, 24.14)                         # wdiode
    gate_rep.bar([0], 23.44, 24.14, x1=xr - 0.3)                     # rdiode

    # the two rows share their gate contacts between them
    switch.heads(range(25), "bottom", x1=30.0)
    y = gate.heads(range(25), "top", x1=30.0)                       # wake_b_late
    pad(cell, 30.0, y, "m1", "m3")
    switch_rep.heads([0], "bottom")
    y = gate_rep.heads([0], "top", x2=x_enb + 0.4) - 0.15            # en_b
    pad(cell, x_enb, y, "m1", "m3")
    box(cell, "m3", x_enb, LANES["en_b"] - 0.15, x_enb + 0.4, y)

    gate_n = Mos(cell, "nmos", xc, 21.6, 25, 0.13, 25)              # XTWN
    gate_n_rep = Mos(cell, "nmos", xr, 21.6, 1, 0.13)                # XTRN
    gate_n.bar(range(0, 26, 2), 22.25, 22.55)
    gate_n_rep.bar([0], 22.25, 22.55, x1=xr - 0.3)
    gate_n.bar(range(1, 26, 2), 21.65, 21.95, x1=30.8)
    gate_n_rep.bar([1], 21.65, 21.95, x2=x_fref + 0.4)
    y = gate_n.heads(range(25), "bottom", x1=29.1)                  # wake_late
    pad(cell, 29.1, y, "m1", "m3")
    y = gate_n_rep.heads([0], "bottom", x2=x_en + 0.4)               # en
    pad(cell, x_en, y, "m1", "m3")
    box(cell, "m3", x_en, LANES["en"] - 0.15, x_en + 0.4, y)

    diode = Mos(cell, "nmos", xc, 19.4, 25, 0.13, 25)               # XMW
    diode_rep = Mos(cell, "nmos", xr, 19.4, 1, 0.13)                 # XMR
    diode.heads(range(25), "top", x1=diode.strips[0] - 0.08)
    diode_rep.heads([0], "top", x1=diode_rep.strips[0] - 0.08)
    for x in diode.strips[0::2] + diode_rep.strips[:1]:
        tie(cell, x, diode.top, diode.top + 0.3)
    diode.bar(range(0, 26, 2), 20.05, 20.35)
    diode_rep.bar([0], 20.05, 20.35, x1=xr - 0.3)
    diode.bar(range(1, 26, 2), 19.45, 19.75, x2=45.3)               # vrepw
    diode_rep.bar([1], 19.45, 19.75, x2=xr + 1.2)                    # vrep
    pad(cell, 44.9, 19.6, "m2", "m3")
    pad(cell, xr + 0.8, 19.6, "m2", "m3")

    # substrate tie between the wake rows and the replica: their NMOS reach 22.6 um up, more than
    # the 20 um of latch-up rule LU.b from the rail's tie; Metal1 down to the rail, under the lanes
    place(cell, "ptap1", 45.5, 19.4, w="2.8u", l="3.1u")
    box(cell, "m1", 46.6, RAIL - 0.1, 47.2, 19.6)

    # diode lines, wref and fref
    for x in (xc + 0.9, xr - 0.25):
        box(cell, "m3", x, 20.05, x + 0.4, 24.14)
        for y1, y2 in ((23.44, 24.14), (22.25, 22.55), (20.05, 20.35)):
            stack(cell, "m2", "m3", x, y1, x + 0.4, y2)
    box(cell, "m3", 30.8, LANES["wref"] - 0.15, 31.2, 26.35)
    box(cell, "m3", x_fref, LANES["fref"] - 0.15, x_fref + 0.4, 26.35)
    for x in (30.8, x_fref):
        for y1, y2 in ((26.05, 26.35), (21.65, 21.95)):
            stack(cell, "m2", "m3", x, y1, x + 0.4, y2)

    # REPLICA AND WAKE-LEG RESISTORS
    # 28 pieces along x, dummies at both ends and the replica in the middle; the wake leg is 25
    # replica pieces in parallel, so that it matches the replica piece for piece
    x0, pitch = 53.8, 0.9
    for i in range(28):
        y = 3.0 + i * pitch
        place(cell, "rppd", x0 + 24, y, 90, w="0.5u", l="24u")
        if i in (0, 27):
            box(cell, "m1", x0 - 0.43, y + 0.02, x0 + 24.43, y + 0.48)
        elif i != 13:
            box(cell, "via1", x0 - 0.375, y + 0.155, x0 - 0.185, y + 0.345)
    box(cell, "m1", x0 + 24.13, RAIL - 0.1, WIDTH - 0.3, 27.8)
    box(cell, "psd", x0 - 0.61, 2.8, x0 + 24.61, 28.0)
    box(cell, "extblock", x0 - 0.61, 2.8, x0 + 24.61, 28.0)
    box(cell, "m2", x0 - 0.7, 3.92, x0 - 0.05, 26.88)               # vrepw
    y_rep = 3.0 + 13 * pitch + 0.25
    box(cell, "m1", x0 - 1.5, y_rep - 0.23, x0 - 0.13, y_rep + 0.23)  # vrep
    pad(cell, x0 - 1.5, y_rep, "m1", "m3")

    # vrep and vrepw under the lanes' ends
    box(cell, "m3", xr + 0.8, y_rep - 0.2, xr + 1.2, 19.8)
    box(cell, "m3", xr + 0.8, y_rep - 0.2, x0 - 1.1, y_rep + 0.2)
    box(cell, "m3", 44.9, 13.8, 45.3, 19.8)
    box(cell, "m3", 44.9, 13.8, x0 - 0.25, 14.2)
    pad(cell, x0 - 0.65, 14.0, "m2", "m3")

    # LANES
    # each lane joins the Metal3 risers that land on it
    risers = {"rel": [0.3, 16.0], "rel_b": [0.3, xp + 3.56, wake_in], "wref": [20.8, 30.8],
              "fref": [weak.strips[1] - 0.2, x_fref], "en": [0.3, 25.5, x_en],
              "en_b": [drops["en_b"], 27.4, x_enb], "te0_b": [drops["te0_b"], te0[1]],
              "te1_b": [drops["te1_b"], te1[1]], "te2_b": [drops["te2_b"], te2[1]]}
    for name, xs in risers.items():
        y = LANES[name]
        box(cell, "m2", min(xs), y - 0.125, max(xs) + 0.4, y + 0.125)
        for x in xs:
            hop(cell, "via2", x + 0.2, y)
    for name in ("rel", "rel_b", "en"):
        port(cell, name, 0, LANES[name] - 0.2, 0.7, LANES[name] + 0.2)
    return cell


if __name__ == "__main__":
    write(draw(layout), sys.argv[1])
