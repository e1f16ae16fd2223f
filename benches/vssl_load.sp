* tetgate stand-in for the array on the latch ground
* The devices of one latch that holds 0 and of its read device, at the cell's
* own sizes, as 256 fingers each. The off pull-up and the off access device
* feed the low node, the on pull-down passes it to the latch ground, and the
* off pull-down of the high side leaks straight into it. The high side's
* pull-up and the read device only add their gate current to the low node,
* which is half of the latch ground's current when cold. The high side's
* access device carries nothing and is left out. Checked once against the
* whole macro in standby at every corner: within 6% (README).
.subckt tetgate_vssl_load VSSL VDD VSS
xpul low VDD VDD VDD sg13_lv_pmos w=38.4u l=2.0u ng=256
xaxl VDD VSS low VSS sg13_lv_nmos w=38.4u l=0.13u ng=256
xpdl low VDD VSSL VSS sg13_lv_nmos w=192u l=0.13u ng=256
xpdr VDD low VSSL VSS sg13_lv_nmos w=192u l=0.13u ng=256
xpur VDD low VDD VDD sg13_lv_pmos w=38.4u l=2.0u ng=256
xrd VDD low VDD VSS sg13_lv_nmos w=76.8u l=0.25u ng=256
.ends tetgate_vssl_load
