* two MOS gates and three capacitors on pg, one capacitor and a drain elsewhere
.subckt small vdd vss pg ng
X0 p1 pg vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=10u pre_layout=0
X1 ng pg vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X2 pg ng vss vss sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X3 xtca_pt xtca_pt vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
C0 pg vss 100f
C1 ng pg 2.5e-14
Cw7 net_3 pg 0.005p
C2 ng vss 1p
C3 pg pg 1p
.ends small
