Design review
=============

The plan was reviewed before any design work by readers who had no part in it, working cases by
hand. A second reading of the plan and the specification added cases R1 to R4. Each case below is
stated in our own terms with its severity, the fix that the design carries and the bench or test
that covers it. A case marked "not yet run" has no covering run today, for the reason given, and
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A follower with its drain on VDD hands the load current straight back to VDD, so the port
       sees almost none of the boosted current (0 to 7 pF at 150 MHz).
     - blocks the boost
     - Flipped voltage follower: a PMOS source feeds the follower and a shunt sink under it returns
       the load current to VSS. The follower's local loop has its own stability row.
     - ac bench prints port_current_150_ma beside load_current_150_ma; driver bench and the
       driver_stability row.
   * - 2
     - The effective capacitance was budgeted as C_L Re B, which overstates it at the slow corners.
       The specified figure is the series form C_L abs(B)^2 / Re B.
     - blocks ceff_150 at slow
     - C_eff is taken as -1/(2 pi f Im Z) of the port, exactly as specified, in the ac bench and
       from the ripple fundamentals in the function bench.
     - ceff_150 and function rows at every corner. The model bench that prints B's terms is not
       yet run (no model).
   * - 3
     - With inn held to VSS one drain carries only half of the pair's signal, so the pair alone
       gives a near 1.4.
     - blocks ceff_150 at slow
     - The tail's gate line follows VDD above 1 MHz, which adds g_mt R_L / 2 to the gain.
     - amplifier bench prints a_pair and a_tail apart, at every corner.
   * - 4
     - Tail and sink segments switched by their gates run in triode; the trim steps shrink to 2 to
       4% at the top codes and turn non-monotonic at ff.
     - blocks trimmed_current
     - A bias cell drives saturated tail and source units; the segments are switched by series
       devices, so the current is I_unit (8 + code).
     - trim bench sweeps all eight codes at 1.2 V and 27 C and prints min_step_pct, held at 1% or
       more by a row of our own (trim_monotonic) at every process corner; pytest checks the step
       arithmetic on a non-monotonic sweep in both orders.
   * - 5
     - A 1 kOhm tap cannot charge the inputs in a 5 ns pulse; 17 to 54 mV of common-mode error
       is left.
     - risks wake
     - A 200 ohm divider leg and complementary strong switches for the pulse.
     - wake bench prints input_cm_error_mv and input_diff_error_mv at every corner, and the
       inputs_common_mode and inputs_differential rows hold them to 5 and 2 mV at every corner.
       At the crossing ff, 85 C, 1.08 V with bcs passives the common-mode error was 7.0 mV on the
       macro (crossing record); a faster ramp of the wake divider's footer took it to 4.80 mV
       (sign-off run), and the row inputs_common_mode_hot_low now holds that crossing.
   * - 6
     - The damping ratio read from the first droop and first overshoot gives 0.036 to 0.053 on a
       bare grid whose true ratio is 0.022, so an undamped macro passes 0.03.
     - false pass of stability
     - Decrement over one full period, first to second droop, both about the settled level.
     - pytest on a synthetic ring of ratio 0.022 with a 1.6 mV offset in both polarities; the
       droop bench prints damping_ratio_disabled beside damping_ratio.
   * - 7
     - Benches run at a fixed code while the tester trims fast parts to codes 0 to 1 and slow
       parts to 6 to 7.
     - skews fast and slow rows
     - Every enabled bench runs the tester's search at 1.2 V and 27 C on its own draw first.
     - every enabled bench prints code.
   * - 8
     - Grounding out (about 0.25 V) within 0.2 ns pulls 6 pC from the grid node, a 50 mV step.
     - costs margin
     - The clamp falls within 1 ns on enable and rises over at least 20 ns on disable.
     - droop bench prints disable_step_mv.
   * - 9
     - A halved load moves the model's block fits with the transistors, so the model agreement
       row never catches it.
     - faults check
     - Faults rechosen: the load's top plate on VSS, the wake NAND on an even tap, an open load
       unit.
     - The open load unit is planted in the drawn core's configuration, where LVS catches it. The
       load on VSS is caught by model_agreement and the even tap by the wake row, both in the faults
       check of the sign-off run, with the patches in the layout script and the schematic.
   * - 10
     - 500 um of gating switch is 1.45 to 2.2 ohm and lowers the disabled peak; driving 1,100 um
       from a small buffer delays the clamp.
     - costs margin
     - About 1,100 um of switch split over the load units and a tapered clamp driver.
     - resonance bench prints peak_disabled_ohm, and the row peak_disabled holds it to 190 ohm at
       slow; wake bench prints clamp_delay_ns. The disabled peak had fallen to 171.9 ohm at slow
       because the kick supply's reservoir and its feed resistor damped the disabled grid. With the
       feed opened while disabled it reads 183.8 ohm on the extracted core, still under 190: a
       listed miss after three attempts, most of the rest being the load's own series
       resistance. About 2.5 times the switch width would reach 190.4 ohm on the schematic and is
       not drawn.
   * - 11
     - A class-A follower big enough for 31 mS loads drive with 0.3 pF.
     - costs margin
     - Resolved by the flipped follower; the drive pole is the deliberate lag.
     - amplifier bench prints drive_pole_mhz. The model bench printing both poles is not yet run.
   * - 12
     - A 3 us wake transient at every corner makes the wake bench the longest in CI.
     - CI time
     - The wake bias is out at the enabled operating point; the transient is 120 ns.
     - CI time of the whole run.
   * - R1
     - With the follower's gate on drive, out = VDD - I R_L - V_GS moves with the supply and the
       load drop. At ff, 1.32 V, -20 C out heads for 0.5 V and the follower leaves saturation; at
       ss, 1.08 V, 85 C it heads for 0 V and the sink collapses. Resizing the sink only shifts the
       window.
     - blocks every corner
     - The follower's gate is AC-coupled from drive through 1 pF and its DC level comes from a
       replica referred to VSS, so out sits at the replica's I R drop (0.22 to 0.29 V over the
       four corners) at every supply. A 25-times replica leg and a strong switch set the level
       during the wake pulse. While disabled, drive rests at VDD through the load resistors, and
       the follower's gate with it, so the coupling capacitor has little to recharge.
     - wake bench prints out_bias_v at every corner, held between 0.1 and 0.4 V by a row of our
       own (out_bias).
   * - R2
     - The bias cell is started only by the wake pulse. With VDD ramping over 1 ms and EN high,
       the pulse ends long before the cell can run, and a 1 us ramp hides this.
     - risks start-up
     - A static start-up path conducts while en is high and the cell carries no current.
     - bias block bench with a 1 ms and a 1 us ramp (bias_startup), held by a row of our own
       (startup_slow_ramp) at every corner; the macro's startup bench keeps the 1 us ramp.
   * - R3
     - The wake limit holds on the extracted core, but only ceff_150 is planned on the drawn
       core; extracted wiring could turn 18 ns into 22 ns unseen.
     - risks wake on silicon
     - The drawn core's configuration must carry the wake row at every corner and the ceff_500
       stretch row.
     - The models configuration simulates the extracted core, so every row, wake and the 500 MHz
       stretch row included, runs on it at every corner; the drawn core's own configuration holds
       ceff_150 on it.
   * - R4
     - The tail's gate line cannot both follow VDD at 30 MHz (a time constant of 11 ns or more)
       and settle to 5 mV in 5 to 8 ns.
     - risks wake
     - The tail line is fed from a fast, low-impedance bias node through a weak gate, and its
       capacitor to VDD sits on the tail side. During the pulse eight copies of the fast node's
       stage, sensing the line itself, charge it; a plain strong switch to the fast node was tried
       and dropped, because its opening charge moved the fast node by 13%.
     - amplifier bench prints k_tail at 30 MHz; the bias block bench's nbias settling is held to
       8 ns by a row of our own (bias_settle_nbias); wake bench settle_ns.

