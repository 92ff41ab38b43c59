Model bench compliance sweep at slow, -10 C
===========================================

The model bench measures the compliance of the trim units on two copies of wt_ptat, wt_bias and wt_startup at 1.32 V, each feeding wt_tca into a node swept from 1.32 down to 0.1 V. In the clean-clone run of 67d8653 this deck at slow, -10 C started at 1.32 V from scratch. With the first option set (gmin stepping off) source stepping failed at the first point and ngspice fell back to a transient operating point, which the log check fails. With the second set (gmin stepping on) all 62 points of the sweep fell back to a transient operating point, in 18 minutes of one process, and the third set (500 Newton iterations a point) ran through in 44 s. The bench's other block decks at slow and the same deck at tt and fast took under 20 s each. The model bench at slow was the last bench of that run to finish.

Fix
---

The deck now reaches its first point as the other benches do, from 0 V: one DC sweep of vramp brings the supply up with the node at the supply, then lowers the node in the 20 mV steps of the tables (benches/model.py, COMPLIANCE). With the supply also in 20 mV steps the ramp fell back to a transient operating point near 0.06 V at slow, -10 C; with 5 mV steps it ran through in 8 s. At tt the unit currents of the new deck are within 25 pA (0.06 %) of those of the old one at every point. ``signoff sim signoff/waver_trim.toml model --corner slow --samples 0`` then ran every compliance deck with the first option set in 4 to 7 s and gave model_agree 0.077 mV and model_low_supply 3.725 mV, in 396 s of wall time for the whole bench.
