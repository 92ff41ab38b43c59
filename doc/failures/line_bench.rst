Line bench at slow, -10 C
=========================

After the start-up was given its 0.7 pF on sn (design failure note Start-up), the line bench of a clean-clone run of ecf6d4b gave no value at slow, -10 C: its deck held the three parts (codes 0, 8 and 15) on one supply, and the DC sweep of that supply from 0 V failed at 0.03 V, with gmin stepping, source stepping and the transient operating point failing in turn ("trouble with xdut8.xcore.xctat_xq1", the CTAT bipolar of the code-8 part).

Cause
-----

The step was not the cause: copies of that run's deck with steps of 2.5, 4, 5, 6 and 10 mV all failed at the first points above 0 V. Copies that kept one part each (the other two parts and their loads taken out) swept from 0 to 1.32 V in about 6 s each, all three of them. The parts share nothing but the supply, so the failure comes from solving them together: at a few tens of millivolts every node is set by leakage currents of femtoamperes, and the three parts together did not converge where each alone does. Which step of the solver fails in the joint solution was not traced further.

Fix
---

The line bench (benches/line.py) now sweeps each code as a part of its own in an ngspice process of its own, with a finer step where the first fails. A copy of the old deck with three supplies, swept one after the other in one process, also ran through, in 49 s against about 19 s for the three processes. ``signoff sim signoff/waver_trim.toml line --corner slow --samples 0`` on the extracted core then gave every value at -10, 27 and 90 C (at most 844 ppm/V, code 15, 90 C) in 29 s of wall time and 61 s of CPU.
