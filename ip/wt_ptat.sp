.subckt wt_ptat vdd vss pg pc ng nc nc2

* mn1, four nmos units, diode-connected through mf
* four units run at i1/4 each, where gm/id is within 3 % of its weak-inversion value at typical, and give 64 um2 for matching
xmn1_1 d1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn1_2 d1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn1_3 d1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn1_4 d1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* mn2, 32 units over r3 for n = 8
xmn2_1 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_2 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_3 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_4 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_5 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_6 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_7 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_8 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_9 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_10 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_11 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_12 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_13 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_14 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_15 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_16 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_17 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_18 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_19 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_20 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_21 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_22 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_23 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_24 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_25 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_26 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_27 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_28 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_29 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_30 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_31 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn2_32 n2 ng s3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* mn1 and mn2 cascodes, equal at i1, so mn1 sits vr3 above mn2
* 10 um long, because at 2 um their dibl passes the supply on to mn2 as 11000 ppm/V of i1
* nc holds mn2 above 4 ut at 90 C
xmn1c x1 nc d1 vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmn2c n2c nc n2 vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* second cascode on mn2
* pg follows the supply, and the dibl of one cascode still moved mn2 by 15 mV/V, which is
* 8000 ppm/V of i1, so a unit on nc2 holds the drain of mn2c
* a plain unit, because its own dibl only moves the drain of mn2c
xmn2cc pg nc2 n2c vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* level-shifted diode connection of mn1
* mn1 alone in weak inversion has a vgs of only 80 to 155 mV, too little drain for the cascode and
* under 4 ut at 90 C, so a follower from x1 drives ng and lets the cascode set the drain of mn1
* the long follower drops about 0.35 V at a quarter of i1, set by the unit diode below ng
xmf vdd x1 ng vss sg13_lv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* two unit diodes below ng run the follower at i1/2, whose larger gate drive lifts x1 and keeps
* the mn1 cascode 5.4 ut from its edge at 90 C
xmfs_1 ng ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmfs_2 ng ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* pmos mirror 1:1 with low-voltage cascodes
* unit 8u/10u is 80 um2 for matching and runs in moderate inversion at i1
xmp1 p1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp1c x1 pc p1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp2 p2 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp2c pg pc p2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* r3, eight 10 um segments of rhigh, about 119 kohm
xr3_1 s3 r3_1 vss rhigh w=1u l=10u
xr3_2 r3_1 r3_2 vss rhigh w=1u l=10u
xr3_3 r3_2 r3_3 vss rhigh w=1u l=10u
xr3_4 r3_3 r3_4 vss rhigh w=1u l=10u
xr3_5 r3_4 r3_5 vss rhigh w=1u l=10u
xr3_6 r3_5 r3_6 vss rhigh w=1u l=10u
xr3_7 r3_6 r3_7 vss rhigh w=1u l=10u
xr3_8 r3_7 vss vss rhigh w=1u l=10u

.ends wt_ptat
