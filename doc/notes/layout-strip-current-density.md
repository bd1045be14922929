# Metal1 strips over their current density in the driver

The first driver layout took the sink's VSS strips to the rail in Metal1, and the source switches'
strips to Metal2 bars near one end of the finger. At code 7 the follower and sink carry about
2.2 mA, so each of the sink's four VSS strips carried 0.55 mA in 0.16 um of Metal1, and a switch's
middle strip up to 0.29 mA. That is 3.4 and 1.8 mA/um against the 1 mA/um that the kit's
technology LEF gives for Metal1.

Fix: every strip of the follower, the sink and the source switches has its own 0.3 um Metal2 line
with vias along the whole finger, so that Metal1 carries only the current of its own contacts. The
sink's VSS lines run straight into the Metal2 rail, and `out` is joined by a Metal3 bus over the
device. The lines add about 16 fF between `fold` and `out`, 29 fF in all.
