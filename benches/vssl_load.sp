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
* A row's devices have 16 fingers each, but its high-side pull-ups are one
* device of the cell's size with m=16: as 16 fingers their gate current at
* slow_fast came out 14% low, and the stand-in's current 11% under the whole
* macro's. The copies share the row's one mismatch draw, as fingers do, and
* give the current of 16 single devices in a third of their run time.
.subckt tetgate_vssl_load VSSL VDD VSS
* row 0
xpul0 low0 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl0 VDD VSS low0 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl0 low0 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr0 VDD low0 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur0 VDD low0 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd0 VDD low0 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 1
xpul1 low1 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl1 VDD VSS low1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl1 low1 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr1 VDD low1 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur1 VDD low1 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd1 VDD low1 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 2
xpul2 low2 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl2 VDD VSS low2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl2 low2 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr2 VDD low2 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur2 VDD low2 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd2 VDD low2 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 3
xpul3 low3 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl3 VDD VSS low3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl3 low3 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr3 VDD low3 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur3 VDD low3 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd3 VDD low3 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 4
xpul4 low4 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl4 VDD VSS low4 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl4 low4 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr4 VDD low4 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur4 VDD low4 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd4 VDD low4 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 5
xpul5 low5 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl5 VDD VSS low5 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl5 low5 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr5 VDD low5 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur5 VDD low5 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd5 VDD low5 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 6
xpul6 low6 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl6 VDD VSS low6 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl6 low6 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr6 VDD low6 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur6 VDD low6 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd6 VDD low6 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 7
xpul7 low7 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl7 VDD VSS low7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl7 low7 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr7 VDD low7 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur7 VDD low7 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd7 VDD low7 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 8
xpul8 low8 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl8 VDD VSS low8 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl8 low8 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr8 VDD low8 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur8 VDD low8 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd8 VDD low8 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 9
xpul9 low9 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl9 VDD VSS low9 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl9 low9 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr9 VDD low9 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur9 VDD low9 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd9 VDD low9 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 10
xpul10 low10 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl10 VDD VSS low10 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl10 low10 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr10 VDD low10 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur10 VDD low10 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd10 VDD low10 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 11
xpul11 low11 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl11 VDD VSS low11 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl11 low11 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr11 VDD low11 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur11 VDD low11 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd11 VDD low11 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 12
xpul12 low12 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl12 VDD VSS low12 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl12 low12 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr12 VDD low12 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur12 VDD low12 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd12 VDD low12 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 13
xpul13 low13 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl13 VDD VSS low13 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl13 low13 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr13 VDD low13 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur13 VDD low13 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd13 VDD low13 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 14
xpul14 low14 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl14 VDD VSS low14 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl14 low14 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr14 VDD low14 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur14 VDD low14 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd14 VDD low14 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* row 15
xpul15 low15 VDD VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=16
xaxl15 VDD VSS low15 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpdl15 low15 VDD VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpdr15 VDD low15 VSSL VSS sg13_lv_nmos w=12u l=0.13u ng=16
xpur15 VDD low15 VDD VDD sg13_lv_pmos w=0.15u l=2.0u m=16
xrd15 VDD low15 VDD VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* wire
* 4.71 fF per cell over 256 cells, as tetgate/array.py puts on VSSL
xcwire VSSL VSS cparasitic c=1206f
.ends tetgate_vssl_load
