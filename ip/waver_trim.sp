.subckt waver_trim vdd vss vref rst_n code0 code1 code2
xcore vdd vss vref pg ng add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3 wt_core
xstartup vdd vss pg ng wt_startup
xdecoder vdd vss rst_n code0 code1 code2 add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3 wt_decoder
.ends waver_trim
