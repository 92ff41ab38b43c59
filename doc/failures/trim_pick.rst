Pick loss at tt
===============

The clean-clone run of ecf6d4b missed the own row trim_pick_loss_typ in one of 40 samples: 2.057 ppm/C at tt, sample 17, against 2 ppm/C. ``signoff sim signoff/waver_trim.toml trim --corner tt --samples 18`` on the same commit gave the same figure, and its records show why:

.. list-table::
   :header-rows: 1

   * - code
     - VREF(90 C) - VREF(-10 C)
     - box TC
   * - 7
     - -0.269 mV
     - 8.37 ppm/C
   * - 8
     - +0.269 mV
     - 6.31 ppm/C

The two codes tie in the published pick, the smallest difference between the two readings, and the pick kept code 7. Their box TCs differ because the curve left after an ideal slope trim is not symmetric: on the nominal tt curve it peaks at 20 C, below the middle of -10 to 90 C, so a tilt that raises the hot end widens the box less than one that lowers it by as much.

Fix
---

The pick now keeps the code whose difference is nearest +0.09 mV (measure/trimpick.py, TRIM_TARGET_V). The target comes from the nominal tt curve alone: with its 0.52 mV a code in the difference, two neighbouring codes tie in box TC where the higher one reads 0.35 mV and the lower one -0.17 mV, and the middle between them, 0.09 mV, is the target. The records of the 36 samples of the run above (18 at 1.2 V and 18 at 1.08 V) were picked again with targets of 0.05 and 0.1 mV: the largest pick loss was 0.12 and 0 ppm/C, against 2.06 ppm/C with no target. Those samples were not held out, since they are the ones the rows judge, and 0.09 mV itself was not tried on them; the clean-clone run gives its figures, and the target also moves the reading-error figures of the datasheet.

In the clean-clone run of 5f2b8c4, with the target, the largest pick loss was 0.30 ppm/C over the 40 samples at slow, 1.08 V (sample 14) and 0.15 ppm/C over the 40 at tt.
