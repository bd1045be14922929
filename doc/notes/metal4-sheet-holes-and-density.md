# Metal4 sheet: holes for Slt.c, and the global density rules

The VSS sheet under the load array is about 125 by 122 um of Metal4. Drawn solid, the kit's DRC
flags it once under Slt.c.M4 (no solid 30 um square of Metal4), as the design review found. A trial
of the floorplan alone in `signoff run --only drc` gave that one error with the sheet solid.

The deck also refuses a drawn slit (layer 50/24) anywhere under a MIM (Slt.e1), and the sheet lies
under the MIMs almost everywhere. So the sheet is holed instead: bare 3 um square openings in the
metal on a fixed 20 um grid, which leaves no solid 30 um square. With the holes the trial was clean
in the main and extra decks, and Via4 arrays under a MIM's bottom plate were clean too, so `out`
drops straight from the plates to islands in the sheet over the driver and the gating switches.
Via3 onto the sheet is placed only where the sheet is, so no cut falls in a hole or in an island's
clearance.

With `density = true` the same floorplan alone passes every slit and local rule (Slt.i on every
metal among them) and misses nine global density rules, which are written for a whole chip:

| rule | bound | floorplan alone |
|---|---|---|
| AFil.g, GFil.g, M1.j, M2.j, M3.j | at least 35 % (GatPoly 15 %) | 0 to 0.9 % |
| TM2.c | at least 25 % | 0 % |
| M4.k | at most 60 % | 78.1 % |
| M5.k | at most 60 % | 83.5 % |
| TM1.d | at most 70 % | 83.1 % |

The minimum densities are met at chip level by the kit's fill, which a hard macro does not carry.
M5.k and TM1.d cannot be met by any cap_cmim array of this size taken alone: the MIMs' own Metal5
and TopMetal1 plates cover 68 % of the macro. M4.k follows from the sheet. Against a chip's whole
area the macro adds a few percent to each. signoff/core.toml therefore runs the kit's DRC without
the density deck, as before, and this is the reason; the figures above come from that trial
(`signoff run --only drc` on the floorplan cell with `density = true`).
