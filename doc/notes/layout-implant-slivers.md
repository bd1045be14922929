# Implant slivers between close-pitch PCells

The first driver layout failed the kit's DRC on pSD.b and EXTB.b. Each kit PCell draws its own pSD
and EXTBlock with a fixed margin round its device. The source units sit at a 1.5 um pitch and the
replica resistor pieces at 0.9 um, so neighbouring margins left gaps of 0.16 um (pSD) and 0.04 um
(EXTBlock), below the 0.31 um spacing.

Fix: one pSD rectangle is drawn over each PMOS row, and one pSD and one EXTBlock rectangle over the
whole resistor array, so that the margins merge. The gates' and resistors' own enclosures are
unchanged.
