.subckt wt_bias vdd vss pg ng pc nc nc2

* i1/4 into the nc diode
* four pmos units in series carry a quarter of the one-unit mirror current
xmpb_1 a1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpb_2 a2 pg a1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpb_3 a3 pg a2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpb_4 nc2 pg a3 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* two long diodes in series
* nc puts mn2 at 129 mV of drain at typical, 27 C and at least 166 mV at 90 C, and nc2 about 230 mV across mn2c
xmnd2 nc2 nc2 nc vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd nc nc vss vss sg13_lv_nmos w=1u l=120u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* i1/4 out of the pc diode
* one nmos unit on ng is a quarter of mn1
xmnb pc ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* long diode leaves about 200 mV across each mirror unit under its cascode at 1.2 V
xmpd pc pc vdd vdd sg13_lv_pmos w=1u l=35u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

.ends wt_bias
