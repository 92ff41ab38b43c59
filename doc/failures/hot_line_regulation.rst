Line regulation at 90 C
=======================

With the line bench run at -10 and 90 C as well as at 27 C, the core of the first sign-off gave 4870 ppm/V at fast, 90 C, code 4, and 5340 ppm/V at code 0, against 1500 ppm/V. At 27 C the same core gave 418 and 810 ppm/V. Figures are from ``signoff sim signoff/waver_trim.toml line --corner fast --at temp=90`` on the schematic, after the long nc diode had been built as twelve 10 um units.

Cascode bias that rose with temperature
---------------------------------------

The nc diode was a long NMOS (twelve 1u/10u units in series) deep in strong inversion at I1/4. Its overdrive grows faster with the PTAT current than its threshold falls, so nc rose from 0.46 V at -10 C to 0.57 V at 90 C. nc2 sat one more 1u/10u diode above it and rose with it, while pg, one PMOS gate drive under the supply, stayed near 0.6 V at 1.08 V. The drain of xmn2cc (pg - n2c) fell to 0.4 to 0.6 UT at 90 C and 1.08 V at every process corner, so xmn2cc was in triode over the lower half of the supply range and passed the supply on to MN2. The MN1 cascode lost its margin the same way (x1 - d1 at 2.2 UT at fast, 90 C). These margins were printed by no bench.

The nc2 diode is now two 8u/2u units in weak inversion, whose gate voltage falls with temperature as the one of xmn2cc does, and the nc diode is ten units instead of twelve. Two unit diodes under ng run the follower at I1/2, which raises x1. With the four-unit follower the worst margins over tt, ss, ff, sf and fs at -10 and 90 C and 1.08 V became 4.7 UT (pg - n2c), 5.4 UT (x1 - d1) and 12.6 UT (vdd - nc2), with MN2 at 4.7 UT or more. These figures come from DC sweeps of the whole reference outside the sign-off configuration, made while sizing.

Gate current of the subtract switches
-------------------------------------

At code 0 every subtract switch is on with VDD on its gate and VREF on its channel. The gate tunnelling current of each 1u/0.5u switch rose from 27 pA to 159 pA between 1.08 and 1.32 V at fast, 90 C, and half of it flows into vref. With the four switches this gave about 500 ppm/V on top of code 4. A 0.3u/0.13u switch carries a twenty-fifth of the gate area and brought code 0 from 1550 to 960 ppm/V in the same sweep.

What remains
------------

With both fixes, fast, 90 C gives about 1100 ppm/V at code 4. The gate current of the PMOS units on pg (about 11 nA at fast, 90 C, 1.3 % of I1) accounts for about 300 ppm/V of it, found by a run with the gate current of the lv models switched off in a copy of the model cards. The rest comes from the output conductance of the MN1-side PMOS cascode, whose drain sits at x1 while the pg-side cascode follows the supply. The own row line_reg_ends keeps every corner at -10 and 90 C and codes 0, 4 and 7 at 1500 ppm/V or less.

Slow MOS with fast resistors at 90 C
------------------------------------

The crossings run (see Crossings) found one case that the three sign-off corners miss. At ss with res and cap bcs, 1.08 V and 90 C, pg sits only 0.56 V above vss, because I1 is high with the low resistors and the slow PMOS needs 0.52 V of gate drive. The nc diode stack, slow and hot, leaves MN2 7.4 UT of drain, and xmn2cc is left with 1.0 UT (own row cascode_mn2cc). Line regulation at code 4 is 1842 ppm/V there (own row line_reg_ends), while the locked 27 C row holds at 460 ppm/V.

Three changes were tried in DC sweeps of the whole reference over tt, ss, ff, sf, fs, ss with res bcs, and tt with res wcs and bcs, at -10 and 90 C and 1.08 V:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst pg - n2c
     - Worst line regulation
   * - xmn2cc 4u/2u or 2u/2u, nc stack of nine or ten units
     - 2.0 to 3.3 UT (ss, res bcs, 90 C)
     - 1612 to 2151 ppm/V
   * - nc set by a 4u/10u replica of the MN2 cascode over 26 rhigh segments at I1, so MN2's drain is a resistor drop, with xmn2cc 2u/2u and a three-unit follower
     - 4.6 UT
     - 1570 to 1668 ppm/V (fast, 90 C)
   * - the same bias with xmn2cc 4u/5u, 4u/10u or 8u/10u and two to four nc2 diodes
     - 3.0 to 4.9 UT
     - 1132 to 1733 ppm/V (fast, 90 C)

Each choice trades the margin of xmn2cc at ss with res bcs against the margin of xmn2c at fast, 90 C, which sets line regulation there. The case stays open in the pending list with its figures.
