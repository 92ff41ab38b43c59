.subckt wt_startup vdd vss pg ng

* sense, a pmos unit copy of i1 against a weak sink
* pmos because its leakage at zero gate drive stays under 1 nA at fast, 90 C, while an nmos unit
* leaks about 100 nA there and would turn the injectors off in a dead core
xmps sn pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* four long devices in series sink about 100 nA, a quarter of i1 at slow, -10 C
xmns_1 sn vdd k1 vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_2 k1 vdd k2 vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_3 k2 vdd k3 vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_4 k3 vdd vss vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u

* part n, pulls ng up while sn is low
xmpin ng sn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* part p, pulls pg down while sn is low
* an nmos unit copy of i1/4 holds sp low once the core runs
* while the core is dead, sn turns xmpi fully on, which outruns the 100 nA that this copy leaks
* at fast, 90 C
xmpi sp sn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmnsp sp ng vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* two long devices in series keep the off injector under 0.1 % of i1 at fast, 90 C
xmnip_1 pg sp h1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmnip_2 h1 sp vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

.ends wt_startup
