# A PMOS coupling capacitor in accumulation was not

The VDD-side coupling capacitor sees only about 0.36 V. A PMOS with its gate on VDD and its n-well on
the input looked like accumulation, but the kit's PMOS has a p+ gate, so its flat-band voltage is
near +1 V and the device sits in depletion: 3 fF/um2 at 30 MHz. With its gate on the input and the
well on VDD it is near inversion and gives 7.2 fF/um2, and an NMOS with its gate on the input over
VSS gives 12 fF/um2.

Fix: the coupling capacitors use the gate-on-input forms, sized for k of at least 0.9.
