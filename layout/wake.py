import sys

from kit import RAIL, box, hop, layout, pin, place, rails, wire, write

# PULSE GENERATOR
WAKE_WIDTH, WAKE_HEIGHT = 45.4, 20.4
NMOS_Y, PMOS_Y, GAP_Y = 8.0, 13.0, 11.8
PITCH = 0.51         # finger pitch at l=0.13u
EN_Y, DRIVE1_Y, WAKE_B_Y, DELAY1_Y, DELAY2_Y = 9.6, 10.6, 13.6, 15.0, 16.6


def strip(x, index):
    return x + 0.15 + PITCH * index


def column(cell, x, nmos, pmos, n_roles, p_roles, height):
    """An NMOS under a PMOS with joined gates, l=0.13u, gate pad left of the column in the gap.

    Strips marked S go to their rail and the first D strips of both are joined through the gap."""
    (n_width, n_fingers), (p_width, p_fingers) = nmos, pmos
    n_top = NMOS_Y + n_width / n_fingers
    p_top = PMOS_Y + p_width / p_fingers
    place(cell, "nmos", x, NMOS_Y, w=f"{n_width:g}u", l="0.13u", ng=str(n_fingers))
    place(cell, "pmos", x, PMOS_Y, w=f"{p_width:g}u", l="0.13u", ng=str(p_fingers))

    # gates
    for finger in range(n_fingers):
        gate = x + 0.34 + PITCH * finger
        box(cell, "poly", gate, n_top, gate + 0.13, GAP_Y + 0.2)
    for finger in range(p_fingers):
        gate = x + 0.34 + PITCH * finger
        box(cell, "poly", gate, GAP_Y - 0.2, gate + 0.13, PMOS_Y)
    last = x + 0.47 + PITCH * (max(n_fingers, p_fingers) - 1)
    box(cell, "poly", x - 0.75, GAP_Y - 0.2, last, GAP_Y + 0.2)
    box(cell, "cont", x - 0.58, GAP_Y - 0.08, x - 0.42, GAP_Y + 0.08)
    box(cell, "m1", x - 0.8, GAP_Y - 0.3, x - 0.2, GAP_Y + 0.3)

    # sources and drains
    for index, role in enumerate(n_roles):
        centre = strip(x, index)
        if role == "S":
            box(cell, "m1", centre - 0.08, RAIL - 0.4, centre + 0.08, NMOS_Y)
    for index, role in enumerate(p_roles):
        centre = strip(x, index)
        if role == "S":
            box(cell, "m1", centre - 0.08, p_top, centre + 0.08, height - RAIL + 0.4)
    if "D" in n_roles and "D" in p_roles:
        centre = strip(x, n_roles.index("D"))
        box(cell, "m1", centre - 0.08, n_top, centre + 0.08, PMOS_Y)
    return strip(x, 1), x - 0.5


def link(cell, drain, pad):
    """Drain line to the next column's gate pad, in the gap."""
    box(cell, "m1", drain - 0.08, GAP_Y - 0.15, pad, GAP_Y + 0.15)


def resistor(cell, x, y, length):
    """A horizontal rppd from x to x + length, centred on y; returns the centres of its heads."""
    place(cell, "rppd", x, y + 0.25, 270, w="0.5u", l=f"{length:g}u")
    for head in (x - 0.28, x + length + 0.28):
        hop(cell, "via1", head, y)
    return x - 0.28, x + length + 0.28


