Supply rejection at 100 kHz
===========================

The stretch row asks for 40 dB of PSRR at 100 kHz into 2 pF. The first schematic gave 41.3 dB at slow. With the wiring estimates on the nets between blocks it gave 39.3 dB at slow, 41.6 dB at tt and 42.9 dB at fast (psrr bench, ``signoff sim`` on the schematic before the core was drawn), and the extracted core gave 35.9 dB at tt.

Cause
-----

At 100 kHz pg must follow the supply for the PMOS mirror to hold its current. Every capacitance from pg and from the nodes of the add chains to vss makes them lag the supply, and the current error reaches vref through R1 and R2. Removing only the 16 fF wiring estimate on pg brought slow back to 41.6 dB. On the drawn core the capacitance is spread over pg and the add-chain nodes, and no single net carries it. Keeping the pc, pg and vdd trunks apart from the other nets and putting NWell under the trunks in the PMOS region raised the extracted core from 33.7 to 35.5 dB at tt.

What was tried
--------------

A cap_cmim of 0.15 or 0.6 pF from vdd to pg raised slow by 0.05 and 0.2 dB only. The compensation capacitor of the follower loop goes to vss, because the same capacitor to vdd gave 16.9 dB at slow (see Stability of the follower loop). The row is a stretch row and stays in the pending list with its figures.

The 1.35 pF output capacitor that came with the code-change kick (see Code change with rst_n high) lowers the output pole and raised the extracted core to 36.5 dB at tt, 35.2 dB at slow and 38.2 dB at fast, in the clean-clone CI run recorded in CPU time.
