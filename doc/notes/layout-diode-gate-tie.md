# The replica diodes' gates were left open

In the first driver layout, LVS found `rdiode` and `wdiode` split in two. The drain strips of XMR
and XMW were extended up to the gate contact bar, but the bar began at the first gate, 25 nm short
of the first drain strip, so XMR's gate and the end finger of XMW floated.

Fix: the gate contact bar of both diodes is extended over their first strip, and the diode
connection is made in Metal1. LVS then matched every device of the driver.
