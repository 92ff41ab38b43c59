waver-trim start-up after a 10 us supply ramp

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

* power-up in 10 us, then a brown-out to 0.6 V for 10 us at 150 us
vdd vdd 0 pwl(0 0 10u {vdd} 150u {vdd} 151u 0.6 161u 0.6 162u {vdd})

* register held in reset while the supply comes up
xlo lo vdd 0 sg13g2_tielo
rrst lo rst_n 1k
rcode lo code 1k
xdut vdd 0 vref rst_n code code code code waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u

* a tighter truncation error tolerance, because with the default one the npn13g2 stopped the ramp of
* one slow mismatch sample (seed 12) with timestep too small
.option method=gear trtol=1

* steps of at most 0.25 us, which give every figure within 0.2 % of 0.1 us steps (tt, -10 C)
.control
set num_threads=1
set wr_vecnames
save v(vref)
tran 0.1u 250u 0 0.25u
wrdata startup.txt v(vref)
.endc

.end
