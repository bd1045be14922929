# Test inputs

Each `.txt` file here was written by ngspice (`ngspice -b NAME.sp`) from the deck of the same name
beside it, and is read by the tests without running ngspice again.

| Deck | What it writes |
|---|---|
| rc_tran.sp | a 1 kOhm and 1 pF port driven by a 100 MHz sine, transient |
| rc_ac.sp | the same port in AC, with an expression vector |
| rlc_step.sp | a 2 nH, 80.33 mOhm, 600 pF supply under a 10 mA step, damping ratio 0.022 near 145 MHz |
| grid_decap_step.sp | the droop bench's grid segment (0.4 ohm, 10 nH, 100 pF) under a 4 mA step with a 1 ns edge, loaded by a 20 pF decap whose current is measured |
