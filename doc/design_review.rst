Design review
=============

The plan of waver-trim was reviewed before design work by readers who had only the requirements and the plan, and a second reading of the plan followed. The cases below are the faults those readings showed, restated for the circuit as it stands. Severity is fatal when a binding row fails, serious when the product's function or the CI budget is lost, and minor otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Model at code 0, -10 C. R2 draws 46 % of the CTAT branch current at -10 C and 28 % at 27 C, so a VE taken from wt_ctat alone reads 14 mV high and the model's VREF 7.6 to 9.3 mV high. Each step also moves VE through R2 and the diode's 53 kohm, which leaves 1.7 mV at code 0 even with VE fitted at code 4. Sizing from a stiff VE would have put R2 2.6 steps off centre.
     - fatal (model_agree)
     - The model solves the ve and vref nodes with IS(T) and nf fitted from wt_ctat under a swept forced current, with separate add and subtract steps. R1, R2 and R3 were sized on the transistor core, whose R2 loads the diode as in the circuit.
     - Sizing: trim bench, tc_code4_ppm at every corner. Model: model bench, model_agree at every corner (eight codes at -10, 27 and 90 C and at 0, 1.08 and 1.32 V), and tests/test_model.py, which checks the node solution against a hand-solved case.
   * - 2
     - Typical corner with a trim clock left running at 50 MHz. Ten registers draw 9 to 13 uA, against the 8 uA limit.
     - fatal (idd_typ)
     - The IP holds no register and no clock. wt_decoder is combinational and rst_n forces code 4.
     - idd_typ, op bench with the decoder as sg13g2 cells. logic bench (Icarus, around the real-number model).
   * - 3
     - A registered decode sampled the old code on the load edge, so the switches stayed one code late and a trim search read every code one window late.
     - serious
     - Removed with the register. The switches follow code directly.
     - trim bench, steps_ok (VREF rises by one step per code at 27 C) at every corner and sample. The logic bench changes the code with rst_n high between every pair of codes and checks every gate.
   * - 4
     - The trim bench as transients, 83 runs of 11 transients each, about 6 CPU hours.
     - serious (CI time)
     - One DC temperature sweep per code. No planted fault is aimed at a trim row, because a fault reruns its row at every corner.
     - The CPU time record, CPU time.
   * - 5
     - Extracted core with the npn13G2 written with le and we only, so selft=1 returns and the thermal node stalls the solver at zero current and at cold. A stalled operating point falls back to a transient one without notice.
     - serious (startup_mc, line_reg)
     - Every bench reads its ngspice log and fails on a non-converged or transient operating point. The extraction with selft=0 on each npn13G2, and its test, come with the layout.
     - Log check in every bench (benches/runlog.py). The extraction copy with selft=0 (layout/selft.py) and tests/test_extracted.py.
   * - 6
     - wt_ptat at 90 C with MN2 under 4 UT of drain, which costs 2 % of I1.
     - minor
     - MN2 keeps at least 4 UT at 90 C. See also case 12.
     - op bench prints vds_mn1_v and vds_mn2_v at every corner.
   * - 7
     - Line regulation with an uncascoded CTAT mirror, about 34,000 ppm/V times lambda.
     - minor
     - The CTAT mirror keeps its cascode.
     - line_reg at every corner.
   * - 8
     - Budget figures of the plan (EA of the npn13G2, super-PTAT diode current, resistor values, step size).
     - minor
     - Restated in the budgets. The step was then chosen by Monte Carlo.
     - Trim step, the Monte Carlo that set the step.
   * - 9
     - The npn13G2 at 90 C runs near VBE = 0.575 V, below the card's fitted range of 0.65 to 0.96 V.
     - minor
     - No design fix, because staying inside the range needs about 14 uA. The datasheet states the caveat.
     - Datasheet, not written yet.
   * - 10
     - The box TC divides by VREF at 27 C, which was not a point of the trim sweep.
     - minor
     - The trim bench adds a 27 C point to every sweep.
     - tests/test_measure.py, test_box_tc_normalises_at_27.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Fast corner, 90 C, ramp to 1.08 V. Leakage of an NMOS sense copy turns the injector off in a dead core, VREF sits at a few millivolts, and the settling time, measured to that dead level, passes 100 us.
     - fatal (startup_time)
     - A record that did not start reports the whole 300 us run as its settling time. The start-up senses a PMOS unit copy of I1, whose leakage at zero gate drive stays under 1 nA at fast, 90 C, where an NMOS unit leaks about 100 nA.
     - tests/test_measure.py, test_dead_record_reports_the_whole_run (tests/cases/startup_dead.txt). startup_time at every corner, -10 and 90 C.
   * - 12
     - Codes 5 to 7 add uncascoded PMOS current whose drain follows VDD, about 1600 ppm/V on top of the budget, and line regulation was checked at code 4 only.
     - fatal (line_reg, in use)
     - wt_tca has the pc port, and every add unit has its own cascode. Units are steered between vref and a dump, never cut off, so an off switch has reverse gate drive.
     - line bench, lr_ppm_per_v at code 4 and at code 7, both held to 1500 ppm/V at every corner.
   * - 13
     - The model has a vdd input but its output does not depend on the supply, so a chip simulation shows a valid reference with no supply.
     - serious (chip simulation)
     - The model's PTAT current follows a supply dependence fitted from the PTAT block's simulation, zero below the supply where that block stops, so VREF is 0 V without a supply.
     - model bench, which compares model and transistors at 0, 1.08 and 1.32 V with one parameter set per corner (model_agree).

