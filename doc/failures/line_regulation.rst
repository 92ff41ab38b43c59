Line regulation of the first core
=================================

The first whole circuit gave 5200 ppm/V at the typical corner, code 4, against a limit of 1500 ppm/V, and 40,000 ppm/V at the fast corner.

Cascode DIBL
------------

I1 rose 0.28 % from 1.08 to 1.32 V. The PMOS diode node pg follows the supply, and the single NMOS cascode on MN2 (8u/2u) let 5 mV of it through to MN2's drain. MN2 has about 32 mV/V of DIBL in weak inversion at 2 um, and a longer MN2 helps little (21 mV/V at 10 um). A 10 um cascode still passed 3.5 mV. A second cascode unit on MN2, biased from nc2 two long diodes above vss, now holds MN2's drain within 0.02 mV over the supply range. A bias taken from the MN1 cascode drain instead gave the circuit a second stable state in the 10 mV supply sweep, with VREF at 0.22 V.

Start-up leakage
----------------

At the fast corner VREF rose exponentially with the supply. The node that turns on the NMOS injector was held low by four long NMOS with gates at VDD, and their gate tunnelling current kept it at 80 to 165 mV, so the injector put 11 nA into pg. That node is now driven from sn by an inverter whose NMOS is fully on in a running core, so it sits at 34 uV at fast, 90 C, 1.32 V, and the off injector carries 0.39 nA there.

Results
-------

The line bench (lr_ppm_per_v, code 4 and code 7, 27 C), run by ``make`` at the typical corner, gives 304 and 28 ppm/V, and the whole sign-off run gives at most 409 ppm/V, at fast.
