* tetgate stand-in for the array on the latch ground
* The devices of one latch half that hold 0, at the cell's own sizes, as 256
* fingers each: the off pull-up and the off access device feed the low node,
* the on pull-down passes it to the latch ground, and the off pull-down of
* the high side leaks straight into it. The high side's own on devices carry
* no current in standby and are left out. Their drains and sources give the
* latch ground and the low nodes the array's junction capacitance.
.subckt tetgate_vssl_load VSSL VDD VSS
xpul low VDD VDD VDD sg13_lv_pmos w=38.4u l=2.0u ng=256
xaxl VDD VSS low VSS sg13_lv_nmos w=38.4u l=0.13u ng=256
xpdl low VDD VSSL VSS sg13_lv_nmos w=192u l=0.13u ng=256
xpdr VDD low VSSL VSS sg13_lv_nmos w=192u l=0.13u ng=256
.ends tetgate_vssl_load
