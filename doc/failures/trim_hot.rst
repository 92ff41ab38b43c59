Trim bench at slow, 90 C
========================

In the clean-clone runs of the second version, two of the 40 mismatch samples at slow, 1.08 V (seeds 22 and 38) failed the trim bench's temperature sweep from 90 C down, a degree or two below 90 C, for most codes. The other 38 samples met every trim row (TC after trim 5.93 to 10.12 ppm/C, pick loss at most 1.57 ppm/C).

A copy of sample 22's deck at code 0, started from its supply sweep at 90 C (VREF 0.5326 V) and swept in 0.25 C steps, showed VREF at 0.3771 V at 89.75 C before the sweep stopped. The circuit of that sample has a second operating point next to the working one near 90 C, so the supply sweep at 90 C and the sweep down from it land on different branches. A sweep from -10 C up converged for the first codes of that sample, but its supply sweep at -10 C took minutes a code.

This is not resolved. The trim bench no longer tries the sweep from -10 C up, so such a sample fails in minutes instead of holding the CI run for an hour, and the slow trim rows stand in the pending list with these figures. The cause of the second operating point (the start-up's release, or the margin of the second MN2 cascode at slow, 90 C, 4.7 UT in the nominal sample) has still to be found with the start-up bench at 90 C on these seeds.
