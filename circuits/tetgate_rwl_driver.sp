* tetgate read wordline driver
* The pull-up runs from VDDR, which the decoder's DONE header cuts, and a
* second pull-down takes the wordline low at DONE without waiting for REN
* and the NAND3.
.subckt tetgate_rwl_driver IN DONE WL VDDR VDDZ VSS
xp WL IN VDDR VDDZ sg13_lv_pmos w=3.2u l=0.13u $ behind the shared header: RWL 50% 3.64 ns after CLK at slow (read_access, run of 46df820)
xn WL IN VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ idle rows, no drain voltage when idle
xnd WL DONE VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ alone below the pull-up's threshold once VDDR has fallen, where 0.8 um kept RWL above 10% of VDD past PCB in a mismatch sample at slow
.ends tetgate_rwl_driver
