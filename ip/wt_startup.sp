.subckt wt_startup vdd vss pg ng

* sense, a pmos unit copy of i1 against a weak sink
* pmos because its leakage at zero gate drive stays under 1 nA at fast, 90 C, while an nmos unit
* leaks about 100 nA there and would turn the injectors off in a dead core
xmps sn pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* four long devices in series sink about 100 nA, a third of i1 at slow, -10 C
xmns_1 sn vdd k1 vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_2 k1 vdd k2 vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_3 k2 vdd k3 vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u
xmns_4 k3 vdd vss vss sg13_lv_nmos w=0.15u l=50u ng=1 as=0.05p ad=0.05p ps=0.8u pd=0.8u

* part n, pulls ng up while sn is low
xmpin ng sn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* part p, pulls pg down while sn is low
* sp is sn inverted rather than held by an nmos copy on ng, because the ng injector lifts ng
* and such a copy then holds sp near 0.3 V, which leaves this injector weak
xmpi sp sn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmni sp sn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* two devices in series keep the off injector near 0.4 nA, 0.05 % of i1, at fast, 90 C, 1.32 V
* 3u/200u, because the channel charge returned to pg as sp falls moves pg about 65 mV towards its
* running value and shortens settling. at 1.5 times this area the kick overshoots
xmnip_1 pg sp h1 vss sg13_lv_nmos w=3u l=200u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
xmnip_2 h1 sp vss vss sg13_lv_nmos w=3u l=200u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u

* wiring estimates, not devices
* about 25 um of Metal1 each at 0.08 fF/um
cw_sn sn vss 2f
cw_sp sp vss 2f
cw_h1 h1 vss 2f

.ends wt_startup
