.subckt wt_core vdd vss vref pg ng add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3
xptat vdd vss pg pc ng nc nc2 wt_ptat
xbias vdd vss pg ng pc nc nc2 wt_bias
xctat vdd vss pg pc ve wt_ctat
xout vdd vss pg pc ve vref wt_out
xtca vdd vss pg pc ng nc vref add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3 wt_tca
.ends wt_core