Findings of the design work
---------------------------

These faults appeared in simulation of the first circuits. Each has a note among the design failures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - MN1 as a plain diode in weak inversion has only 80 to 155 mV of drain, under 4 UT at 90 C, so a cascode cannot fit under it. Its drain falls with temperature while MN2's rises, which bends VR3 28 % away from PTAT and leaves 64 ppm/C of curvature after any trim.
     - fatal (function)
     - A follower from the cascode drain drives ng, so MN1 and MN2 both sit under cascodes on nc.
     - trim bench, function and function_typ.
   * - 15
     - The DIBL of the single MN2 cascode passed the supply on to MN2, 11,000 ppm/V of I1 and 4000 ppm/V of VREF.
     - fatal (line_reg)
     - A second cascode on MN2, biased from a new node nc2 of wt_bias that is stacked on nc. This adds the nc2 port to wt_ptat and wt_bias. Biasing it from the MN1 cascode drain instead made a second stable state in the supply sweep.
     - line_reg at every corner.
   * - 16
     - A start-up sink made of long NMOS with gates at VDD leaked gate current, which held the NMOS injector on at fast and gave 40,000 ppm/V.
     - fatal (line_reg)
     - The node that drives the NMOS injector is driven from the sense node by an inverter, whose NMOS is fully on in a running core, so the node sits within microvolts of VSS.
     - line_reg at fast.

Review of the first circuit
---------------------------