def draw():
    cell = layout.create_cell("coupledecap_wake")
    width, height = WAKE_WIDTH, WAKE_HEIGHT
    rails(cell, width, height, ntap=True)
    box(cell, "nwell", 0, PMOS_Y - 0.6, width, height)

    # delay stages and the squaring inverter
    drive1, en_pad = column(cell, 4.0, (1, 1), (2, 1), "SD", "SD", height)
    drive2, delay1_pad = column(cell, 6.6, (1, 1), (2, 1), "SD", "SD", height)
    delay3, delay2_pad = column(cell, 9.2, (1, 1), (2, 1), "SD", "SD", height)

    # pulse gate
    # the delay3 pair comes first, so gate_mid joins the NMOS strips and pulse_n the PMOS strips
    _, delay3_pad = column(cell, 11.8, (2, 1), (2, 1), "S-", "S-", height)
    pulse_n, en_pad2 = column(cell, 14.4, (2, 1), (2, 1), "-D", "SD", height)
    link(cell, delay3, delay3_pad)
    box(cell, "m1", strip(11.8, 1) - 0.08, NMOS_Y + 0.85, strip(14.4, 0) + 0.08, NMOS_Y + 1.15)
    hop(cell, "via1", strip(11.8, 1), PMOS_Y + 1.0)
    hop(cell, "via1", strip(14.4, 1), PMOS_Y + 1.0)
    wire(cell, "m2", strip(11.8, 1), PMOS_Y + 1.0, strip(14.4, 1), PMOS_Y + 1.0)

    # output buffer
    pulse, pulse_n_pad = column(cell, 17.0, (1.5, 1), (3, 1), "SD", "SD", height)
    wake_b, pulse_pad = column(cell, 19.6, (6, 2), (12, 3), "SDS", "SDSD", height)
    link(cell, pulse_n, pulse_n_pad)
    link(cell, pulse, pulse_pad)
    for index in (1, 3):
        hop(cell, "via1", strip(19.6, index), WAKE_B_Y)
    wire(cell, "m2", strip(19.6, 1), WAKE_B_Y, strip(19.6, 3) + 0.8, WAKE_B_Y)
    hop(cell, "via2", strip(19.6, 3) + 0.8, WAKE_B_Y)
    wire(cell, "m3", strip(19.6, 3) + 0.8, WAKE_B_Y, width - 0.2, WAKE_B_Y, 0.4)
    pin(cell, "m3", "wake_b", width - 1.0, WAKE_B_Y - 0.2, width, WAKE_B_Y + 0.2)

    # delay resistors, 21 k each
    r1_near, r1_far = resistor(cell, 1.0, 6.2, 41)
    r2_near, r2_far = resistor(cell, 3.0, 4.2, 41)
    for drain, head, y in ((drive1, r1_near, 6.2), (drive2, r2_near, 4.2)):
        hop(cell, "via1", drain, GAP_Y)
        wire(cell, "m2", drain, GAP_Y, drain, y)
        wire(cell, "m2", head, y, drain, y)

    # delay nodes
    for pad, head, head_y, track in ((delay1_pad, r1_far, 6.2, DELAY1_Y), (delay2_pad, r2_far, 4.2, DELAY2_Y)):
        hop(cell, "via1", pad, GAP_Y)
        wire(cell, "m2", pad, GAP_Y, pad, track)
        hop(cell, "via2", pad, track)
        wire(cell, "m2", head, head_y, head, track)
        hop(cell, "via2", head, track)
        wire(cell, "m3", min(pad, 22.5), track, head, track, 0.4)

    # enable
    for pad in (en_pad, en_pad2):
        hop(cell, "via1", pad, GAP_Y)
        wire(cell, "m2", pad, GAP_Y, pad, EN_Y)
        hop(cell, "via2", pad, EN_Y)
    wire(cell, "m3", 0.2, EN_Y, 22.5, EN_Y, 0.4)
    pin(cell, "m3", "en", 0, EN_Y - 0.2, 1.0, EN_Y + 0.2)

    # re-arm devices
    place(cell, "pmos", 23.0, PMOS_Y, w="1u", l="0.13u", ng="1")
    box(cell, "poly", 23.34, GAP_Y - 0.2, 23.47, PMOS_Y)
    box(cell, "poly", 22.25, GAP_Y - 0.2, 23.47, GAP_Y + 0.2)
    box(cell, "cont", 22.42, GAP_Y - 0.08, 22.58, GAP_Y + 0.08)
    box(cell, "m1", 22.2, GAP_Y - 0.3, 22.8, GAP_Y + 0.3)
    box(cell, "m1", strip(23.0, 0) - 0.08, PMOS_Y + 1.0, strip(23.0, 0) + 0.08, height - RAIL + 0.4)
    box(cell, "m1", strip(23.0, 1) - 0.08, PMOS_Y + 1.0, strip(23.0, 1) + 0.08, DELAY1_Y)
    hop(cell, "via1", strip(23.0, 1), DELAY1_Y)
    hop(cell, "via2", strip(23.0, 1), DELAY1_Y)
    wire(cell, "m2", strip(23.0, 1), DELAY1_Y - 0.1, strip(23.0, 1), DELAY1_Y + 0.1)
    hop(cell, "via1", 22.5, GAP_Y)
    wire(cell, "m2", 22.5, GAP_Y, 22.5, EN_Y)
    hop(cell, "via2", 22.5, EN_Y)

    place(cell, "nmos", 25.6, NMOS_Y, w="0.5u", l="0.13u", ng="1")
    box(cell, "poly", 25.94, NMOS_Y + 0.5, 26.07, DRIVE1_Y + 0.2)
    box(cell, "poly", 24.85, DRIVE1_Y - 0.2, 26.07, DRIVE1_Y + 0.2)
    box(cell, "cont", 25.02, DRIVE1_Y - 0.08, 25.18, DRIVE1_Y + 0.08)
    box(cell, "m1", 24.8, DRIVE1_Y - 0.3, 25.4, DRIVE1_Y + 0.3)
    box(cell, "m1", strip(25.6, 0) - 0.08, RAIL - 0.4, strip(25.6, 0) + 0.08, NMOS_Y)
    hop(cell, "via1", 25.1, DRIVE1_Y)
    hop(cell, "via2", 25.1, DRIVE1_Y)
    wire(cell, "m2", 24.99, DRIVE1_Y, 25.21, DRIVE1_Y)
    hop(cell, "via1", strip(25.6, 1), NMOS_Y + 0.25)
    wire(cell, "m2", strip(25.6, 1), NMOS_Y + 0.25, strip(25.6, 1), DELAY2_Y)
    hop(cell, "via2", strip(25.6, 1), DELAY2_Y)
    hop(cell, "via2", drive1, DRIVE1_Y)
    wire(cell, "m3", drive1, DRIVE1_Y, 25.1, DRIVE1_Y, 0.4)

    # delay nodes out to the left edge, for their capacitors in the strip beside the array
    for name, track in (("delay1", DELAY1_Y), ("delay2", DELAY2_Y)):
        wire(cell, "m3", 0.2, track, 9.0, track, 0.4)
        pin(cell, "m3", name, 0, track - 0.2, 1.0, track + 0.2)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1])
