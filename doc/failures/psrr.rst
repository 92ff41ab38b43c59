Supply rejection at 100 kHz
===========================

The stretch row asks for 40 dB of PSRR at 100 kHz into 2 pF. The first schematic gave 41.3 dB at slow. With the wiring estimates on the nets between blocks it gave 39.3 dB at slow, 41.6 dB at tt and 42.9 dB at fast (psrr bench, ``signoff sim`` on the schematic before the core was drawn), and the extracted core gave 35.9 dB at tt.

Cause
-----

At 100 kHz pg must follow the supply for the PMOS mirror to hold its current. Every capacitance from pg and from the nodes of the add chains to vss makes them lag the supply, and the current error reaches vref through R1 and R2. Removing only the 16 fF wiring estimate on pg brought slow back to 41.6 dB. On the drawn core the capacitance is spread over pg and the add-chain nodes, and no single net carries it. Keeping the pc, pg and vdd trunks apart from the other nets and putting NWell under the trunks in the PMOS region raised the extracted core from 33.7 to 35.5 dB at tt.

Attempts
--------

Each attempt was run with the psrr bench on the extracted core unless noted.

1. The pc, pg and vdd trunks kept apart from the other nets, with NWell under the trunks in the PMOS region. tt rose from 33.7 to 35.5 dB.
2. A cap_cmim of 0.15 or 0.6 pF from vdd to pg, so that pg follows the supply. slow rose by 0.05 and 0.2 dB only.
3. The compensation capacitor of the follower loop to vdd in place of vss. slow fell to 16.9 dB (see Stability of the follower loop), so it goes to vss.
4. The 1.35 pF output capacitor that came with the code-change kick (see Code change with rst_n high), which lowers the output pole. The extracted core gave 36.5 dB at tt, 35.2 dB at slow and 38.2 dB at fast, in the clean-clone CI run recorded in CPU time.

The row is a stretch row and stays in the pending list with these figures. Reaching 40 dB at slow needs about 5 dB more, which none of these attempts came near.

Second version
--------------

The trim branch takes the 48 add-chain gates off pg, which the review of the drawn core had taken for the cause of the loss. On the schematic the supply rejection fell instead, from 42.2 dB (first version, tt) to 35.9 dB at tt, 34.2 dB at slow and 36.7 dB at fast. With the second version's core and an empty wt_tca it is 35.9 dB at tt, so the trim units are not the cause. The first version's gates tied pg to the supply through their gate capacitance (about 25 pF), which kept the PMOS mirror's gate drive still at 100 kHz. The extracted core gives 32.1 dB at tt.

Attempts on the schematic at tt (psrr bench):

5. A MIM capacitor of about 2 pF from pg to vdd: 37.0 dB. Start-up at tt still settled in 31 us.
6. The same and 2 pF from pc to vdd: 37.7 dB.
7. 2 pF from pc to vdd alone: 36.5 dB.

None of them reaches 40 dB, and a 25 pF capacitor would cost about 0.02 mm² and the start-up time, so none was kept. The stretch row stays in the pending list.

In the clean-clone run of 5f2b8c4, after the start-up was given 0.7 pF on sn, the extracted core gives 29.1 dB at slow, 30.8 dB at tt and 32.7 dB at fast, against 30.1, 31.5 and 33.0 dB in the run of 21bf739. Which change of the start-up or of the benches moved it by about 1 dB was not traced.
