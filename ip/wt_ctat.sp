.subckt wt_ctat vdd vss pg pc ve

* s2 = 2, two cascoded pmos units
xmp3_1 c1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp3c_1 ve pc c1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp3_2 c2 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp3c_2 ve pc c2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* diode-connected npn13G2, one emitter at 2·i1
* selft=0 because the thermal node stalls the solver at zero current and at cold
xq1 ve ve vss vss npn13G2 Nx=1 selft=0

.ends wt_ctat
