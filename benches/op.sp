waver-trim operating point, code 8 under reset

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

vdd vdd 0 {vdd}

* trim register outputs
* the code bits swing from 0101 to 1010 with 2 ns edges halfway, which rst_n low must hide
vrst rst 0 0
rrst rst rst_n 1k
vcode0 c0 0 pwl(0 {vdd} 100u {vdd} 100.002u 0)
rcode0 c0 code0 1k
vcode1 c1 0 pwl(0 0 100u 0 100.002u {vdd})
rcode1 c1 code1 1k
vcode2 c2 0 pwl(0 {vdd} 100u {vdd} 100.002u 0)
rcode2 c2 code2 1k
vcode3 c3 0 pwl(0 0 100u 0 100.002u {vdd})
rcode3 c3 code3 1k

xdut vdd 0 vref rst_n code0 code1 code2 code3 waver_trim

* next stage, 2 pF of mim
xload vref 0 cap_cmim w=36.5u l=36.5u

* thermal voltage at the run's temperature, for the drain margins
but ut 0 v='8.617333e-5*(temper+273.15)'
rut ut 0 1g

.option reltol=1e-4 noopiter method=gear

.control
set num_threads=1

* operating point by a 200 us transient from 0 V on every node, since gmin and source stepping fail
* (design failure note Operating point from scratch); the log check accepts it only when chosen here
optran 0 0 0 100n 200u 0
save v(vref) i(vdd) v(ut) v(vdd) v(xdut.pg) v(xdut.xcore.nc2)
+ v(xdut.xcore.xptat.d1) v(xdut.xcore.xptat.n2) v(xdut.xcore.xptat.s3) v(xdut.xcore.xptat.x1) v(xdut.xcore.xptat.n2c)
+ v(xdut.xcore.xtca.fn) v(xdut.xcore.xtca.fp) v(xdut.xcore.xtca.pt) v(xdut.xcore.xtca.nt)
+ v(xdut.xcore.xtca.adump) v(xdut.xcore.xtca.sdump)
tran 1u 200u
let last = length(time) - 1
let vref_end = v(vref)[last]
let idd_ua = -i(vdd)[last] * 1e6
let vds_mn1 = v(xdut.xcore.xptat.d1)[last]
let vds_mn2 = v(xdut.xcore.xptat.n2)[last] - v(xdut.xcore.xptat.s3)[last]
echo "vref = $&vref_end"
echo "idd_ua = $&idd_ua"
echo "vds_mn1_v = $&vds_mn1"
echo "vds_mn2_v = $&vds_mn2"

* cascode margins in units of ut
let ut_end = v(ut)[last]
let margin_mn2cc = (v(xdut.pg)[last] - v(xdut.xcore.xptat.n2c)[last]) / ut_end
let margin_mn1c = (v(xdut.xcore.xptat.x1)[last] - v(xdut.xcore.xptat.d1)[last]) / ut_end
let margin_nc2 = (v(vdd)[last] - v(xdut.xcore.nc2)[last]) / ut_end
echo "margin_mn2cc_ut = $&margin_mn2cc"
echo "margin_mn1c_ut = $&margin_mn1c"
echo "margin_nc2_ut = $&margin_nc2"

* trim branch drain margins in units of ut
let feed_n = v(xdut.xcore.xtca.fn)[last] / ut_end
let feed_p = (v(vdd)[last] - v(xdut.xcore.xtca.fp)[last]) / ut_end
let diode_p = (v(vdd)[last] - v(xdut.xcore.xtca.pt)[last]) / ut_end
let diode_n = v(xdut.xcore.xtca.nt)[last] / ut_end
let feed_min = min(feed_n, feed_p)
let diode_min = min(diode_n, diode_p)
echo "margin_feed_n_ut = $&feed_n"
echo "margin_feed_p_ut = $&feed_p"
echo "margin_diode_n_ut = $&diode_n"
echo "margin_diode_p_ut = $&diode_p"
echo "margin_feed_ut = $&feed_min"
echo "margin_diode_ut = $&diode_min"

* dump nodes against vref
let adump_mv = (v(xdut.xcore.xtca.adump)[last] - vref_end) * 1e3
let sdump_mv = (v(xdut.xcore.xtca.sdump)[last] - vref_end) * 1e3
echo "adump_mv = $&adump_mv"
echo "sdump_mv = $&sdump_mv"
.endc

.end
