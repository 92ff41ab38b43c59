drawn core alone at code 8, started from the testbench

* the core (wt_core) is supplied by signoff: its schematic, or its extracted netlist
* the start-up stays schematic, beside the core on pg and ng
.include ip/wt_core.sp
.include ip/wt_startup.sp

vdd vdd 0 {vdd}

* code 8: every add switch off (add_n high), every subtract switch off (sub low), through 1 kohm
radd0 vdd add_n0 1k
radd1 vdd add_n1 1k
radd2 vdd add_n2 1k
radd3 vdd add_n3 1k
radd4 vdd add_n4 1k
radd5 vdd add_n5 1k
radd6 vdd add_n6 1k
rsub0 0 sub0 1k
rsub1 0 sub1 1k
rsub2 0 sub2 1k
rsub3 0 sub3 1k
rsub4 0 sub4 1k
rsub5 0 sub5 1k
rsub6 0 sub6 1k
rsub7 0 sub7 1k

xcore vdd 0 vref pg ng add_n0 add_n1 add_n2 add_n3 add_n4 add_n5 add_n6 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 wt_core
xstart vdd 0 pg ng wt_startup

* next stage, 2 pF of mim
xload vref 0 cap_cmim w=36.5u l=36.5u

* the operating point from scratch drives the rhigh chains past vmax unless vref starts near its value;
* with the core alone, source stepping at tt and slow also needs a start on the bias lines and the trim rails
.nodeset v(vref)=0.55
.nodeset v(pg)=0.75 v(xcore.pc)=0.47 v(xcore.nc)=0.53 v(xcore.nc2)=0.65 v(xcore.ve)=0.6
.nodeset v(xcore.xtca.pt)=0.86 v(xcore.xtca.nt)=0.2

.option reltol=1e-4 noopiter method=gear

.control
set num_threads=1
save v(vref) i(vdd)
tran 1u 200u
let last = length(time) - 1
let vref_end = v(vref)[last]
let idd_ua = -i(vdd)[last] * 1e6
echo "vref = $&vref_end"
echo "idd_ua = $&idd_ua"
.endc

.end
