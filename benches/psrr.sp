waver-trim supply rejection at 100 kHz

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

vdd vdd 0 dc {vdd} ac 1

xlo lo vdd 0 sg13g2_tielo
rrst lo rst_n 1k
rcode lo code 1k
xdut vdd 0 vref rst_n code code code code waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* operating point by a 200 us transient from 0 V on every node, since gmin and source stepping fail
* (design failure note Operating point from scratch); the log check accepts it only when chosen here
optran 0 0 0 100n 200u 0
save v(vref)
ac lin 1 100k 100k
let psrr_db = -db(v(vref))
echo "psrr_db = $&psrr_db"
.endc

.end
