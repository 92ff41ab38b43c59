Stability of the follower loop
==============================

MN1 is diode-connected through the follower on x1, the drain of its cascode xmn1c. The follower's source drives ng, with a unit diode below it. This closes a local loop of 47 to 50 dB at tt and slow. Its dominant pole is at x1 and its second pole at ng, which carries the gates of every NMOS unit of the core. In the first core the follower was a single 1u/40u device and the loop had no compensation.

Run outside sign-off on that core, the stability bench gave 50.0 degrees of phase margin at tt with the crossover at 927 kHz, and 49.2 degrees at sf, -10 C. A 10 nA current step into x1 at tt overshot by 33.6 %. This meets the locked row of 45 degrees with little room, and the extracted core will add capacitance at ng.

Measurement
-----------

The stability bench copies the netlist under test into its run folder and opens the loop in that copy only. Every MOS whose gate is on x1 of wt_ptat gets its gate on a new net, with a 0 V source from x1 to that net and an AC current source into x1. In a flat extracted wt_core the net is xptat_x1, and the follower is found by its gate net, because the devices are renumbered. Two AC runs of the whole waver_trim (in reset at code 4, with the 2 pF cap_cmim load) give Tv and Ti from 0.1 Hz to 1 GHz, and the loop gain is T = (Tv·Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection).

At 0.1 Hz Tv and Ti must both exceed 3 (9.5 dB) and lie within 30 degrees of 0, or the bench fails. The gate leakage of the follower makes Ti real at that frequency. The loop gain must cross 0 dB once in the sweep. A run whose operating point fails is repeated with the solver options of the trim bench, and solver_retry names the set used. Note that at ff, 90 C the loop keeps only 18 dB in the first core and 30 dB now, because MN1's cascode has little drain there.

Cause
-----

The pole at ng lies near 1 MHz, close to the crossover of the bare loop. In the first core at tt the phase of T stays near -130 degrees from 1 to 3 MHz, so lowering the crossover alone gains little until it falls well below the ng pole. With the follower stack, 0.6 pF from x1 to vss halved the crossover to 443 kHz at tt and raised the margin only from 54.6 to 57.8 degrees.

Fix
---

The follower is now a series stack of four 1u/10u units, because the kit's MOS models are fitted for lengths up to 10 um. The stack alone gave 54.6 degrees at tt and 52.2 at slow. Two changes in wt_ptat then compensate the loop:

- a second unit diode below ng (xmfs_2) doubles the follower current to half of I1, which raises the follower's transconductance and so the pole at ng
- 1.35 pF of cap_cmim (30u by 30u) from x1 to vss lowers the dominant pole

The candidates were compared by the stability bench and the psrr deck, run outside sign-off with corner headers written for the purpose. The column for extraction adds a plain 1 pF capacitor from ng to vss in the run only.

.. list-table::
   :header-rows: 1

   * - Follower loop
     - Margin, tt (deg)
     - Margin, slow (deg)
     - Margin, tt, 1 pF more at ng (deg)
     - PSRR at 100 kHz, slow (dB)
   * - stack alone
     - 54.6
     - 52.2
     - 46.7
     - 39.1
   * - 2.4 pF from x1 to vss
     - 75.2
     - 78.2
     - 67.3
     - 38.4
   * - second diode
     - 59.3
     - 57.6
     -
     - 39.1
   * - second diode, 0.6 pF
     - 70.0
     - 71.5
     - 61.4
     - 39.1
   * - second diode, 1.35 pF (kept)
     - 79.5
     - 81.5
     - 72.3
     - 39.0

A capacitor alone slows the loop that holds x1, and costs 0.7 dB of supply rejection at 100 kHz. The same 2.4 pF to vdd gave the same margin but 17.2 dB of supply rejection at slow, because x1 then follows the supply. More follower current alone leaves the margin under 60 degrees.

The larger follower current raises its drop from 0.37 to 0.44 V at tt, so x1 sits 71 mV higher. MN1's cascode gains drain at fast, 90 C (153 mV in place of 88 mV), which lifts the loop gain there from 19 to 30 dB. The PMOS cascode xmp1c keeps 0.27 V of drain at slow. The supply current at tt rises by 0.11 uA.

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
     - 79.5
     - 47.2
     - 255
   * - slow
     - 81.5
     - 50.1
     - 194
   * - fast
     - 85.2
     - 29.9
     - 278
   * - slow, 20 mismatch samples
     - 80.7 to 82.9 (sigma 0.53)
     - 50.0 to 50.3
     - 191 to 195

The crossings were run through the same bench outside sign-off, with corner headers written for the purpose. Passives are typical unless named.

.. list-table::
   :header-rows: 1

   * - MOS corner and passives
     - Temperature (C)
     - Supply (V)
     - Phase margin (deg)
   * - sf
     - -10
     - 1.2
     - 80.3
   * - sf
     - 90
     - 1.2
     - 80.7
   * - fs
     - -10
     - 1.2
     - 79.2
   * - fs
     - 90
     - 1.2
     - 82.3
   * - sf
     - -10
     - 1.08
     - 80.4
   * - fs
     - -10
     - 1.08
     - 79.3
   * - ss, passives bcs
     - -10
     - 1.08
     - 80.8
   * - ff, passives bcs
     - 90
     - 1.08
     - 85.2
   * - tt, passives wcs
     - 27
     - 1.2
     - 80.1
   * - tt, passives bcs
     - 27
     - 1.2
     - 79.2

The other rows after the change, from `signoff sim signoff/waver_trim.toml BENCH --corner C --samples 0` on the schematic, are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VREF, code 4 (V)
     - 0.5479
     - 0.5468
     - 0.5478
   * - supply current (uA)
     - 3.66
     - 2.39
     - 6.64
   * - drain of MN2 at 90 C (mV)
     - 194
     - 166
     - 229
   * - line regulation, code 4 and code 7 (ppm/V)
     - 327 and 25
     - 342 and 34
     - 392 and 110
   * - settling at -10 and 90 C, 1.08 V (us)
     - 24.5 and 51.6
     - 44.6 and 52.9
     - 33.0 and 51.0
   * - TC after the two-temperature trim (ppm/C)
     - 7.8
     - 18.1
     - 6.7
   * - PSRR at 100 kHz (dB)
     - 41.2
     - 39.0
     - 42.5

The stretch PSRR row misses 40 dB at slow with and without this change (39.1 dB from the same psrr run on the previous wt_ptat). The startup bench at slow over 40 mismatch samples started every sample, with VREF from 0.5396 to 0.5525 V and settling at -10 C from 44.0 to 46.9 us.

A transient deck written for the purpose put a 10 nA step into x1 at tt. The overshoot of x1 fell from 33.6 % in the first core to 0.1 %.

The own row stability_margin holds the margin to 60 degrees at every corner. It stands in the pending list until the bench has run on the extracted core.
