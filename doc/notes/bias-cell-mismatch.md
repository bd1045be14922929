# The first bias cell ate the whole trim range

The first bias block was a constant-g_m cell of 1u/0.13u devices with 1u/0.13u mirror units, kept
short so that it could start inside the wake pulse. On the whole macro, with the tester model at
1.2 V and 27 C, the current at code 3 spread over 1.30 to 2.79 mA across 20 mismatch samples
(sigma 17%) and from 1.57 mA at ss to 2.83 mA at ff. The trim's eight codes cover about +-30%, so
one sample could not be trimmed into 2.16 to 2.64 mA at all. A threshold offset near 10 mV on a
0.13 um2 device is a tenth of the cell's 0.09 V I R drop, and the short channels break the square
law that makes a constant-g_m current track over process.

Fix: the reference is a long sense device (8u/2u) whose gate-source voltage a follower puts across
an rppd resistor; the mirrors are 4u/0.5u PMOS and 1u/2u NMOS units. Both the voltage and the
resistor rise about 10% at ss, so the code-3 current now spreads -3% to +4% over process and 1.2%
(sigma) over the same 20 samples. For speed, an eight-fold copy of the reference branch joins the
cell during the wake pulse, and the pbias and tail-line nodes get their own replicas there.
