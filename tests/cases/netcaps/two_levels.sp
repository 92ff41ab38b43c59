.subckt top vdd vss out
xinner vdd vss g out inner
xmload out g vdd vdd sg13_lv_pmos w=1u l=1u
cw_g g vss 2f
.ends top

.subckt inner vdd vss gate d
xm1 d gate vss vss sg13_lv_nmos w=1u l=1u
xm2 gate gate vdd vdd sg13_lv_pmos w=1u
+ l=1u
c1 gate d 1.5e-15
.ends inner
