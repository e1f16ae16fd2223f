* tetgate latch-ground bias
* While the macro is enabled the footer ties the latch ground to VSS. In
* standby the footer is off and the latch ground rises until the clamp and
* the footer's own off current carry the array's leakage.
.subckt tetgate_vssl_bias VSSL CE VSS

* footer
* 56 um: a fully masked write (16 half-selected cells) lifts the latch ground 8.2 mV at fast_slow (bit_write)
xfoot VSSL CE VSS VSS sg13_lv_nmos w=56.0u l=0.13u ng=28

* standby clamp
* Three parallel stacks, each a diode with both gates on VSSL over one stacked diode. Its mismatch moves
* every cell's latch ground at once, and one pair of 0.15/0.13 um diodes gave the level 14 mV sigma at fast.
* Parallel stacks of the same current need long devices, because the lv NMOS leaks more at longer L: three
* stacks at 0.15/35 um carry 43 nA at fast against the pair's 47 nA and put the level at 272 mV, midway
* between the 250 and 300 mV rows. Each device has 270 times the pair's area, and the clamp's own share of
* the level's sigma at fast is 0.4 mV. Long devices lose less current when cold, so the latch ground
* settles near 140 mV at slow, slow_fast and typical.
xclamp_top0 VSSL VSSL mid0 VSS sg13_lv_nmos w=0.15u l=35u
xclamp_bottom0 mid0 VSSL VSS VSS sg13_lv_nmos w=0.15u l=35u
xclamp_top1 VSSL VSSL mid1 VSS sg13_lv_nmos w=0.15u l=35u
xclamp_bottom1 mid1 VSSL VSS VSS sg13_lv_nmos w=0.15u l=35u
xclamp_top2 VSSL VSSL mid2 VSS sg13_lv_nmos w=0.15u l=35u
xclamp_bottom2 mid2 VSSL VSS VSS sg13_lv_nmos w=0.15u l=35u
.ends tetgate_vssl_bias
