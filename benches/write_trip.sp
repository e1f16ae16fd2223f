* tetgate write trip point
.include circuits/tetgate_bitcell.sp
.include circuits/tetgate_wl_driver.sp

* supply and cell
vdd vdd 0 {vdd}
xdut wbl wblb rbl wwl 0 rgnd 0 vdd 0 tetgate_bitcell

* write wordline through its driver
* The driver's rail sits at the lowest level that the wwl_droop row allows
* during a write, 20 mV below VDD.
vvddw vddw 0 {vdd - 0.02}
vwl_in wl_in 0 0
xdriver wl_in wwl vddw 0 tetgate_wl_driver
xcwwl wwl 0 cparasitic c=6f

* column loads
xcwbl wbl 0 cparasitic c=8f
xcwblb wblb 0 cparasitic c=8f
xcrbl rbl 0 cparasitic c=8f
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vrgnd rgnd 0 0

* stored one on Q
* More DC iterations let a few mismatch samples reach the operating point
* directly instead of through ngspice's transient fallback.
.options itl1=1000
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
let vmax = @vdd[dc]
let step = -0.001
dc vwbl $&vmax 0 $&step

* write the sweep for tetgate.write_trip, which judges the start state
wrdata wbl_q.txt v(xdut.q)
wrdata wbl_qb.txt v(xdut.qb)
let q_start_mv = 1000 * v(xdut.q)[0]
let wwl_mv = 1000 * v(wwl)[0]
echo "q_start_mv = $&q_start_mv"
echo "wwl_mv = $&wwl_mv"
.endc
.end
