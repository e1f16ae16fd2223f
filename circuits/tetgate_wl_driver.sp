* tetgate wordline driver
.subckt tetgate_wl_driver IN WL VDDZ VSS
xp WL IN VDDZ VDDZ sg13_lv_pmos w=2.4u l=0.13u $ RWL rise 1.05 ns 10-90 at slow on the 6 fF wordline estimate; the extracted 50 fF still reads in 8.05 ns (read_access, slow); off current is capped by the header
xn WL IN VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ RWL fall 1.08 ns 90-10 at slow, no drain voltage when idle
.ends tetgate_wl_driver
