* tetgate hold static noise margin
.include circuits/tetgate_bitcell.sp
.include circuits/tetgate_vssl_bias.sp
.include benches/vssl_load.sp

* supply and cell
vdd vdd 0 {vdd}
xdut wbl wblb rbl 0 0 rgnd vssl_cell vdd 0 tetgate_bitcell

* latch ground
* The bias block carries the stand-in for the array's 256 latches, beside
* the cell under test. Its level is found by an operating point of each state
* with the cell left alone, then held by vvssl through rvssl while the cell's
* curves are swept, as the latch ground's 3.1 pF holds it against one cell's
* noise. The curves are swept after a reset without the bias block and the
* stand-in, which took three quarters of the run time and moved the held
* level by nanovolts. The cell is the first instance, so the reset keeps its
* mismatch draw.
.param standin=1
.if (standin == 1)
vce ce 0 {vdd}
xbias vssl ce 0 tetgate_vssl_bias
vload vdd_load 0 {vdd}
xload vssl vdd_load 0 tetgate_vssl_load
.endif
rcell vssl_cell vssl 1e-3
vvssl vssl_hold 0 0
rvssl vssl_hold vssl 1e15

* column loads
xcwbl wbl 0 cparasitic c=8f
xcwblb wblb 0 cparasitic c=8f
xcrbl rbl 0 cparasitic c=8f
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vrgnd rgnd 0 0

* loop breaker
* Each latch node is forced in turn through a resistor that is shorted for
* its own sweep and opened for the other, so one instance keeps one
* mismatch draw for both curves.
vforce force 0 0
rforceq force xdut.q 1e-3
rforceqb force xdut.qb 1e15

* holding 0 on Q for the standby current
* The guess for the latch ground keeps the standby operating point off the
* cell's metastable one. Without it 72 of 100 samples at slow_fast settled
* with Q and QB near 0.47 V, whose crowbar current lifted the latch ground
* from 146 mV to about 195 mV.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd} v(vssl)=0.2

.control
let vmax = @vdd[dc]
let step = vmax / 400

* latch-ground levels, the cell left alone
* The levels pass through the reset as variables of six digits, as alter
* takes them.
alter rforceq = 1e15
alter rforceqb = 1e15
op
let level = v(vssl)
let vssl_enabled_mv = level * 1000
echo "vssl_enabled_mv = $&vssl_enabled_mv"
set level_enabled = $&level
alter vrgnd dc = $&vmax
alter vce dc = 0
op
let level = v(vssl)
let vssl_standby_mv = level * 1000
echo "vssl_standby_mv = $&vssl_standby_mv"
set level_standby = $&level

* the cell alone on the held latch ground
alterparam standin=0
reset
let vmax = @vdd[dc]
let step = vmax / 400

* enabled state, the footer on
alter vvssl dc = $level_enabled
alter rvssl = 1e-3
alter rforceq = 1e-3
alter rforceqb = 1e15
dc vforce 0 $&vmax $&step
wrdata enabled_qb.txt v(xdut.qb)
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforce 0 $&vmax $&step
wrdata enabled_q.txt v(xdut.q)

* standby state, read ground risen to the supply, the footer off
alter vrgnd dc = $&vmax
alter vvssl dc = $level_standby
alter rforceq = 1e-3
alter rforceqb = 1e15
dc vforce 0 $&vmax $&step
wrdata standby_qb.txt v(xdut.qb)
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforce 0 $&vmax $&step
wrdata standby_q.txt v(xdut.q)

* standby current of the holding cell at its latch-ground level, from every source at the supply
alter rforceq = 1e15
alter rforceqb = 1e15
op
let cell_standby_na = -(i(vdd) + i(vwbl) + i(vwblb) + i(vrbl) + i(vrgnd)) * 1e9
echo "cell_standby_na = $&cell_standby_na"
.endc
.end
