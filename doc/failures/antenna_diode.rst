Antenna diode
=============

The switch gates of wt_tca carry a kit antenna diode each, because their code lines reach them through long upper metal (antenna ratio up to 846 against 200 without them). The first choice was the dantenna, an N+ diode in the substrate from vss to the code line.

Failure
-------

With the fifteen dantenna diodes in the netlist, the DC sweep of the supply from 0 V stopped at 0.08 V at tt, 27 C and at 0 V at -10 C, and operating points and transients failed at code changes with timestep too small. Without them the same decks ran.

Cause
-----

The dantenna model adds its area diode's breakdown current (bv 11.64 V, ibv 0.35 uA, nbv 48.9) over the whole reverse branch from about 3 UT of reverse bias on, so its current steps from 1e-19 A to about 2e-11 A there. A one-diode sweep gives 0 A at 0 V and 38 pA at 0.1 V of reverse bias. A current step with no slope stops Newton's method whenever a code line passes that point, at power-up and at every code change.

Fix
---

The antenna diodes are dpantenna, P+ diodes in the NWell from the code line to vdd. The kit's antenna deck counts any diode of more than 0.16 um² on a net as protection, and the dpantenna's breakdown terms give a step below 1e-23 A. The layout places each dpantenna over the PMOS gate of its switch pair, joined on Metal1, and ``make antenna`` passes with no violation, while the copy of the layout script without the diodes (tests/faults/antenna_diodes_missing.patch) is flagged on all fifteen code lines.
