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
     - Sizing: trim bench, tc_code4_ppm at every corner. Model: not built yet. The model_agree row and a unit test of the model's node solution against a hand-solved case come with the model, and stand in the pending list until then.
   * - 2
     - Typical corner with a trim clock left running at 50 MHz. Ten registers draw 9 to 13 uA, against the 8 uA limit.
     - fatal (idd_typ)
     - The IP holds no register and no clock. wt_decoder is combinational and rst_n forces code 4.
     - idd_typ, op bench with the decoder as sg13g2 cells. The logic bench comes with the model.
   * - 3
     - A registered decode sampled the old code on the load edge, so the switches stayed one code late and a trim search read every code one window late.
     - serious
     - Removed with the register. The switches follow code directly.
     - trim bench, steps_ok (VREF rises by one step per code at 27 C) at every corner and sample. The logic bench case that changes code once with rst_n high comes with the model.
   * - 4
     - The trim bench as transients, 83 runs of 11 transients each, about 6 CPU hours.
     - serious (CI time)
     - One DC temperature sweep per code. No planted fault is aimed at a trim row, because a fault reruns its row at every corner.
     - The CPU time record, CPU time.
   * - 5
     - Extracted core with the npn13G2 written with le and we only, so selft=1 returns and the thermal node stalls the solver at zero current and at cold. A stalled operating point falls back to a transient one without notice.
     - serious (startup_mc, line_reg)
     - Every bench reads its ngspice log and fails on a non-converged or transient operating point. The extraction with selft=0 on each npn13G2, and its test, come with the layout.
     - Log check in every bench (benches/runlog.py). Extraction: not built yet, in the pending list.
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
     - Not built yet. The model must take a supply dependence fitted from block simulations, with collapse below the working range, and its bench compares model and transistors at 0, 1.08 and 1.32 V with one parameter set per corner.
     - Pending list, model row, which carries this rule.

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
   * - 17
     - A code change with rst_n high moved the dump nodes of the trim units between a rail and VREF, and the long dumps coupled the gate edges onto them. VREF rose 57 mV before falling 25 mV from code 4 to 0, and fell 20 mV before rising 19 mV from code 4 to 7, at typical. The add dump also leaked 3 % of the step at fast, 90 C.
     - minor (product function)
     - Minimum switches and dumps, and dump nodes held one replica VGS from a rail (adump below VDD, sdump above VSS) with currents from I1. This adds the nc port to wt_tca.
     - codestep bench, code_kick and code_settle at every corner.

The changes of cases 14 to 17 alter the architecture (a follower in wt_ptat, a second cascode and the nc2 port, the dump nodes of wt_tca and its nc port). They have not yet had the independent reading that the plan had, and that review stands in the pending list.
