drawn core alone at code 4, started from the testbench

* the core (wt_core) is supplied by signoff: its schematic, or its extracted netlist
* the start-up stays schematic, beside the core on pg and ng
.include ip/wt_core.sp
.include ip/wt_startup.sp

vdd vdd 0 {vdd}

* code 4: every add switch off (add_n high), every subtract switch off (sub low), through 1 kohm
radd0 vdd add_n0 1k
radd1 vdd add_n1 1k
radd2 vdd add_n2 1k
rsub0 0 sub0 1k
rsub1 0 sub1 1k
rsub2 0 sub2 1k
rsub3 0 sub3 1k

xcore vdd 0 vref pg ng add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3 wt_core
xstart vdd 0 pg ng wt_startup

* next stage, 2 pF of mim
xload vref 0 cap_cmim w=36.5u l=36.5u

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
