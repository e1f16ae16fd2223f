* tetgate bitcell
.subckt tetgate_bitcell WBL WBLB RBL WWL RWL RGND VSSL VDD VSS

* latch
* pull-up: write trip 192 mV at slow_fast nominal against 77 mV at L 0.13, 0.03 nA off at fast
xpul q qb VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur qb q VDD VDD sg13_lv_pmos w=0.15u l=2.0u
* pull-down: cell ratio 5, half-select 60 mV at fast (3 sigma), where 0.30 gave 21 and 0.60 gave 50
xpdl q qb VSSL VSS sg13_lv_nmos w=0.75u l=0.13u
xpdr qb q VSSL VSS sg13_lv_nmos w=0.75u l=0.13u

* write access
* minimum device: a longer lv NMOS is stronger and leaks more (3.7 nA off at L 0.35)
xaxl WBL WWL q VSS sg13_lv_nmos w=0.15u l=0.13u
xaxr WBLB WWL qb VSS sg13_lv_nmos w=0.15u l=0.13u

* read buffer
* L 0.25: 3.6 uA at slow with 16 stacks on an 8 um footer against 1.9 uA at L 0.13; idle stacks see no drain voltage
xra RBL RWL x VSS sg13_lv_nmos w=0.30u l=0.25u
xrd x q f VSS sg13_lv_nmos w=0.30u l=0.25u
xfn f RWL RGND VSS sg13_lv_nmos w=0.30u l=0.25u
* foot pull-up: only charges the foot node, off in the selected row
xfp f RWL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends tetgate_bitcell
