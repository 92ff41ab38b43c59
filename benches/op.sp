waver-trim operating point, code 8 under reset

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

vdd vdd 0 {vdd}

* trim register outputs through 1 kohm, code 5 held while rst_n is low, which must give code 8
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
rrst lo rst_n 1k
rcode0 hi code0 1k
rcode1 lo code1 1k
rcode2 hi code2 1k
rcode3 lo code3 1k

xdut vdd 0 vref rst_n code0 code1 code2 code3 waver_trim

* next stage, 2 pF of mim
xload vref 0 cap_cmim w=36.5u l=36.5u

* thermal voltage at the run's temperature, for the drain margins
but ut 0 v='8.617333e-5*(temper+273.15)'
rut ut 0 1g

* the operating point is the end of a supply sweep from 0 V, because gmin and source stepping fail
* from scratch (design failure note Operating point from scratch); the code bits follow the supply
* 200 Newton iterations a point, because where the start-up lets go at -10 C the 20 of the
* configuration failed at slow
.option itl2=200
.control
set num_threads=1
set wr_vecnames
save v(vref) i(vdd) v(ut) v(vdd) v(xdut.pg) v(xdut.xcore.nc2)
+ v(xdut.xcore.xptat.d1) v(xdut.xcore.xptat.n2) v(xdut.xcore.xptat.s3) v(xdut.xcore.xptat.x1) v(xdut.xcore.xptat.n2c)
+ v(xdut.xcore.xtca.fn) v(xdut.xcore.xtca.fp) v(xdut.xcore.xtca.pt) v(xdut.xcore.xtca.nt)
+ v(xdut.xcore.xtca.adump) v(xdut.xcore.xtca.sdump)
dc vdd 0 1.32 0.005
wrdata op.txt v(vref) i(vdd) v(ut) v(xdut.pg) v(xdut.xcore.nc2)
+ v(xdut.xcore.xptat.d1) v(xdut.xcore.xptat.n2) v(xdut.xcore.xptat.s3) v(xdut.xcore.xptat.x1) v(xdut.xcore.xptat.n2c)
+ v(xdut.xcore.xtca.fn) v(xdut.xcore.xtca.fp) v(xdut.xcore.xtca.pt) v(xdut.xcore.xtca.nt)
+ v(xdut.xcore.xtca.adump) v(xdut.xcore.xtca.sdump)
.endc

.end
