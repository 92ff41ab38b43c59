.subckt wt_tca vdd vss pg pc ng nc vref add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3

* add unit 0
* 16 pmos units in series give i1/16, the step
xmpa0_1 a0_1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_2 a0_2 pg a0_1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_3 a0_3 pg a0_2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_4 a0_4 pg a0_3 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_5 a0_5 pg a0_4 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_6 a0_6 pg a0_5 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_7 a0_7 pg a0_6 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_8 a0_8 pg a0_7 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_9 a0_9 pg a0_8 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_10 a0_10 pg a0_9 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_11 a0_11 pg a0_10 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_12 a0_12 pg a0_11 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_13 a0_13 pg a0_12 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_14 a0_14 pg a0_13 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_15 a0_15 pg a0_14 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0_16 a0_16 pg a0_15 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa0c aout0 pc a0_16 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* minimum switches and dumps, because their channel and overlap charge reaches vref at each code change
xmsa0 vref add_n0 aout0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmda0 adump add_n0 aout0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* add unit 1
xmpa1_1 a1_1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_2 a1_2 pg a1_1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_3 a1_3 pg a1_2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_4 a1_4 pg a1_3 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_5 a1_5 pg a1_4 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_6 a1_6 pg a1_5 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_7 a1_7 pg a1_6 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_8 a1_8 pg a1_7 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_9 a1_9 pg a1_8 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_10 a1_10 pg a1_9 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_11 a1_11 pg a1_10 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_12 a1_12 pg a1_11 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_13 a1_13 pg a1_12 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_14 a1_14 pg a1_13 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_15 a1_15 pg a1_14 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1_16 a1_16 pg a1_15 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa1c aout1 pc a1_16 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmsa1 vref add_n1 aout1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmda1 adump add_n1 aout1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* add unit 2
xmpa2_1 a2_1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_2 a2_2 pg a2_1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_3 a2_3 pg a2_2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_4 a2_4 pg a2_3 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_5 a2_5 pg a2_4 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_6 a2_6 pg a2_5 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_7 a2_7 pg a2_6 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_8 a2_8 pg a2_7 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_9 a2_9 pg a2_8 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_10 a2_10 pg a2_9 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_11 a2_11 pg a2_10 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_12 a2_12 pg a2_11 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_13 a2_13 pg a2_12 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_14 a2_14 pg a2_13 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_15 a2_15 pg a2_14 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2_16 a2_16 pg a2_15 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpa2c aout2 pc a2_16 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmsa2 vref add_n2 aout2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmda2 adump add_n2 aout2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* subtract unit 0
* one nmos unit on ng carries i1/4, so 4 in series give i1/16
xmnb0_1 b0_1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb0_2 b0_2 ng b0_1 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb0_3 b0_3 ng b0_2 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb0_4 bout0 ng b0_3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmss0 vref sub0 bout0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmds0 sdump sub0 bout0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* subtract unit 1
xmnb1_1 b1_1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb1_2 b1_2 ng b1_1 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb1_3 b1_3 ng b1_2 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb1_4 bout1 ng b1_3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmss1 vref sub1 bout1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmds1 sdump sub1 bout1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* subtract unit 2
xmnb2_1 b2_1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb2_2 b2_2 ng b2_1 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb2_3 b2_3 ng b2_2 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb2_4 bout2 ng b2_3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmss2 vref sub2 bout2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmds2 sdump sub2 bout2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* subtract unit 3
xmnb3_1 b3_1 ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb3_2 b3_2 ng b3_1 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb3_3 b3_3 ng b3_2 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb3_4 bout3 ng b3_3 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmss3 vref sub3 bout3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmds3 sdump sub3 bout3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* add dump node
* adump sits a replica's vgs below vdd, so a dump with its gate high always carries its step, also at
* 1.08 V, slow, -10 C. two dumps in series make the replica weaker than a dump and keep adump below the
* edge of the add cascodes at 1.32 V, fast, where a cascode in triode would kick pc and vref.
xmra_1 vdd vdd ra vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmra_2 ra vdd adump vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
* i1 out of adump, so the replica carries 13 to 16 steps
xmka_1 ka ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmka_2 ka ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmka_3 ka ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmka_4 ka ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* the cascode keeps adump, which follows vdd, off ng
xmkac adump nc ka vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* subtract dump node
* i1/2 into a replica of the pmos dumps with its gate at vss, so sdump (0.42 to 0.58 V) sits where
* a dump with its gate low carries four or more steps. the source has no cascode, because with one the
* operating point at code 7 did not converge from scratch at typical, -10 C.
xmqs_1 qs_1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmqs_2 sdump pg qs_1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmrs vss vss sdump vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

.ends wt_tca
