waver-trim code changes with rst_n high

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

vdd vdd 0 {vdd}

* trim register outputs through 1 kohm each, 2 ns edges
* code 8 from the operating point, then 0, 15, 8 and 15 again, 40 us apart
vrst rst 0 {vdd}
rrst rst rst_n 1k
vcode0 c0 0 pwl(0 0 80u 0 80.002u {vdd} 120u {vdd} 120.002u 0 160u 0 160.002u {vdd})
rcode0 c0 code0 1k
vcode1 c1 0 pwl(0 0 80u 0 80.002u {vdd} 120u {vdd} 120.002u 0 160u 0 160.002u {vdd})
rcode1 c1 code1 1k
vcode2 c2 0 pwl(0 0 80u 0 80.002u {vdd} 120u {vdd} 120.002u 0 160u 0 160.002u {vdd})
rcode2 c2 code2 1k
vcode3 c3 0 pwl(0 {vdd} 40u {vdd} 40.002u 0 80u 0 80.002u {vdd})
rcode3 c3 code3 1k

xdut vdd 0 vref rst_n code0 code1 code2 code3 waver_trim

* next stage, 2 pF of mim
xload vref 0 cap_cmim w=36.5u l=36.5u

.option reltol=1e-4 noopiter method=gear

.control
set num_threads=1

* operating point by a 200 us transient from 0 V on every node, since gmin and source stepping fail
* (design failure note Operating point from scratch); the log check accepts it only when chosen here
optran 0 0 0 100n 200u 0
set wr_vecnames
save v(vref) v(c0) v(c1) v(c2) v(c3)
tran 2n 200u 0 50n
wrdata codestep.txt v(vref) v(c0) v(c1) v(c2) v(c3)
.endc

.end
