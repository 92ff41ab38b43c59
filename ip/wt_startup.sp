.subckt wt_startup vdd vss pg ng

* sense, a pmos unit copy of i1 against a weak sink
* pmos because its leakage at zero gate drive stays under 1 nA at fast, 90 C, while an nmos unit
* leaks about 100 nA there and would turn the injectors off in a dead core
xmps sn pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* twenty 0.15u/10u units in series sink about 100 nA, a third of i1 at slow, -10 C
xmns_1 sn vdd k1 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_2 k1 vdd k2 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_3 k2 vdd k3 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_4 k3 vdd k4 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_5 k4 vdd k5 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_6 k5 vdd k6 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_7 k6 vdd k7 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_8 k7 vdd k8 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_9 k8 vdd k9 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_10 k9 vdd k10 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_11 k10 vdd k11 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_12 k11 vdd k12 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_13 k12 vdd k13 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_14 k13 vdd k14 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_15 k14 vdd k15 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_16 k15 vdd k16 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_17 k16 vdd k17 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_18 k17 vdd k18 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_19 k18 vdd k19 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_20 k19 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u

* sn's rise slowed, so that the core takes over before the injectors let go. released at once,
* vref fell 54 mV below its peak at tt, -10 C. 0.7 pF holds the fall under 3.5 mV at every corner,
* end of the temperature range and supply; 0.8 to 1.4 pF fall 5 to 28 mV at slow or fast, -10 C,
* and 1.8 pF and more hold the pg injector on into overshoot
xcsn sn vss cap_cmim w=22u l=22u

* part n, pulls ng up while sn is low
* 1u/8u, weak, so that ng is not driven past its running value while sn is held low
xmpin ng sn vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* part p, pulls pg down while sn is low
* sp is sn inverted rather than held by an nmos copy on ng, because the ng injector lifts ng
* and such a copy then holds sp near 0.3 V, which leaves this injector weak
xmpi sp sn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmni sp sn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* ten 0.75u/10u units in series, a long off device that leaks well under 0.1 % of i1 at fast, 90 C
* the channel charge that returns to pg as sp falls kicks the core. with sixteen times this gate area
* vref overshot its final value by 13 % at slow, -10 C and by 26 % with res wcs at -10 C
xmnip_1 pg sp h1 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_2 h1 sp h2 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_3 h2 sp h3 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_4 h3 sp h4 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_5 h4 sp h5 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_6 h5 sp h6 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_7 h6 sp h7 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_8 h7 sp h8 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_9 h8 sp h9 vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u
xmnip_10 h9 sp vss vss sg13_lv_nmos w=0.75u l=10u ng=1 as=0.26p ad=0.26p ps=2.2u pd=2.2u

* wiring estimates, not devices
* about 25 um of Metal1 each at 0.08 fF/um
cw_sn sn vss 2f
cw_sp sp vss 2f

.ends wt_startup
