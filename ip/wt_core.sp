.subckt wt_core vdd vss vref pg ng add_n0 add_n1 add_n2 add_n3 add_n4 add_n5 add_n6 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7
xptat vdd vss pg pc ng nc nc2 wt_ptat
xbias vdd vss pg ng pc nc nc2 wt_bias
xctat vdd vss pg pc ve wt_ctat
xout vdd vss pg pc ve vref wt_out
xtca vdd vss pc ng nc vref add_n0 add_n1 add_n2 add_n3 add_n4 add_n5 add_n6 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 wt_tca
.ends wt_core
