Stability of the follower loop
==============================

MN1 is diode-connected through the follower on x1, the drain of its cascode xmn1c. The follower's source drives ng, with unit diodes below it. This closes a local loop of 47 to 50 dB at tt and slow. Its dominant pole is at x1 and its second pole at ng, which carries the gates of every NMOS unit of the core. The first follower was a single 1u/40u device over one unit diode, and the loop had no compensation.

Run outside sign-off, the stability bench gave that loop 49.1 degrees of phase margin at tt with the crossover at 921 kHz, and 48.4 degrees at sf, -10 C. A 10 nA current step into x1 at tt overshot its final value by 33 % and then fell back to 66 % of it. A second unit diode, added below ng for the drain of MN1's cascode at 90 C, raised the margin to 54.0 degrees at tt and 52.6 at slow. This meets the locked row of 45 degrees with little room, and the extracted core will add capacitance at ng.

Measurement
-----------

The stability bench copies the netlist under test into its run folder and opens the loop in that copy only. Every MOS whose gate is on x1 of wt_ptat gets its gate on a new net, with a 0 V source from x1 to that net and an AC current source into x1. In a flat extracted wt_core the net is xptat_x1, and the follower is found by its gate net, because the devices are renumbered. Two AC runs of the whole waver_trim (in reset at code 4, with the 2 pF cap_cmim load) give Tv and Ti from 0.1 Hz to 1 GHz, and the loop gain is T = (Tv·Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection).

At 0.1 Hz Tv and Ti must both exceed 3 (9.5 dB) and lie within 30 degrees of 0, or the bench fails. The gate leakage of the follower makes Ti real at that frequency. The loop gain must cross 0 dB once in the sweep. A run whose operating point fails is repeated with the solver options of the trim bench, and solver_retry names the set used. Note that at ff, 90 C the loop keeps only about 33 dB, because MN1's cascode has little drain there.

Cause
-----

The pole at ng lies near 1 MHz, close to the crossover of the bare loop. In the first loop the phase of T at tt stays near -130 degrees from 1 to 3 MHz, so lowering the crossover alone gains little until it falls well below the ng pole. With the stack and one diode, 0.6 pF from x1 to vss halved the crossover to 443 kHz and raised the margin only from 53.7 to 57.2 degrees.

Fix
---

The follower is now a series stack of four 1u/10u units, because the kit's MOS models are fitted for lengths up to 10 um. 1.35 pF of cap_cmim (30u by 30u) from x1 to vss lowers the dominant pole. The two diodes below ng run the follower at half of I1, which keeps the pole at ng high.

The candidates were compared by the stability bench and the psrr deck, run outside sign-off with corner headers written for the purpose, before R2 was made one segment longer. The column for extraction adds a plain 1 pF capacitor from ng to vss in the run only.

.. list-table::
   :header-rows: 1

   * - Follower loop
     - Margin, tt (deg)
     - Margin, slow (deg)
     - Margin, tt, 1 pF more at ng (deg)
     - PSRR at 100 kHz, slow (dB)
   * - 1u/40u, two diodes, as before
     - 54.0
     - 52.6
     - 45.9
     - 39.4
   * - stack, one diode
     - 53.7
     - 51.5
     - 46.1
     - 39.3
   * - stack, one diode, 2.4 pF
     - 75.0
     - 77.9
     - 67.0
     - 38.6
   * - stack, two diodes
     - 58.4
     - 56.7
     - 50.0
     - 39.3
   * - stack, two diodes, 1.35 pF (kept)
     - 79.2
     - 81.2
     - 72.0
     - 39.2

A capacitor alone slows the loop that holds x1, and 2.4 pF cost 0.8 dB of supply rejection at 100 kHz. The same 2.4 pF to vdd gave the same margin but 16.9 dB of supply rejection at slow, because x1 then follows the supply. The larger follower current alone leaves the margin under 60 degrees.

The stack drops 0.44 V at tt, 24 mV more than the single device, so MN1's cascode keeps 5.4 UT of drain at fast, 90 C (op bench, margin_mn1c_ut).

Results
-------

Figures of the schematic from `signoff sim signoff/waver_trim.toml stability --corner C --samples 0`, and at slow with `--samples 20` over 20 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Loop gain at 0.1 Hz (dB)
     - Crossover (kHz)
   * - tt
     - 79.2
     - 47.1
     - 256
   * - slow
     - 81.2
     - 49.9
     - 197
   * - fast
     - 84.1
     - 33.4
     - 282
   * - slow, 20 mismatch samples
     - 80.3 to 82.6 (sigma 0.54)
     - 49.8 to 50.0
     - 194 to 198

The crossings were run through the same bench outside sign-off, with corner headers written for the purpose, before R2 was made one segment longer (which left the figures at tt, slow and fast unchanged). Passives are typical unless named.

.. list-table::
   :header-rows: 1

   * - MOS corner and passives
     - Temperature (C)
     - Supply (V)
     - Phase margin (deg)
   * - sf
     - -10
     - 1.2
     - 79.9
   * - sf
     - 90
     - 1.2
     - 80.5
   * - fs
     - -10
     - 1.2
     - 79.0
   * - fs
     - 90
     - 1.2
     - 82.2
   * - sf
     - -10
     - 1.08
     - 80.0
   * - fs
     - -10
     - 1.08
     - 79.0
   * - ss, passives bcs
     - -10
     - 1.08
     - 80.2
   * - ff, passives bcs
     - 90
     - 1.08
     - 84.1
   * - tt, passives wcs
     - 27
     - 1.2
     - 79.8
   * - tt, passives bcs
     - 27
     - 1.2
     - 78.8

A transient deck written for the purpose, run before the change of R2, put a 10 nA step into x1 at tt for 300 us. With two diodes and no capacitor, x1 reached its final value within 0.3 us and fell back to 70 % of it before it settled. With the compensation x1 rises to its final value with no overshoot and no fall.

The other rows after the change, from `signoff sim signoff/waver_trim.toml BENCH --corner C --samples 0` on the schematic, are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VREF, code 4 (V)
     - 0.5455
     - 0.5448
     - 0.5463
   * - supply current (uA)
     - 3.65
     - 2.38
     - 6.62
   * - MN1 cascode margin at 90 C (UT)
     - 8.1
     - 10.4
     - 5.4
   * - line regulation at 27 C, codes 0, 4 and 7 (ppm/V)
     - 402, 314, 55
     - 265, 291, 108
     - 778, 372, 74
   * - worst line regulation at 90 C (ppm/V)
     - 633
     - 452
     - 1520
   * - settling at -10 and 90 C, 1.08 V (us)
     - 58.4 and 65.2
     - 63.6 and 71.0
     - 53.9 and 59.8
   * - TC after the two-temperature trim (ppm/C)
     - 6.2
     - 10.4
     - 7.3
   * - PSRR at 100 kHz (dB)
     - 41.4
     - 39.1
     - 42.7

Two rows miss with and without this change. The stretch PSRR row misses 40 dB at slow (39.4 dB with the previous wt_ptat in the comparison above). The own row line_reg_ends misses 1500 ppm/V at fast, 90 C, code 0 (1551 ppm/V with the previous wt_ptat in the same line run), and the line bench at slow, -10 C fails its operating point, so that row has no value there. The startup bench at slow over 40 mismatch samples started every sample, with VREF from 0.5388 to 0.5502 V and settling at -10 C from 63.2 to 64.2 us.

The own row stability_margin holds the margin to 60 degrees at every corner. It stands in the pending list until the bench has run on the extracted core.
