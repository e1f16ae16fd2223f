* tetgate sense
.subckt tetgate_sense RBL SO Q VDDZ VSSZ VDD VSS

* skewed inverter
* P/N 0.80/0.60: trip 0.405 V at slow_fast leaves 0.31 V for a read of 0
* 0.60/0.30 left only 0.30 V there, and 1.2/0.9 read no faster at slow.
xsense_p SO RBL VDDZ VDD sg13_lv_pmos w=0.80u l=0.13u
xsense_n SO RBL VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* first buffer stage
* NMOS twice the PMOS so a rising SO flips it early, small to keep SO light
xstage_p stage SO VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xstage_n stage SO VSSZ VSS sg13_lv_nmos w=0.30u l=0.13u

* output driver
* 0.60 um: Q 50% 0.8 ns (read_access) to 1.9 ns (column_read) after SO at slow into a flop D
xdrive_p Q stage VDDZ VDD sg13_lv_pmos w=0.60u l=0.13u
xdrive_n Q stage VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tetgate_sense