The whole circuit as transistors was read once it met every binding row that had a bench, by a reader with no part in its design who had the specification, the plan and the netlists, and who simulated the schematic with separate decks. The reading covered the changes of cases 14 to 16 as well. Its figures are from those decks, nominal sample unless a spread is given.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - The follower that closes MN1's diode makes a loop of about 48 dB, with its dominant pole at x1 and its second pole at ng. Double injection at the follower's gate gave 47.5 to 48.3 degrees of phase margin at slow over 20 samples, 49 at sf, -10 C, and 50 at tt. A 10 nA step into x1 overshot 34 % and rang twice. The extracted core adds capacitance at ng.
     - serious (stability not shown)
     - 1.35 pF of cap_cmim from x1 to vss lowers the dominant pole, and two unit diodes below ng run the follower at half of I1, which keeps the pole at ng high. See the Stability design failure note.
     - stability bench on the schematic and the extracted core, the locked row stability (45 degrees) and the own row stability_margin (60 degrees) at every corner. tests/test_loopgain.py checks the margin arithmetic on loops with a known margin.
   * - 18
     - Line regulation at code 0 was 807 ppm/V at fast, 27 C, and at 90 C it reached 3200 ppm/V at fast, code 4, and 3618 at code 0. The start-up injectors were not the cause.
     - serious (a hot ADC reference)
     - The nc bias rose with temperature and left the second MN2 cascode in triode at 90 C and 1.08 V, and the gate current of the subtract switches flowed into vref. The nc2 diode is now two wide units in weak inversion and the switches are minimum size. See the design failure note on line regulation at 90 C.
     - line bench at codes 0, 4 and 7, the locked row line_reg at 27 C and the own row line_reg_ends at -10 and 90 C, every corner.
   * - 19
     - VREF peaked at 0.752 V at power-up with tt MOS, res wcs, -10 C (37 % over its final value), and at 0.677 V at fast, 1.32 V, -10 C.
     - minor
     - The pg injector has a quarter of its old gate area, whose channel charge kicked pg below its running value as the core started. See the design failure note on overshoot at power-up.
     - startup bench prints peak_v and overshoot_pct. Own row startup_peak, at most 10 %, every corner at -10 and 90 C.
   * - 20
     - A code change with rst_n high kicked VREF 38 to 75 mV above its old value from code 4 to 0, and 31 to 51 mV under its final value from 4 to 7, because the dump nodes swung between a rail and VREF.
     - minor
     - Minimum switches and dumps, and dump nodes held one replica gate drive from a rail (adump below VDD, sdump above VSS) by currents taken from I1. This adds the nc port to wt_tca. See the design failure note on the code-change kick.
     - codestep bench through the register's 1 kohm with 2 ns edges. Own rows code_kick (2 mV) and code_settle (10 us) at every corner.
   * - 21
     - xmf (40 um), xmnd (120 um), xmpd (35 um), the start-up sink (50 um) and its injector (200 um) were longer than the 10 um up to which the kit's MOS models are fitted.
     - minor
     - Each is a series stack of units no longer than 10 um. The bias was sized again on the stacks (case 18).
     - tests/test_netlists.py fails on any MOS of ip/ longer than 10 um. Every row was run again after the change.
   * - 22
     - No bench printed the drain margins of xmn2cc (pg - n2c), of the MN1 cascode (x1 - d1) or of the nc2 stack (vdd - nc2).
     - minor
     - The op bench prints them in units of UT at the run's temperature.
     - Own rows cascode_mn2cc, cascode_mn1c and cascode_nc2, at least 4 UT at every corner, -10 and 90 C.
   * - 23
     - With a unit on, the add units' NMOS dumps could leak a few percent of the step at fast, 90 C, and the add steps were 4 to 7 % larger than the subtract steps.
     - minor
     - The old dump leaked 1.59 nA (2.9 % of the step) at fast, 90 C, and the new one 0.07 fA. The leak made the add step smaller, so it was not the cause of the difference, which comes from the PMOS add chain against the NMOS subtract chain (8 to 11 % at fast, 90 C). The two-temperature pick works on the measured codes, so unequal steps move the chosen code but not the TC of the code that is kept.
     - trim bench prints step_add_mv and step_sub_mv at every corner and sample.
   * - 24
     - The schematics carried junction areas but no estimated wire loads.
     - minor (specification rule)
     - Plain capacitors marked as wiring estimates on the nets of waver_trim between blocks (pg, ng and the decoder's outputs) and inside wt_startup, sized at 0.08 fF/um from an estimated length. The drawn core carries its own extracted capacitance.
     - Every row on the schematic, and every row of waver_trim on the extracted core.
   * - 25
     - The shortest bench of every block at the crossings of the ranges that the sign-off corners leave out. At ss with res and cap bcs, 1.08 V, 90 C, pg - n2c was 1.0 UT and line regulation 1842 ppm/V. At sf, 1.08 V, -10 C a change from code 4 to 7 dipped VREF by 2.39 mV, because the add units' outputs sat at adump, 53 mV below VREF, and the closing switches charged them out of vref.
     - minor (own rows cascode_mn2cc, line_reg_ends, code_kick)
     - A 1.35 pF MIM capacitor on vref in wt_out, which brought the kick to 1.50 mV there (see the design failure note on the code-change kick). The ss, res bcs, 90 C case stays open after three bias changes, each of which traded this margin against line regulation at fast, 90 C (see the design failure note on line regulation at 90 C).
     - make crossings writes doc/crossings.rst. The open case is a row of the pending list.
   * - 26
     - With the core extracted the trim bench took 110 to 225 s a sample and the whole CI run 56 minutes and 374 CPU minutes on 8 cores, over the 30-minute aim and the 150 CPU minutes kept for a 2-core machine. Nearly all of it was operating points from scratch, each about 4,300 Newton iterations with 500 iterations a gmin step.
     - serious (CI time)
     - 20 iterations a gmin step, one ngspice process a code, one sweep a code from 90 down to -10 C that holds the 27 C point, and retries for a code that fails (see the design failure note on the operating point at 1.08 V).
     - The CPU time record, CPU time.

Review of the drawn core and the second version
-----------------------------------------------

The first version was reviewed again once its core was drawn and signed off, and the plan of the second version once more by a reader who had only the requirements, the plan and the first netlists. The cases below are those findings, with what the second version does about each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - The kit's antenna rules on the drawn core: the 14 switch gates of wt_tca reached their pins through metal alone, with a metal-to-gate ratio up to 846 against 200. signoff runs no antenna rules.
     - serious (yield)
     - An antenna diode on every code line beside its switch gates, in the schematic and the layout. It is a dpantenna rather than a dantenna, because the dantenna model stops ngspice's DC sweeps (design failure note Antenna diode).
     - make antenna (the kit's deck on one thread) in CI, fails on any violation; tests/test_antenna.py flags a copy of the layout script without the diodes. Pending row antenna with a reason that starts with 'tool:'.
   * - 28
     - PSRR at 100 kHz fell about 5 dB from schematic to extracted core (35.2 dB at slow), which the plan put down to the 48 add-chain gates on pg.
     - serious (stretch row)
     - The trim branch puts no gate on pg. On the schematic the supply rejection fell instead, from 42.2 to 35.9 dB at tt, because the add chains' gate capacitance had tied pg to the supply (design failure note Supply rejection at 100 kHz).
     - psrr bench on the extracted core at every corner, which also gives the capacitance on pg at the operating point (own row pg_capacitance, at most 8 pF). The stretch row stays in the pending list.
   * - 29
     - Start-up at slow settled in 83.2 us, and VREF climbed to 0.266 V, fell 50 mV and rose again, because the start-up let go and dropped back.
     - serious (margin, product function)
     - The trim branch takes every trim gate off pg. A 0.7 pF MIM capacitor slows the rise of the start-up's sense node and a weaker ng injector keeps ng from overshooting, so the injectors let go after the core has taken over (design failure note Start-up, Fall at power-up).
     - Own rows startup_settle (40 us) and startup_fall (5 mV) at every corner, -10 and 90 C; the startup bench prints the time to 0.1 % and the recovery after a brown-out to 0.6 V.
   * - 30
     - The model was off by up to 320 mV between 0.28 and 0.8 V, because it assumed every branch in saturation.
     - serious (model use)
     - Branch compliance fitted from block simulations.
     - Own row model_low_supply, the model against the whole circuit from 0.3 to 1.08 V at -10, 27 and 90 C, at most 10 mV.
   * - 31
     - An unknown code with rst_n high turned on every add unit in the decoder and the model.
     - serious (logic)
     - The decoder's default gives unknown outputs, and the model warns and gives no code's value.
     - logic bench cases: every code with rst_n high and low, an unknown code with rst_n high, an unknown rst_n.
   * - 32
     - The two-temperature pick missed the best code in 2 of 83 samples (1.74 ppm/C lost), and a tester reading error of 0.5 mV took the worst sample to 50.5 ppm/C.
     - serious (binding TC row at the tester)
     - The trim bench prints the pick's loss and repeats the pick with seeded reading errors; the datasheet gives the reading accuracy that keeps the limit.
     - Own row of the pick loss, at most 2 ppm/C in every sample at slow and tt; trim bench figures of the reading errors.
   * - 33
     - No document said at which supply the code is picked.
     - minor
     - The datasheet's trim procedure gives the supply, and the TC rows name theirs.
     - trim bench; datasheet.
   * - 34
     - The datasheet gave only the 27 C output resistance (141 to 312 kohm over the corners).
     - minor (datasheet)
     - The output resistance at every corner and the load rule in the datasheet.
     - psrr bench prints rout_kohm at every corner.
   * - 35
     - The datasheet gave no output noise.
     - minor (datasheet)
     - The noise at every corner from .noise in the datasheet.
     - psrr bench prints noise_lf_uv (0.1 to 10 Hz) and noise_wide_uv (10 Hz to 1 MHz) at every corner.
   * - 36
     - MP1 and MP2 sat 24.7 um apart while the script asserted a common centroid on grid indices, and the core was 0.119 mm², mostly routing channels.
     - minor
     - Centroids asserted on drawn coordinates; a compact placement (0.0506 mm²).
     - layout/wt_core.py fails on any centroid assertion; area in the datasheet.
   * - 37
     - The plan fed the add rail from an NMOS unit on ng with no cascode, so its drain followed the supply, about 15,000 ppm/V at code 15.
     - serious (line regulation above code 8)
     - The feed on ng is cascoded on nc, the PMOS feed on pc, and every add unit on pc.
     - line bench at codes 0, 8 and 15 at -10, 27 and 90 C, own row line_reg_ends; trim bench prints add and subtract steps apart.
   * - 38
     - The curvature correction's plan assumed the wrong coefficients and a target that half a step alone misses.
     - serious (curvature targets)
     - The residual after an ideal slope trim is measured first, on the extracted core; the correction itself is not built yet.
     - trim bench prints residual_ppm for the nominal sample at every corner. The correction is a row of the pending list.
   * - 39
     - The plan's trim branch drew 1.48·I1 at tt, over its 0.6 uA budget, and put a feed on pg.
     - minor (budget)
     - Both feeds at I1/4, pt fed from ng and nt from pt; no gate of wt_tca on pg.
     - Own row idd_budget, at most 4.5 uA at tt; pg capacitance from the extracted netlist.
   * - 40
     - An nt diode at MN1's current density has 2.6 UT at fast, 90 C, and carries 8 % less than its copies.
     - minor
     - The nt units are 0.5u/10u, twenty times MN1's current density, and the pt units 2u/10u.
     - Own rows trim_diode_margin (5 UT) and trim_feed_margin (4 UT), every corner at -10 and 90 C.
   * - 41
     - A change from code 0 to 15 moves fifteen switch pairs at once, about 1.8 mV of the 2 mV kick by count alone.
     - minor (budget)
     - Switches and dumps at the smallest width, 0.15u/0.13u: 1.09 mV at tt on the schematic against 2.07 mV at 0.3u.
     - codestep bench, changes 8 to 0, 0 to 15, 15 to 8 and 8 to 15 with rst_n high; own rows code_kick and code_settle.
   * - 42
     - Ramps slower than 10 us leave the core off at slow and tt, then VREF overshoots. The datasheet claimed any ramp.
     - serious (product function)
     - The datasheet limits its start-up figures to 10 us ramps.
     - Pending row startup_ramps.
