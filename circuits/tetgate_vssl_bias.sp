* tetgate latch-ground bias
* While the macro is enabled the footer ties the latch ground to VSS. In
* standby the footer is off and the latch ground rises until the clamp and
* the footer's own off current carry the array's leakage.
.subckt tetgate_vssl_bias VSSL CE VSS

* footer
* 56 um: a fully masked write (16 half-selected cells) lifts the latch ground 14 mV at fast_slow with 32 um (bit_write)
xfoot VSSL CE VSS VSS sg13_lv_nmos w=56.0u l=0.13u ng=28

* standby clamp
* Two diodes of the pull-downs' own type in series, at the lv NMOS's weakest size (a longer one leaks more).
* One alone settles at 0.246 V at fast beside a 32 um footer (stand-in, vssl_startup), under the 0.25 V that
* the leakage budget needs; the pair settles 28 mV higher.
xclamp_top VSSL VSSL mid VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_bottom mid VSSL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tetgate_vssl_bias
