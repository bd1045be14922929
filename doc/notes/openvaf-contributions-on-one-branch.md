# The model's port admittance came out wrong in AC

The first model, fitted to the block benches, agreed with the extracted macro within 1.9 to 9.2 %
at the four corners. A check against its own equation (tests/test_model.py) then showed that this
agreement was an accident: its AC port current did not follow the parameters, the driver's gain
made no difference, and the capacitor current broke KCL at the load's plate. The operating point
was right. With the model mended, the same fit read 16 to 20 % low (model-missing-supply-paths.md).

Cause: the output branch took three contributions (`I(out, vss) <+` for the driver, the gating
switches and a leak). Compiled by OpenVAF and run in ngspice 45, that combination stamped the AC
matrix wrongly. With the leak's contribution removed, or with the switches' state held at zero, the
port current matched the equation.

Fix: every branch of the model takes one contribution, the terms summed in it. The test now
compiles the model and holds its port admittance at 150 MHz to the equation within 0.1 %.
