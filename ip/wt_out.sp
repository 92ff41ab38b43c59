.subckt wt_out vdd vss pg pc ve vref

* s1 = 2, two cascoded pmos units into vref
xmp4_1 o1 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp4c_1 vref pc o1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp4_2 o2 pg vdd vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp4c_2 vref pc o2 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* output filter, 1.35 pf of mim beside the load
* the trim switches' charge lands on vref at a code change; this keeps the kick under 2 mV
xcf vref vss cap_cmim w=30u l=30u

* r2, 26 segments of rhigh from ve to vref
* with r1 it puts the flattest code at 4 at tt, slow and fast, and vref at 0.545 V at slow, -10 C
xr2_1 ve r2_1 vss rhigh w=1u l=10u
xr2_2 r2_1 r2_2 vss rhigh w=1u l=10u
xr2_3 r2_2 r2_3 vss rhigh w=1u l=10u
xr2_4 r2_3 r2_4 vss rhigh w=1u l=10u
xr2_5 r2_4 r2_5 vss rhigh w=1u l=10u
xr2_6 r2_5 r2_6 vss rhigh w=1u l=10u
xr2_7 r2_6 r2_7 vss rhigh w=1u l=10u
xr2_8 r2_7 r2_8 vss rhigh w=1u l=10u
xr2_9 r2_8 r2_9 vss rhigh w=1u l=10u
xr2_10 r2_9 r2_10 vss rhigh w=1u l=10u
xr2_11 r2_10 r2_11 vss rhigh w=1u l=10u
xr2_12 r2_11 r2_12 vss rhigh w=1u l=10u
xr2_13 r2_12 r2_13 vss rhigh w=1u l=10u
xr2_14 r2_13 r2_14 vss rhigh w=1u l=10u
xr2_15 r2_14 r2_15 vss rhigh w=1u l=10u
xr2_16 r2_15 r2_16 vss rhigh w=1u l=10u
xr2_17 r2_16 r2_17 vss rhigh w=1u l=10u
xr2_18 r2_17 r2_18 vss rhigh w=1u l=10u
xr2_19 r2_18 r2_19 vss rhigh w=1u l=10u
xr2_20 r2_19 r2_20 vss rhigh w=1u l=10u
xr2_21 r2_20 r2_21 vss rhigh w=1u l=10u
xr2_22 r2_21 r2_22 vss rhigh w=1u l=10u
xr2_23 r2_22 r2_23 vss rhigh w=1u l=10u
xr2_24 r2_23 r2_24 vss rhigh w=1u l=10u
xr2_25 r2_24 r2_25 vss rhigh w=1u l=10u
xr2_26 r2_25 vref vss rhigh w=1u l=10u

* r1, 30 segments of rhigh from vref to vss
xr1_1 vref r1_1 vss rhigh w=1u l=10u
xr1_2 r1_1 r1_2 vss rhigh w=1u l=10u
xr1_3 r1_2 r1_3 vss rhigh w=1u l=10u
xr1_4 r1_3 r1_4 vss rhigh w=1u l=10u
xr1_5 r1_4 r1_5 vss rhigh w=1u l=10u
xr1_6 r1_5 r1_6 vss rhigh w=1u l=10u
xr1_7 r1_6 r1_7 vss rhigh w=1u l=10u
xr1_8 r1_7 r1_8 vss rhigh w=1u l=10u
xr1_9 r1_8 r1_9 vss rhigh w=1u l=10u
xr1_10 r1_9 r1_10 vss rhigh w=1u l=10u
xr1_11 r1_10 r1_11 vss rhigh w=1u l=10u
xr1_12 r1_11 r1_12 vss rhigh w=1u l=10u
xr1_13 r1_12 r1_13 vss rhigh w=1u l=10u
xr1_14 r1_13 r1_14 vss rhigh w=1u l=10u
xr1_15 r1_14 r1_15 vss rhigh w=1u l=10u
xr1_16 r1_15 r1_16 vss rhigh w=1u l=10u
xr1_17 r1_16 r1_17 vss rhigh w=1u l=10u
xr1_18 r1_17 r1_18 vss rhigh w=1u l=10u
xr1_19 r1_18 r1_19 vss rhigh w=1u l=10u
xr1_20 r1_19 r1_20 vss rhigh w=1u l=10u
xr1_21 r1_20 r1_21 vss rhigh w=1u l=10u
xr1_22 r1_21 r1_22 vss rhigh w=1u l=10u
xr1_23 r1_22 r1_23 vss rhigh w=1u l=10u
xr1_24 r1_23 r1_24 vss rhigh w=1u l=10u
xr1_25 r1_24 r1_25 vss rhigh w=1u l=10u
xr1_26 r1_25 r1_26 vss rhigh w=1u l=10u
xr1_27 r1_26 r1_27 vss rhigh w=1u l=10u
xr1_28 r1_27 r1_28 vss rhigh w=1u l=10u
xr1_29 r1_28 r1_29 vss rhigh w=1u l=10u
xr1_30 r1_29 vss vss rhigh w=1u l=10u

.ends wt_out
