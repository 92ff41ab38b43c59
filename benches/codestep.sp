waver-trim code changes with rst_n high

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

* power-up in 10 us from 0 V, where the operating point is trivial, because gmin and source stepping
* fail from scratch at full supply (design failure note Operating point from scratch)
vdd vdd 0 pwl(0 0 10u {vdd})

* trim register outputs through 1 kohm each, 2 ns edges
* code 8 from power-up, then 0, 15, 8 and 15 again, 40 us apart
xhi hi vdd 0 sg13g2_tiehi
rrst hi rst_n 1k
vcode0 c0 0 pwl(0 0 100u 0 100.002u {vdd} 140u {vdd} 140.002u 0 180u 0 180.002u {vdd})
rcode0 c0 code0 1k
vcode1 c1 0 pwl(0 0 100u 0 100.002u {vdd} 140u {vdd} 140.002u 0 180u 0 180.002u {vdd})
rcode1 c1 code1 1k
vcode2 c2 0 pwl(0 0 100u 0 100.002u {vdd} 140u {vdd} 140.002u 0 180u 0 180.002u {vdd})
rcode2 c2 code2 1k
vcode3 c3 0 pwl(0 0 10u {vdd} 60u {vdd} 60.002u 0 100u 0 100.002u {vdd})
rcode3 c3 code3 1k

xdut vdd 0 vref rst_n code0 code1 code2 code3 waver_trim

* next stage, 2 pF of mim
xload vref 0 cap_cmim w=36.5u l=36.5u

* a tighter charge tolerance, because with the default one the step from code 0 to 15, where fifteen
* switch pairs move at once, stopped with timestep too small at pc
.option reltol=1e-4 noopiter method=gear chgtol=1e-16

.control
set num_threads=1

set wr_vecnames
save v(vref) v(c0) v(c1) v(c2) v(c3)
tran 2n 220u 0 50n
wrdata codestep.txt v(vref) v(c0) v(c1) v(c2) v(c3)
.endc

.end
