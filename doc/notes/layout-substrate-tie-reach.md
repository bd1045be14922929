# The driver's wake rows lay beyond the reach of a substrate tie

The driver's only substrate tie was the one under its VSS rail. Its wake-leg NMOS rows (XTWN and
the replica's XTRN) stand 21.6 to 22.6 um above the rail, so the upper part of each lay more than
20 um from any tie, against the kit's latch-up rule LU.b. The kit's deck flags only a diffusion
that no tie reaches at all, so the sign-off's DRC passed the core.

Fix: a ptap1 of 2.8 by 3.1 um stands between the wake rows and the replica, joined to the VSS rail
by a Metal1 strip under the lanes. A test of the drawn core measures every part of each N+
diffusion outside the NWell against the 20 um, and finds these two rows when that tie is taken out.
