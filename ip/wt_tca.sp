* typed out by ip/wt_tca.py, 7 add and 8 subtract units of I1/64

.subckt wt_tca vdd vss pc ng nc vref add_n0 add_n1 add_n2 add_n3 add_n4 add_n5 add_n6 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7

* feed from ng, a quarter of mn1 at mn1's own drain voltage
* the cascode is a quarter of mn1's, so at the same current density it leaves the feed where mn1 sits
xmfn fn ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfnc pt nc fn vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pt diode, 4 pmos units in parallel
xmpt_1 pt pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpt_2 pt pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpt_3 pt pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpt_4 pt pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feed from pt into the nt diode, the same units under a cascode on pc
* the cascode runs at the core cascodes' current density, so the feed keeps the core mirror's drain room
xmfp_1 fp pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfp_2 fp pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfp_3 fp pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfp_4 fp pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfpc nt pc fp vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nt diode, 4 nmos units in parallel
* a unit this narrow runs twenty times mn1's current density, which keeps the diode above 5 ut at fast, 90 C
xmnt_1 nt nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnt_2 nt nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnt_3 nt nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnt_4 nt nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* add unit 0
* 4 pmos units in series, cascoded on pc because vdd - vref follows the supply
xmpa0_4 mpa0_3 pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa0_3 mpa0_2 pt mpa0_3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa0_2 mpa0_1 pt mpa0_2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa0_1 ca0 pt mpa0_1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa0c aout0 pc ca0 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa0 vref add_n0 aout0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmda0 adump add_n0 aout0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* antenna diode of the code line, in the nwell beside the switch gates
* dpantenna rather than dantenna, whose model steps by 22 pA at 3 ut of reverse bias in ngspice
* and stops every dc sweep (design failure note Antenna diode)
xdaa0 add_n0 vdd dpantenna w=0.78u l=0.78u

* add unit 1
xmpa1_4 mpa1_3 pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa1_3 mpa1_2 pt mpa1_3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa1_2 mpa1_1 pt mpa1_2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa1_1 ca1 pt mpa1_1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa1c aout1 pc ca1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa1 vref add_n1 aout1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmda1 adump add_n1 aout1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdaa1 add_n1 vdd dpantenna w=0.78u l=0.78u

* add unit 2
xmpa2_4 mpa2_3 pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa2_3 mpa2_2 pt mpa2_3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa2_2 mpa2_1 pt mpa2_2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa2_1 ca2 pt mpa2_1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa2c aout2 pc ca2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa2 vref add_n2 aout2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmda2 adump add_n2 aout2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdaa2 add_n2 vdd dpantenna w=0.78u l=0.78u

* add unit 3
xmpa3_4 mpa3_3 pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa3_3 mpa3_2 pt mpa3_3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa3_2 mpa3_1 pt mpa3_2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa3_1 ca3 pt mpa3_1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa3c aout3 pc ca3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa3 vref add_n3 aout3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmda3 adump add_n3 aout3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdaa3 add_n3 vdd dpantenna w=0.78u l=0.78u

* add unit 4
xmpa4_4 mpa4_3 pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa4_3 mpa4_2 pt mpa4_3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa4_2 mpa4_1 pt mpa4_2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa4_1 ca4 pt mpa4_1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa4c aout4 pc ca4 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa4 vref add_n4 aout4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmda4 adump add_n4 aout4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdaa4 add_n4 vdd dpantenna w=0.78u l=0.78u

* add unit 5
xmpa5_4 mpa5_3 pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa5_3 mpa5_2 pt mpa5_3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa5_2 mpa5_1 pt mpa5_2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa5_1 ca5 pt mpa5_1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa5c aout5 pc ca5 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa5 vref add_n5 aout5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmda5 adump add_n5 aout5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdaa5 add_n5 vdd dpantenna w=0.78u l=0.78u

* add unit 6
xmpa6_4 mpa6_3 pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa6_3 mpa6_2 pt mpa6_3 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa6_2 mpa6_1 pt mpa6_2 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa6_1 ca6 pt mpa6_1 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa6c aout6 pc ca6 vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa6 vref add_n6 aout6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmda6 adump add_n6 aout6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdaa6 add_n6 vdd dpantenna w=0.78u l=0.78u

* subtract unit 0
* 4 nmos units in series, no cascode because the drain sits at vref or sdump
xmns0_1 sout0 nt mns0_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns0_2 mns0_1 nt mns0_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns0_3 mns0_2 nt mns0_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns0_4 mns0_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss0 vref sub0 sout0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds0 sdump sub0 sout0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas0 sub0 vdd dpantenna w=0.78u l=0.78u

* subtract unit 1
xmns1_1 sout1 nt mns1_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns1_2 mns1_1 nt mns1_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns1_3 mns1_2 nt mns1_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns1_4 mns1_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss1 vref sub1 sout1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds1 sdump sub1 sout1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas1 sub1 vdd dpantenna w=0.78u l=0.78u

* subtract unit 2
xmns2_1 sout2 nt mns2_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns2_2 mns2_1 nt mns2_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns2_3 mns2_2 nt mns2_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns2_4 mns2_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss2 vref sub2 sout2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds2 sdump sub2 sout2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas2 sub2 vdd dpantenna w=0.78u l=0.78u

* subtract unit 3
xmns3_1 sout3 nt mns3_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns3_2 mns3_1 nt mns3_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns3_3 mns3_2 nt mns3_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns3_4 mns3_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss3 vref sub3 sout3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds3 sdump sub3 sout3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas3 sub3 vdd dpantenna w=0.78u l=0.78u

* subtract unit 4
xmns4_1 sout4 nt mns4_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns4_2 mns4_1 nt mns4_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns4_3 mns4_2 nt mns4_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns4_4 mns4_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss4 vref sub4 sout4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds4 sdump sub4 sout4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas4 sub4 vdd dpantenna w=0.78u l=0.78u

* subtract unit 5
xmns5_1 sout5 nt mns5_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns5_2 mns5_1 nt mns5_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns5_3 mns5_2 nt mns5_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns5_4 mns5_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss5 vref sub5 sout5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds5 sdump sub5 sout5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas5 sub5 vdd dpantenna w=0.78u l=0.78u

* subtract unit 6
xmns6_1 sout6 nt mns6_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns6_2 mns6_1 nt mns6_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns6_3 mns6_2 nt mns6_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns6_4 mns6_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss6 vref sub6 sout6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds6 sdump sub6 sout6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas6 sub6 vdd dpantenna w=0.78u l=0.78u

* subtract unit 7
xmns7_1 sout7 nt mns7_1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns7_2 mns7_1 nt mns7_2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns7_3 mns7_2 nt mns7_3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns7_4 mns7_3 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss7 vref sub7 sout7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmds7 sdump sub7 sout7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdas7 sub7 vdd dpantenna w=0.78u l=0.78u

* add dump node
* one pmos unit sources four steps into adump, and the off add units dump theirs there too
* a pmos replica with its gate at vss takes all of it, so adump sits a pmos threshold above vss,
* 50 to 150 mV under vref at tt and fast (op bench adump_mv), which is what the code-change kick sees
xmqa adump pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmra vss vss adump vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* subtract dump node
* three pmos units source twelve steps, of which the off subtract units draw up to eight
* the rest flows through a pmos replica with its gate at vss, so sdump sits a pmos threshold above vss,
* 80 to 200 mV under vref at tt and fast (op bench sdump_mv)
xmqs_1 sdump pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqs_2 sdump pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqs_3 sdump pt vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs vss vss sdump vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends wt_tca