Changes to the plan
-------------------

The design departs from the plan in these places, each for the reason given. The changed plan went
through the review of the design as built (cases D1 to D9 below).

- The follower's gate is AC-coupled from drive and biased from a VSS-referred replica (case R1).
  The driver therefore takes the wake timing (now the bias cell's release ramps `rel_b` and `rel`,
  case D13), and brings out the follower's drain (`fold`) and the sink's gate (`sink`) as two ports
  that the top level joins, so that a bench can break the loop there.
- The pulse generator takes its own enable, `en_arm`, which alone carries the re-arm dip (cases D1
  and D13).
- The amplifier has no PMOS header and no clamp on drive. With the tail off no current flows in the
  loads, and drive resting at VDD keeps the coupling capacitor near its enabled charge.
- The VDD-side coupling capacitor is a cap_cmim. A MOS capacitor with 0.33 to 0.36 V across it is
  in depletion in either polarity (0.4 pF at slow_cold for the area that gives 1.2 pF at typical),
  so k would move with the corner. The VSS side is an NMOS in inversion, as planned.
- The bias cell sets its current as the gate-source voltage of a long sense device over an rppd
  resistor, not by a constant-g_m ratio. The first cell was a constant-g_m cell of 1u/0.13u devices,
  chosen for wake speed; on the whole macro its current spread 17% (sigma) over 20 mismatch samples
  and -27% to +32% from ss to ff at code 3, which is the whole trim range. In the Vgs over R cell
  both the voltage and the resistor rise about 10% at ss and fall at ff, and the code-3 current then
  spreads 1.2% (sigma) over the samples and -3% to +4% over process. The gain that constant g_m was
  to hold is held at every corner by the amplifier_gain row instead.
