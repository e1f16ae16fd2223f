* tetgate write driver
.subckt tetgate_write_driver D BWEN WREN WBL WBLB VDDZ VSSZ VDD VSS

* enable delay
* The enable rises with WREN but falls three stages after it, so the
* bitlines are still driven while the write wordline falls.
xp1 wrenb WREN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xn1 wrenb WREN VSSZ VSS sg13_lv_nmos w=0.15u l=0.13u
* slow stages
* The pull-down of the second stage and the pull-up of the third set the hold
* after WREN falls. Both are on in standby, so their length costs no leakage.
xp2 wrend wrenb VDDZ VDD sg13_lv_pmos w=0.15u l=0.35u $ off in standby, behind the header
xn2 wrend wrenb VSS VSS sg13_lv_nmos w=0.15u l=1.0u
xp3 wrendb wrend VDD VDD sg13_lv_pmos w=0.15u l=0.50u
xn3 wrendb wrend VSSZ VSS sg13_lv_nmos w=0.15u l=0.13u

* bit enable
* en = (WREN or its delayed copy) and not BWEN, one AOI21
* en idles low, so its pull-up network sits behind the header.
xpe1 mid BWEN VDDZ VDD sg13_lv_pmos w=0.60u l=0.13u
xpe2 en wrenb mid VDD sg13_lv_pmos w=0.60u l=0.13u
xpe3 en wrendb mid VDD sg13_lv_pmos w=0.60u l=0.13u
xne1 en BWEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xne2 en wrenb stack VSS sg13_lv_nmos w=0.30u l=0.13u
xne3 stack wrendb VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* data inverter
* Its idle level follows D, so it runs between the two standby rails.
xpd datab D VDDZ VDD sg13_lv_pmos w=0.30u l=0.13u
xnd datab D VSSZ VSS sg13_lv_nmos w=0.15u l=0.13u

* bitline drivers
* NAND2 each: at slow WBL is below 50 mV 5.7 ns after CLK rises, 2.1 ns after WWL starts to rise (bit_write)
xpbl WBL en VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xpbl2 WBL datab VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xnbl1 WBL datab blstack VSS sg13_lv_nmos w=1.0u l=0.13u
xnbl2 blstack en VSSZ VSS sg13_lv_nmos w=1.0u l=0.13u
xpblb WBLB en VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xpblb2 WBLB D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xnblb1 WBLB D blbstack VSS sg13_lv_nmos w=1.0u l=0.13u
xnblb2 blbstack en VSSZ VSS sg13_lv_nmos w=1.0u l=0.13u
.ends tetgate_write_driver
