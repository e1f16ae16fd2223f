* tetgate latch-ground bias start-up
* The bias block in standby carries a stand-in for the array's leakage. The
* latch ground is about 3.1 pF in the macro and 2.8 pF here (README), charged
* by 88 nA at fast and by 90 pA at slow.
.include circuits/tetgate_vssl_bias.sp

.include benches/vssl_load.sp

.options method=gear reltol=1e-4

* standby: the footer's gate is low
vdd vdd 0 {vdd}
vce ce 0 0
xbias vssl ce 0 tetgate_vssl_bias
xload vssl vdd_load 0 tetgate_vssl_load
vmeter vdd vdd_load 0

* start level
* The latch ground is held by a switch for the operating point and the first
* nanosecond, then let go. Both starts run on this one instance, so they share
* one mismatch draw. Both take their operating point at 0, and the start from
* the supply ramps the held level up in the first half nanosecond: an
* operating point with the latch ground at the supply failed at slow, and
* that run settled 2.9 mV lower than the start from 0.
vhold hold 0 pwl(0 1 1n 1 1.1n 0)
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15
vstart start 0 pwl(0 0 0.5n 0)
shold vssl start hold 0 release

.control
let vmax = @vdd[dc]

* start from 0
* Steps grow to 50 ms once the level moves slowly; 2 s is more than ten
* settling times at every corner.
tran 1n 2 0 50m
rusage totiter traniter tranpoints
meas tran low_end find v(vssl) at=2
meas tran low_before find v(vssl) at=1.5
meas tran array_end find i(vmeter) at=2
let low_near = low_end - 0.01
meas tran t_low when v(vssl)=$&low_near rise=1
let settle_low_ms = t_low * 1000
let vssl_low_mv = low_end * 1000
let vssl_drift_mv = abs(low_end - low_before) * 1000
let array_na = array_end * 1e9
echo "settle_low_ms = $&settle_low_ms"
echo "vssl_low_mv = $&vssl_low_mv"
echo "vssl_drift_mv = $&vssl_drift_mv"
echo "array_na = $&array_na"

* start from the supply
alter @vstart[pwl] = [ 0 0 0.5n $&vmax ]
tran 1n 2 0 50m
rusage totiter traniter tranpoints
meas tran high_start find v(vssl) at=1n
meas tran high_end find v(vssl) at=2
let high_near = high_end + 0.01
meas tran t_high when v(vssl)=$&high_near fall=1
let settle_high_ms = t_high * 1000
let vssl_high_mv = high_end * 1000
echo "settle_high_ms = $&settle_high_ms"
echo "vssl_high_mv = $&vssl_high_mv"

* compare the two starts
let vssl_low_mv = tran1.vssl_low_mv
let vssl_mv = (vssl_high_mv gt vssl_low_mv) * vssl_high_mv + (vssl_high_mv le vssl_low_mv) * vssl_low_mv
let vssl_spread_mv = abs(vssl_high_mv - vssl_low_mv)
echo "vssl_mv = $&vssl_mv"
echo "vssl_spread_mv = $&vssl_spread_mv"
.endc
.end
