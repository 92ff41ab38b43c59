.subckt waver_trim vdd vss vref rst_n code0 code1 code2 code3
xcore vdd vss vref pg ng add_n0 add_n1 add_n2 add_n3 add_n4 add_n5 add_n6 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 wt_core
xstartup vdd vss pg ng wt_startup
xdecoder vdd vss rst_n code0 code1 code2 code3 add_n0 add_n1 add_n2 add_n3 add_n4 add_n5 add_n6 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 wt_decoder

* wiring estimates, not devices
* 0.08 fF/um of Metal2 over field, lengths from the floorplan: start-up beside the mirror rows,
* decoder beside the trim units
cw_pg pg vss 16f
cw_ng ng vss 16f
cw_add_n0 add_n0 vss 10f
cw_add_n1 add_n1 vss 10f
cw_add_n2 add_n2 vss 10f
cw_add_n3 add_n3 vss 10f
cw_add_n4 add_n4 vss 10f
cw_add_n5 add_n5 vss 10f
cw_add_n6 add_n6 vss 10f
cw_sub0 sub0 vss 10f
cw_sub1 sub1 vss 10f
cw_sub2 sub2 vss 10f
cw_sub3 sub3 vss 10f
cw_sub4 sub4 vss 10f
cw_sub5 sub5 vss 10f
cw_sub6 sub6 vss 10f
cw_sub7 sub7 vss 10f
.ends waver_trim