- The shunt sink is one device, not trimmed segments: over the eight codes its gate moves from 0.60
  to 0.67 V at typical, which the follower's drain has room for.

Review of the design as built
-----------------------------

After the first landing the netlists and benches were read again against the specification and the
plan, and each finding was then simulated on the landed netlists. The design-as-built departures
above were accepted. Cases D10 and D12 come from a later reading of the drawn core and the model,
and F3 from the review of the plan for the whole macro. The figures after the fix come from
`signoff sim` of the named bench on the extracted core (control and bias as schematics), at the
corners given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A short EN low made no second wake pulse, because the pulse generator re-armed only through
       its own RC stages. EN low for 5 ns gave `out` within 20 mV after 34.1 ns at typical and
       73.5 ns at slow_cold.
     - risks wake at a mode change
     - Two reset devices put the delay nodes back within about 0.3 ns of enable falling. The
       tail line's wake replica joins the line through a complementary switch, so the pulse also
       pulls down a line that a short gap left charged. En falls only after a delay of 14 to
       31 ns over the corners. An EN low shorter than that delay still ramped the driver's source
       down and made no pulse, so `out` took 20 to 22 ns after lows of 16 to 19 ns at typical; a
       rising EN that finds en still high now drops the pulse generator's enable `en_arm` for about
       2 ns first, through a latch in the control block, so every rising EN after a low long enough
       to set the latch makes a full pulse.
     - rewake bench and row (EN low for 1, 5, 15, 20, 25, 30, 35 and 400 ns, straddling the
       enable delay at every corner; at most 20 ns): 6.4 to 11.3 ns at the four corners (sign-off run).
   * - D2
     - Enabling the macro stepped the grid by 25 mV at typical and 36 mV at fast, and disabling it
       by 15 to 19.5 mV, against the 35 mV first droop of the 4 mA step.
     - costs margin
     - The wake divider draws half its current and ramps on and off with its footer, the wake legs
       and the footer fade over about 15 ns, the kicks draw from a local RC supply, and on disable the
       driver's source, the trim segments and then the base tail units ramp down before the clamp
       rises over 120 to 210 ns.
     - droop bench prints enable_step_mv and disable_step_mv; rows enable_step and disable_step
       (at most 17 mV) at every corner: 11.7 to 16.1 mV and 6.1 to 9.3 mV (sign-off run). The
       wake footer's ramp sets the fast figure; a faster one took it to 17.1 mV and was narrowed.
   * - D3
     - The trim range sat off centre: code 3 gave 2.15 mA at typical, which trimmed to code 4 or
       5, and a part at 0.77 of typical current could not be trimmed.
     - risks trimmed_current at a crossing
     - The reference resistor is 10% shorter, so typical trims to code 3.
     - trim rows at each process corner and over 20 samples; trim bench at the crossings; corner
       report of the untrimmed spread (doc/records/corners.md).
   * - D4
     - The inputs' error was read when wake_b rose, before the input switches opened, so their
       release charge was not in the figure.
     - false pass of a project row
     - The wake bench reads the inputs 1 ns after wake_late has fallen (the last switch edge) and
       prints common mode and difference apart.
     - rows inputs_common_mode (at most 5 mV) and inputs_differential (at most 2 mV) at every
       corner: at most 4.5 mV and 0.37 mV.
   * - D5
     - The amplifier bench drove code 6 while its row and the README called it code 3; the gain
       read about 27% high.
     - false pass of a project row
     - The bench drives code 3 through the shared trim pins.
     - amplifier_gain at every corner, at code 3.
   * - D6
     - C_eff at 500 MHz is ill-conditioned, because Re B crosses zero near 500 MHz; the port turns
       inductive at 502 to 632 MHz.
     - stretch row, gates nothing
     - None yet. The lag of B is not reduced, since it is what damps the grid at 145 MHz.
     - ac bench prints port_inductive_mhz (485 MHz at typical on the extracted core); ceff_500
       stays printed as a missed stretch row.
   * - D7
     - Checked and held: the port conductance stays positive, so the macro cannot make a passive
       grid oscillate.
     - sound
     - None.
     - ac sweep from 1 kHz to 10 GHz, row port_passive at every corner (least 1.57 mS at typical,
       at 1 kHz).
   * - D8
     - Checked and held: `out` stays settled on a long record, a 12 mA step saturates the driver
       without making the droop worse, and C_eff at 150 MHz holds over mismatch.
     - sound
     - None.
     - row ceff_150_mismatch over 20 samples at typical; the droop-against-step record belongs to
       the datasheet and is not yet made.
   * - D9
     - Found when the typical table was remade on the core's schematic: `out` left the wake pulse
       15 to 30 mV under its bias and crept back with a time constant near 60 ns, so the wake
       figure hung on where that creep met the 20 mV band: 23.6 ns on the schematic against
       12.2 ns extracted at typical, and 20.4 ns extracted at ss, 1.08 V, 85 C with bcs passives.
       pbias is still high when the pulse ends, so the wake leg leaves the follower's gate low,
       and the coupling capacitor holds that error.
     - risks wake at a corner
     - The weak gate that ties the follower's gate to the replica is 0.3u/0.13u (was 0.3u/0.6u),
       about 15 kohm: the coupling corner moves to about 5 MHz and the error goes in about 30 ns.
       C_eff at 150 MHz falls from 87.9 to 85.9 pF at typical.
     - wake row at every corner (8.4 to 14.7 ns extracted, sign-off run); the crossing record
       (doc/records/crossings.md: 15.7 ns at ss, 1.08 V, 85 C, bcs); the typical table of `make`
       (16.0 ns on the core's schematic). These rose from 8.3 to 11.7, 14.6 and 15.4 ns with the
       kick reservoir's switch and the faster wake footer (doc/notes/inputs-short-of-tap-at-fast-hot-low.md).

Review after the core was drawn, and of the layer plan for the whole macro
--------------------------------------------------------------------------

A third reading covered the drawn core, the model and the plan for the whole macro, with single
benches at one corner and a trial of the kit's DRC deck on a floorplan. Cases D10 to D12 are on the
design as built, F1 to F4 on the layer plan, and D13 comes from a later run of the macro on the grid
segment. The figures after the fix come from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D10
     - The enable step was 18.90 mV at ff, 1.32 V, 85 C, over its 17 mV row, against 16.58 mV at
       the fast corner. The wake divider's header stepped its current on about 2 ns after EN, and
       the replica gate's and pbias' kicks started the wake replicas and the driver's source inside
       the kick, all within the grid's first quarter period.
     - breaks a project row inside the operating range
     - The header turns on about 1 ns after the footer, which alone pulls the inputs down without
       drawing on the supply. The replica gate and pbias have no kick. The footer's width is not
       traded against the step again.
     - rows enable_step and enable_step_hot (fast at 85 C), at most 17 mV: 15.72 and 16.32 mV on
       the redrawn core (sign-off run; 15.65 and 16.19 mV on the first core); inputs_common_mode_hot_low
       3.78 mV; wake 6.4, 11.4 and 11.6 ns and rewake 6.4, 13.0 and 12.7 ns at fast, slow and
       slow_cold. The note "Enable step at ff, 1.32 V, 85 C" lists the attempts.
   * - D11
     - The extraction is capacitance only, and the drawn paths that carry the load's current had
       ohms in them: 3.96 ohm from the VSS pin to the gating switches' sources and 3.06 ohm from
       the driver's output to the plates. With them the disabled grid peak at slow falls from
       183.8 to 139.8 ohm and the port turns inductive 41 MHz lower at typical.
     - false figure on a listed miss; costs margin
     - The core redrawn under its array: the switches' and the sink's sources rise straight into a
       Metal4 VSS sheet under the array, which rises to TopMetal1 stripes, and `out` drops from the
       plates straight onto the driver's output and the switches' drains. VSS now 0.553 ohm (from
       the pin at the foot of the left stripe), `out` 0.312 ohm, the switches' drains 0.074 ohm;
       the disabled peak at slow is 166.2 ohm with resistance against 182.4 ohm without.
     - doc/records/wiring.md (`make wiring`, resonance at slow and ac at the four corners on the
       core extracted with and without resistance); the VSS and `out` figures over the 0.3 ohm
       budget stand in signoff/pending.
   * - D12
     - The bias cell's reference is a feedback loop with no stability bench or row, and its
       capacitor's comment claimed over 60 degrees. Broken at the follower's gate it gave 48.0
       degrees at fast.
     - missing stability evidence
     - A loop bench breaks the loop at XMn2's gate and keeps that gate's load on `g` with a copy of
       XMn2. XCg is 74 fF (was 54 fF), which raised typical from 56.5 to 62.2 degrees.
     - reference_loop bench, rows reference_stability (every corner) and reference_stability_hot
       (fast at 85 C), at least 45 degrees: 56.3 (fast) to 70.6 degrees (slow_cold), and 64.5 at
       fast and 85 C (bias schematic); bias_settle rows 3.2 to 7.4 ns; startup_slow_ramp 980.7 us
       at slow_cold and 987.6 us at fast.
   * - F1
     - A solid Metal4 sheet under the array fails the kit's slit rule Slt.c.M4.
     - blocks DRC
     - The sheet is holed on a fixed 20 um grid with bare 3 um openings, since the deck refuses a
       drawn slit under a MIM (Slt.e1). Via3 onto the sheet is placed only where the sheet is.
     - The floorplan alone clean in the kit's DRC (a solid sheet gave Slt.c.M4 twice); core.toml's
       DRC; doc/notes/metal4-sheet-holes-and-density.md gives the density deck's global rules.
   * - F2
     - Blocks drawn on Metal4 to TopMetal1, with cap_cmims of their own, cannot sit under the array.
     - forces rework
     - Every block is drawn on Metal1 to Metal3 only, and XCC, XCD, XC1 and XC2 sit in a strip left
       of the array, with places kept there for XCp, XCg and XCla.
     - tests/test_layout.py (no cell placed under the array draws on Via3 or above, and the check
       finds a planted Metal4 shape); LVS of the core.
   * - F3
     - `foot_gate` had no capacitance of its own, so 10 fF of wiring lifted the inputs' error at
       ff, 1.08 V, 85 C from 4.80 to 7.58 mV, against 5 mV, and the drawn bias would have pushed
       the row over.
     - breaks a project row once bias is drawn
     - MOS capacitors of 60 to 120 fF on `foot_gate`, `head_gate`, `wake_b_local` and `wake_late`,
       each on the rail that its node leaves at the wake, with their drivers scaled. 10 fF now
       moves each edge by 3 to 7 %. XMwf at 9.5u re-centres the inputs between slow_cold and the
       hot, low-supply crossing.
     - wake at ff, 1.08 V, 85 C and droop at fast and fast at 85 C, each with 0, 10 and 20 fF added
       on `foot_gate` in scratch copies of the decks: inputs 3.77, 3.67 and 3.56 mV, enable steps
       within 0.06 mV (the note "Capacitors of their own on the wake timing nodes"; first core).
       inputs_common_mode 0.71 to 3.79 mV at the four corners on the redrawn core (sign-off run).
   * - F4
     - A VSS pin on Metal4, or on TopMetal1 parallel to the grid's TopMetal2 stripes, is never
       reached by the kit's power grid.
     - the SoC team cannot connect VSS
     - VDD is the TopMetal1 sheet over the array and VSS two vertical TopMetal1 stripes beside it,
       3.4 um wide and the core's full height, raised from the sheet through Via4 and TopVia1.
     - The pins and the LEF come with the whole macro; the power-grid record is made then.
   * - D13
     - Grid segment: wake 29.0 ns at slow_cold, 43.9 ns after a 14 ns EN low.
     - misses 20 ns
     - Gate switches open over ramps; dip to the pulse generator only; en_b falls slowly.
     - wake_grid, rewake_grid; fast re-wake pending.
