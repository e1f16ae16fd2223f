* tetgate precharge
.subckt tetgate_precharge RBL PCB SO VDD

* precharge
* 0.50 um: RBL back within 10 mV in 2.8 ns at slow after a full discharge, on the 8 fF
* bitline estimate; the extracted line is 22 fF, and back-to-back reads pass (pattern)
xpre RBL PCB VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* keeper
* two 0.15/3.5 um in series: 222 nA at plus 3 sigma, 8% of the minus 3 sigma stack at slow_fast with RGND at 50 mV
* At fast they give 13 nA per 10 mV of droop against 2.1 nA from a selected cell storing 0.
xkeep_top keeper SO VDD VDD sg13_lv_pmos w=0.15u l=3.5u
xkeep_bottom RBL SO keeper VDD sg13_lv_pmos w=0.15u l=3.5u
.ends tetgate_precharge
