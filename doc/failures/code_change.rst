Code change with rst_n high
===========================

Every trim unit of wt_tca steers its step either into vref or into a dump, so its current source never stops. An add unit (16 PMOS units and a cascode, output aout) has a PMOS switch to vref on add_n and an NMOS dump on the same gate. A subtract unit (4 NMOS units, output bout) has an NMOS switch to vref on sub and a PMOS dump on the same gate. The chip's trim register may change code[2:0] while rst_n is high, and the decoder then moves the switch gates by the full supply within a few nanoseconds.

Kick of the first array
-----------------------

In the first array the add units dumped into VSS through a 0.5u/10u NMOS and the subtract units into VDD through a 0.5u/10u PMOS. The codestep bench (code 4 to 0, back to 4, to 7 and back to 4, 40 us apart, 2 ns edges through the register's 1 kohm, 2 pF of cap_cmim on vref) gave the figures below on that array, with the present wt_ptat, wt_bias, wt_ctat, wt_out and wt_startup.

.. list-table:: First array, codestep bench
   :header-rows: 1

   * - Corner
     - Kick, 4 to 0 (mV)
     - Kick, 0 to 4 (mV)
     - Kick, 4 to 7 (mV)
     - Kick, 7 to 4 (mV)
     - Settling to 0.1 % (us)
   * - tt, 27 C
     - 56.7
     - 6.2
     - 20.4
     - 1.5
     - 2.35
   * - slow, -10 C
     - 37.8
     - 1.7
     - 14.1
     - 0.9
     - 3.35
   * - fast, 90 C
     - 75.1
     - 16.6
     - 28.4
     - 2.8
     - 1.43

A copy of the deck that also wrote the inner nodes, run at typical with the core as it stood before this change, shows the cause. Two nanoseconds after the edge from 4 to 0, bout of each subtract unit stood at 1.96 V, above the supply, because the rising sub edge coupled through the 5 um2 gate of the long PMOS dump. The switch to vref then shared that node with vref, which rose 56 mV within 5 ns and decayed with the 0.46 us of 230 kohm and 2 pF. From 4 to 7, aout fell to -0.80 V on the falling add_n edge, and the switch drew the charge to bring it up to VREF out of vref. In both directions the charge works against the step. The swing of bout also reached ng through the overlap of the top NMOS unit, which moved ng by 7 mV.

Dump nodes near VREF
--------------------

The switches and dumps are now all 0.3u/0.13u, and the dumps lead to two nodes that stay within 0.26 V of VREF.

The add dumps lead to adump. A replica of the dumps (two of them in series, gates at VDD) feeds adump from VDD, and four NMOS units on ng under a cascode on nc draw I1 out of it. adump therefore sits one replica VGS below VDD, and a dump with its gate high carries its step at every corner, because it is stronger than the replica, which carries 13 to 16 steps. The subtract dumps lead to sdump. Two PMOS units on pg put I1/2 into a replica of the PMOS dumps with its gate at VSS, so sdump sits one replica VSG above VSS, and a dump with its gate low carries its step in the same way. Every current is a ratio of I1, and wt_tca gains the nc port.

The table comes from DC sweeps of the whole reference at -10, 40 and 90 C and codes 0, 4 and 7.

.. list-table:: Dump nodes, DC, codes 0, 4 and 7
   :header-rows: 1

   * - Corner
     - adump (V)
     - sdump (V)
     - VREF (V)
   * - tt, -10 to 90 C
     - 0.62 to 0.65
     - 0.46 to 0.54
     - 0.52 to 0.57
   * - slow, -10 to 90 C
     - 0.46 to 0.50
     - 0.51 to 0.58
     - 0.52 to 0.57
   * - fast, -10 to 90 C
     - 0.78 to 0.81
     - 0.42 to 0.49
     - 0.52 to 0.57

An off switch keeps reverse gate drive: an off add switch has its gate at VDD and its source at adump, an off subtract switch its gate at VSS and its source at sdump, and an off dump has VREF on its source against a gate at the far rail. The swing of bout is now the difference between sdump and VREF, which keeps the top NMOS units from moving ng.

Several simpler nodes failed on the way, in copies of the codestep deck, DC sweeps of the whole reference, or the benches themselves:

- A single node fed by the add dumps and drained by the subtract dumps, held by a diode-connected NMOS stack. At 1.08 V, slow, -10 C the dumps only conduct while that node lies between 0.475 and 0.55 V (found with the node forced by a source), and no diode held it there at every code while staying near VREF at typical and fast. A weak-inversion stack drifted by 150 mV over corners and temperature, a strong-inversion one by 1.3 mV/C.
- One replica from VDD on a sink of I1/2. adump rose to 0.90 V at fast, 90 C and pushed the add cascodes into triode, so the change from 4 to 7 overshot by 21 mV through pc. Two replicas in series and a sink of I1 hold adump below 0.81 V there.
- The replica fed from a PMOS unit on pg, with a diode stack that clamps adump. At slow the unit ran in triode, and PSRR at 100 kHz fell to 36.6 dB in the psrr bench at slow.
- A cascode on the sdump source. The operating point at code 7 did not converge from scratch at typical, -10 C, and the trim bench failed at typical after all three solver retries.

Leakage and step balance
------------------------

A short deck at fast, 90 C, 1.32 V (the whole reference, .op at codes 0, 4 and 7, drain currents of the switches and dumps of add unit 0 and subtract unit 0) showed the leakage of the first array. With add unit 0 on, its NMOS dump, with zero gate drive and VREF across it, carried 1.59 nA to VSS, so the switch passed 52.80 nA into vref instead of 54.39 nA (2.9 % lost). The off dump now has its source at VREF and its gate at VSS, carries 0.07 fA, and the switch passes 54.35 nA. With every switch off (code 4), a 0 V source between the switches and vref reads 23.9 pA into vref with the first array and 6.5 pA now (0.56 and 0.14 pA at typical, 27 C).

The leakage made the add step smaller, so it was not the cause of the difference between add and subtract steps. In the same deck a subtract unit passes 49.02 nA, against 54.35 nA for an add unit, a systematic difference between the PMOS chain on pg and the NMOS chain on ng. A DC temperature sweep at fast gave steps at 90 C of 7.43 mV (add) and 6.88 mV (subtract) with the first array, and 7.67 and 6.90 mV now, so removing the leak widened the difference from 8 % to 11 %. At 27 C the trim bench gives the values below. The model takes the two steps as separate parameters, and the trim rows are met with either array.

.. list-table:: trim bench, steps at 27 C (mV)
   :header-rows: 1

   * - Corner
     - Add, first array
     - Subtract, first array
     - Add
     - Subtract
   * - tt
     - 6.466
     - 6.167
     - 6.475
     - 6.166
   * - slow
     - 6.489
     - 6.158
     - 6.490
     - 6.154
   * - fast
     - 6.376
     - 6.104
     - 6.403
     - 6.116

Results
-------

The codestep bench prints, for each change, the kick (how far VREF goes outside the interval between its old and new settled values), the settling time (from the edge until VREF stays within 0.1 % of its new value) and the step, and the worst kick and settling time as kick_mv and settle_us. The own rows code_kick (at most 2 mV, a third of the smallest trim step, 5.7 mV at slow, -10 C) and code_settle (at most 10 us) judge them at every corner. The figures below come from ``signoff sim signoff/waver_trim.toml codestep --corner C --samples 0`` on the schematic.

.. list-table:: codestep bench
   :header-rows: 1

   * - Corner
     - Kick, 4 to 0 (mV)
     - Kick, 0 to 4 (mV)
     - Kick, 4 to 7 (mV)
     - Kick, 7 to 4 (mV)
     - Settling to 0.1 % (us)
   * - tt, 27 C
     - 0.35
     - 0.45
     - 0.18
     - 0.22
     - 1.77
   * - slow, -10 C
     - 0.55
     - 0.34
     - 0.67
     - 0.18
     - 2.65
   * - fast, 90 C
     - 0.28
     - 0.63
     - 0.08
     - 0.28
     - 1.06

A copy of the deck at slow, 27 and 90 C, typical, -10 and 90 C and fast, -10 C gave kicks of at most 0.83 mV (slow, 90 C, code 4 to 7) and settling within 2.44 us.

The remaining kick is the channel and overlap charge of the minimum switches and dumps, which always works against the step. The settling time follows from the 0.46 us time constant of the output (230 kohm and 2 pF) and the size of the step.

The other benches were run after this change with ``signoff sim signoff/waver_trim.toml BENCH --corner C --samples 0`` on the schematic. The table gives each row's worst value at that corner.

.. list-table:: Other benches after this change
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - VREF, code 4 (op)
     - 0.5455 V
     - 0.5449 V
     - 0.5462 V
   * - supply current (op)
     - 4.14 uA
     - 2.70 uA
     - 7.49 uA
   * - line regulation, 27 C (line)
     - 321 ppm/V
     - 283 ppm/V
     - 415 ppm/V
   * - line regulation, -10 and 90 C (line)
     - 536 ppm/V
     - 476 ppm/V
     - 1102 ppm/V
   * - start-up settling (startup)
     - 65.5 us
     - 70.7 us
     - 60.4 us
   * - TC after the two-temperature trim (trim)
     - 6.17 ppm/C
     - 10.65 ppm/C
     - 7.91 ppm/C
   * - PSRR at 100 kHz (psrr)
     - 41.6 dB
     - 39.4 dB
     - 42.9 dB

Every row is met except the stretch row psrr at slow, 39.36 dB against 40 dB. The same bench gives 39.29 dB with the first array and the present core, so the shortfall comes from the core and not from wt_tca. The supply current at typical rose from 3.65 to 4.14 uA (op bench), because the dump nodes draw I1 and I1/2, and the start-up at slow, 90 C now settles in 70.7 us against 68.2 us with the first array (startup bench), from the extra gates on pg and ng. Line regulation at fast improved, from 795 to 415 ppm/V at 27 C and from 1551 to 1102 ppm/V at 90 C (line bench, codes 0, 4 and 7), so the first array with the present core missed the row line_reg_ends there. VREF at code 4 moved by 0.07 mV at typical and 0.18 mV at fast, 90 C. The current from wt_tca into vref fell, so the shift comes through the bias lines, which now carry more devices.

The trim bench at slow, 1.08 V with 40 mismatch samples (``signoff sim signoff/waver_trim.toml trim --corner slow --samples 40``) was stopped once the 40 samples of tc_trim_yield were done, because with the corner given it went on to draw the 40 samples of tc_stretch at slow as well. 38 samples gave TC after trim from 5.47 to 17.91 ppm/C, all under 50 ppm/C. Sample 12 failed the operating point of code 7 at 27 C with all three solver option sets of the bench, and sample 39 was still in its retries. The bench now has a fourth set, gmin=1e-11. Run in the two samples' own folders (same header and seed), it gave 9.91 ppm/C for sample 12 (fourth set) and 8.01 ppm/C for sample 39 (second set), so 40 of 40 samples meet 50 ppm/C. The row tc_trim_yield was therefore not judged by signoff in one run. A variant with two PMOS replicas in series at sdump converged on sample 12 with the base options, and is the candidate for a design fix.

Kick at sf, -10 C
-----------------

The crossings run (doc/crossings.rst) gave a kick of 2.39 mV from code 4 to 7 at sf, -10 C, 1.08 V on the extracted core, against 0.08 to 0.67 mV at the sign-off corners. VREF dipped 2.39 mV below its old value 17 ns after the edge and was back above it 0.1 us later. An operating point of the same deck at code 4 put the add units' outputs at adump, 53 mV below VREF (aout0 0.491 V, adump 0.489 V, VREF 0.544 V), so the three switches that close at that change charge the add units' output nodes out of vref. At slow NMOS and cold the replica of adump has its largest VGS, so this corner has the widest gap.

A MIM capacitor of 30 by 30 um (about 1.35 pF, xcf in wt_out) now sits on vref beside the load. ``signoff sim build/crossings/crossings.toml codestep --corner sf_cold --samples 0`` (the configuration that ``make crossings`` writes) then gave a kick of 1.50 mV, and ``signoff sim signoff/waver_trim.toml codestep --corner C --samples 0`` gave 0.27, 0.83 and 0.35 mV at tt, slow and fast, all on the extracted core. The output time constant grows from 0.46 to about 0.8 us, so the settling after a code change grew to 3.00, 4.57 and 1.77 us (3.18 us at sf, -10 C), inside the 10 us of code_settle. PSRR at 100 kHz rose from 35.9 to 36.5 dB at tt and from 34.1 to 35.2 dB at slow (psrr bench, extracted).

Second version
--------------

The 4-bit trim moves up to fifteen switch pairs at once (code 0 to 15). The code-change bench now starts from a power-up and changes the code from 8 to 0, 0 to 15, 15 to 8 and 8 to 15 with rst_n high.

1. With the switches and dumps at 0.3u/0.13u, the schematic gave 2.07 mV at tt from 0 to 15. The kick comes within 5 ns of the edge, so it is the switches' channel and overlap charge. At 0.15u/0.13u, the smallest width, it gave 1.09, 0.34 and 1.90 mV at tt, slow and fast (``signoff sim`` on the schematic).
2. On the first extraction of the new core the kick was 12.1 mV at tt. The code lines ran beside vref, sdump and the unit outputs for tens of microns (12.6 fF from the code lines to vref in all). They now stay on their own Metal2 tracks above the NMOS switches and never cross the PMOS region, which leaves 0.98 fF to vref, and the kick fell to 2.87 mV at tt, 0.67 mV at slow and 6.74 mV at fast on the extracted core.
3. Longer dump replicas (0.3u/0.5u and 0.3u/1u) lift the dump nodes towards VREF, but moved the schematic's kick by under 0.1 mV.

Copies of the extracted netlist with parts of its capacitance removed show what is left: without any coupling from the code lines the kick at tt is still 2.32 mV, and without the capacitance of the unit outputs (30 to 45 fF each, mostly their Metal2 tracks to the trunks) it is 0.77 mV. Dumped units sit at adump or sdump, 70 to 200 mV below VREF (op bench, adump_mv and sdump_mv), so each closing switch charges its output's routing out of vref. The row code_kick stays in the pending list. Shorter output routing (each unit output straight up to its switch pair) and dump nodes that follow VREF rather than a PMOS threshold are the next steps.
