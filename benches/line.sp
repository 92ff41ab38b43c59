waver-trim line regulation, codes 0, 8 and 15

.include ip/wt_core.sp
.include ip/waver_trim.sp
.include build/wt_decoder.sp

vdd vdd 0 {vdd}

* untrimmed part, rst_n held low by its register
xlo8 lo8 vdd 0 sg13g2_tielo
rrst8 lo8 rst_n8 1k
rcode8 lo8 code8 1k
xdut8 vdd 0 vref8 rst_n8 code8 code8 code8 code8 waver_trim
xload8 vref8 0 cap_cmim w=36.5u l=36.5u

* part trimmed to code 0, every subtract unit on
xhi0 hi0 vdd 0 sg13g2_tiehi
xlo0 lo0 vdd 0 sg13g2_tielo
rrst0 hi0 rst_n0 1k
rcode0 lo0 code0 1k
xdut0 vdd 0 vref0 rst_n0 code0 code0 code0 code0 waver_trim
xload0 vref0 0 cap_cmim w=36.5u l=36.5u

* part trimmed to code 15, every add unit on
xhi15 hi15 vdd 0 sg13g2_tiehi
rrst15 hi15 rst_n15 1k
rcode15 hi15 code15 1k
xdut15 vdd 0 vref15 rst_n15 code15 code15 code15 code15 waver_trim
xload15 vref15 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* operating point by a 200 us transient from 0 V on every node, since gmin and source stepping fail
* (design failure note Operating point from scratch); the log check accepts it only when chosen here
optran 0 0 0 100n 200u 0
set wr_vecnames
save v(vref0) v(vref8) v(vref15)
dc vdd 1.08 1.32 0.01
wrdata line.txt v(vref0) v(vref8) v(vref15)
.endc

.end
