waver-trim line regulation, codes 0, 4 and 7

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

vdd vdd 0 {vdd}

* untrimmed part, rst_n held low by its register
xlo4 lo4 vdd 0 sg13g2_tielo
rrst4 lo4 rst_n4 1k
rcode4 lo4 code4 1k
xdut4 vdd 0 vref4 rst_n4 code4 code4 code4 waver_trim
xload4 vref4 0 cap_cmim w=36.5u l=36.5u

* part trimmed to code 0, every subtract unit on
xhi0 hi0 vdd 0 sg13g2_tiehi
xlo0 lo0 vdd 0 sg13g2_tielo
rrst0 hi0 rst_n0 1k
rcode0 lo0 code0 1k
xdut0 vdd 0 vref0 rst_n0 code0 code0 code0 waver_trim
xload0 vref0 0 cap_cmim w=36.5u l=36.5u

* part trimmed to code 7, every add unit on
xhi7 hi7 vdd 0 sg13g2_tiehi
rrst7 hi7 rst_n7 1k
rcode7 hi7 code7 1k
xdut7 vdd 0 vref7 rst_n7 code7 code7 code7 waver_trim
xload7 vref7 0 cap_cmim w=36.5u l=36.5u

* the npn13G2 at -10 C, res and hbt wcs, stalls the solver near 20 mV of supply with the
* default gmin, and a tenth of it converges
.option gmin=1e-13

.control
set num_threads=1
set wr_vecnames
save v(vref0) v(vref4) v(vref7)
dc vdd 0 1.32 0.01
wrdata line.txt v(vref0) v(vref4) v(vref7)
.endc

.end
