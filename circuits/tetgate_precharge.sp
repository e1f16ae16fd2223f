* tetgate precharge
.subckt tetgate_precharge RBL PCB SO VDD

* precharge
* 0.50 um: RBL back within 10 mV in 2.8 ns at slow after a full discharge, on the 8 fF
* bitline estimate; the extracted line is 22 fF, and back-to-back reads pass (pattern)
xpre RBL PCB VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* keeper
* One 0.15/7.25 um device in place of a pair of 0.15/3.5 um in series, whose middle node, a few tenths
* of a femtofarad between two long channels, each SO edge threw to -2.7 and +1.2 V until the whole-macro
* runs stopped. The pair gave 222 nA at plus 3 sigma, 8% of the minus 3 sigma stack at slow_fast with
* RGND at 50 mV; the single device has not been run in that keeper bench.
xkeep RBL SO VDD VDD sg13_lv_pmos w=0.15u l=7.25u
.ends tetgate_precharge
