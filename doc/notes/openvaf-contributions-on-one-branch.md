# The model's port admittance came out wrong in AC

The first model gave 65.7 pF at 150 MHz at typical with the block fit, and a check against its own
equation (tests/test_model.py) showed that its AC port current did not follow the parameters: the
driver's gain made no difference, and the capacitor current broke KCL at the load's plate. The
operating point was right.

Cause: the output branch took three contributions (`I(out, vss) <+` for the driver, the gating
switches and a leak). Compiled by OpenVAF and run in ngspice 45, that combination stamped the AC
matrix wrongly. With any one of the three removed the port current matched the equation.

Fix: every branch of the model takes one contribution, the terms summed in it. The test now
compiles the model and holds its port admittance at 150 MHz to the equation within 0.1 %.
