PTAT curvature from the drain of MN1
====================================

The first wt_ptat had MN1 as a plain diode of four NMOS units and a single cascode on MN2. The core swept over temperature at the typical corner bent upwards, and no choice of R1 and R2 brought the box TC under 64 ppm/C, against 50 ppm/C after trim.

Cause
-----

In weak inversion MN1's gate, and so its drain, sits at 155 mV at -10 C and 80 mV at 90 C, which is under 4 UT at the hot end. Its current then loses the factor 1 - exp(-VDS/UT), while MN2 under its cascode gained drain with temperature. VR3 rose 28 % faster than VT·ln(8) between the two halves of the range, and I1 with it. A cascode on MN1 could not fit, because a plain diode leaves it no room.

Fix
---

A long NMOS follower from the cascode drain x1 drives ng, fed by a unit diode at a quarter of I1, so MN1 is diode-connected through a level shift. MN1 and MN2 now sit under equal cascodes on nc, MN1 one VR3 above MN2 (184 mV and 129 mV at typical, op bench). The nonlinearity of VR3 fell to about 5 %, and the untrimmed core alone (without wt_tca and the start-up, in a DC temperature sweep at the nominal supply of each corner) stayed within 0.7 mV from -10 to 90 C at typical, slow and fast.
