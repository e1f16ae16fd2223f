* tetgate stand-in for the array on the latch ground
* The devices of one latch that holds 0 and of its read device, at the cell's
* own sizes, for each of the 16 rows. The off pull-up and the off access
* device feed the low node, the on pull-down passes it to the latch ground,
* and the off pull-down of the high side leaks straight into it. The high
* side's pull-up and the read device only add their gate current to the low
* node, which is half of the latch ground's current when cold. The high
* side's access device carries nothing and is left out. Checked against the
* whole macro in standby at every corner (README).
* Each row is drawn apart because one instance of 256 fingers takes one
* mismatch draw for all of them. With only the stand-in drawn (operating
* point at fast, 30 samples) one instance gave the latch ground 4.1 mV sigma,
* 16 rows 2.0 mV and 256 single latches 1.7 mV.
* A row's devices have 16 fingers each, but its high-side pull-ups are 16
* single devices as in the cell. As one instance of 16 fingers their gate
* current at slow_fast came out 14% low, and the stand-in's current 11% under
* the whole macro's.
.subckt tetgate_vssl_load VSSL VDD VSS
* row 0
xpul0 low0 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl0 VDD VSS low0 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl0 low0 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr0 VDD low0 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur0_0 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_1 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_2 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_3 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_4 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_5 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_6 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_7 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_8 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_9 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_10 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_11 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_12 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_13 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_14 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur0_15 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd0 VDD low0 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 1
xpul1 low1 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl1 VDD VSS low1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl1 low1 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr1 VDD low1 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur1_0 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_1 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_2 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_3 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_4 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_5 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_6 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_7 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_8 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_9 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_10 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_11 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_12 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_13 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_14 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur1_15 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd1 VDD low1 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 2
xpul2 low2 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl2 VDD VSS low2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl2 low2 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr2 VDD low2 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur2_0 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_1 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_2 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_3 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_4 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_5 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_6 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_7 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_8 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_9 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_10 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_11 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_12 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_13 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_14 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur2_15 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd2 VDD low2 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 3
xpul3 low3 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl3 VDD VSS low3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl3 low3 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr3 VDD low3 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur3_0 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_1 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_2 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_3 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_4 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_5 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_6 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_7 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_8 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_9 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_10 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_11 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_12 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_13 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_14 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur3_15 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd3 VDD low3 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 4
xpul4 low4 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl4 VDD VSS low4 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl4 low4 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr4 VDD low4 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur4_0 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_1 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_2 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_3 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_4 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_5 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_6 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_7 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_8 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_9 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_10 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_11 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_12 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_13 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_14 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur4_15 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd4 VDD low4 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 5
xpul5 low5 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl5 VDD VSS low5 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl5 low5 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr5 VDD low5 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur5_0 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_1 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_2 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_3 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_4 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_5 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_6 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_7 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_8 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_9 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_10 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_11 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_12 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_13 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_14 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur5_15 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd5 VDD low5 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 6
xpul6 low6 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl6 VDD VSS low6 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl6 low6 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr6 VDD low6 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur6_0 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_1 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_2 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_3 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_4 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_5 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_6 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_7 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_8 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_9 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_10 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_11 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_12 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_13 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_14 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur6_15 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd6 VDD low6 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 7
xpul7 low7 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl7 VDD VSS low7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl7 low7 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr7 VDD low7 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur7_0 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_1 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_2 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_3 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_4 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_5 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_6 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_7 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_8 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_9 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_10 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_11 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_12 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_13 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_14 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur7_15 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd7 VDD low7 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 8
xpul8 low8 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl8 VDD VSS low8 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl8 low8 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr8 VDD low8 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur8_0 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_1 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_2 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_3 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_4 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_5 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_6 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_7 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_8 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_9 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_10 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_11 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_12 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_13 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_14 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur8_15 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd8 VDD low8 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 9
xpul9 low9 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl9 VDD VSS low9 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl9 low9 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr9 VDD low9 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur9_0 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_1 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_2 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_3 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_4 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_5 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_6 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_7 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_8 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_9 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_10 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_11 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_12 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_13 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_14 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur9_15 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd9 VDD low9 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 10
xpul10 low10 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl10 VDD VSS low10 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl10 low10 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr10 VDD low10 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur10_0 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_1 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_2 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_3 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_4 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_5 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_6 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_7 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_8 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_9 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_10 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_11 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_12 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_13 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_14 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur10_15 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd10 VDD low10 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 11
xpul11 low11 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl11 VDD VSS low11 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl11 low11 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr11 VDD low11 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur11_0 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_1 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_2 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_3 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_4 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_5 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_6 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_7 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_8 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_9 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_10 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_11 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_12 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_13 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_14 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur11_15 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd11 VDD low11 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 12
xpul12 low12 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl12 VDD VSS low12 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl12 low12 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr12 VDD low12 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur12_0 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_1 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_2 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_3 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_4 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_5 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_6 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_7 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_8 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_9 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_10 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_11 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_12 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_13 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_14 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur12_15 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd12 VDD low12 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 13
xpul13 low13 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl13 VDD VSS low13 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl13 low13 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr13 VDD low13 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur13_0 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_1 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_2 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_3 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_4 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_5 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_6 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_7 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_8 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_9 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_10 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_11 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_12 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_13 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_14 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur13_15 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd13 VDD low13 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 14
xpul14 low14 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl14 VDD VSS low14 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl14 low14 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr14 VDD low14 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur14_0 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_1 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_2 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_3 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_4 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_5 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_6 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_7 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_8 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_9 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_10 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_11 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_12 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_13 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_14 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur14_15 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd14 VDD low14 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 15
xpul15 low15 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl15 VDD VSS low15 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl15 low15 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr15 VDD low15 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur15_0 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_1 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_2 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_3 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_4 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_5 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_6 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_7 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_8 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_9 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_10 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_11 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_12 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_13 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_14 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur15_15 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xrd15 VDD low15 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* wire
* 4.71 fF per cell over 256 cells, as circuits/gen_array.py puts on VSSL
xcwire VSSL VSS cparasitic c=1206f
.ends tetgate_vssl_load
