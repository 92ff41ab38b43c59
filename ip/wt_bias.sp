.subckt wt_bias vdd vss pg ng pc nc nc2

* i1/4 into the nc diode
* four pmos units in series carry a quarter of the one-unit mirror current
xmpb_1 a1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpb_2 a2 pg a1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpb_3 a3 pg a2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpb_4 nc2 pg a3 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* nc2 diode, two wide units in weak inversion
* their gate voltage falls with temperature as the one of mn2cc does, so pg - n2c keeps 4.7 ut
* at slow, 90 C, 1.08 V. a single 1u/10u unit here left mn2cc in triode at 90 C and gave 4900 ppm/V
xmnd2_1 nc2 nc2 nc vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnd2_2 nc2 nc2 nc vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* nc diode, ten 1u/10u units in series
* ten units hold mn2 at 4.7 ut or more from -10 to 90 C, and the x1 - d1 margin of the mn1 cascode at 5.4 ut
xmnd_1 nc nc nd_1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_2 nd_1 nc nd_2 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_3 nd_2 nc nd_3 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_4 nd_3 nc nd_4 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_5 nd_4 nc nd_5 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_6 nd_5 nc nd_6 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_7 nd_6 nc nd_7 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_8 nd_7 nc nd_8 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_9 nd_8 nc nd_9 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnd_10 nd_9 nc vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* i1/4 out of the pc diode
* one nmos unit on ng is a quarter of mn1
xmnb pc ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* pc diode, four 1u/8.75u units in series
* 35 um in all leaves about 200 mV across each mirror unit under its cascode at 1.2 V
xmpd_1 pc pc pd_1 vdd sg13_lv_pmos w=1u l=8.75u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpd_2 pd_1 pc pd_2 vdd sg13_lv_pmos w=1u l=8.75u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpd_3 pd_2 pc pd_3 vdd sg13_lv_pmos w=1u l=8.75u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpd_4 pd_3 pc vdd vdd sg13_lv_pmos w=1u l=8.75u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

.ends wt_bias
