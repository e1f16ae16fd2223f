* tetgate latch-ground bias start-up
* The bias block in standby carries a stand-in for the array's leakage. The
* latch ground is started once at 0 and once at the supply, and both runs go
* on until it has settled: about 2 pF charged by picoamperes when cold.
.include circuits/tetgate_vssl_bias.sp

.include benches/vssl_load.sp

.options method=gear reltol=1e-4

* standby: the footer's gate is low
vdd vdd 0 {vdd}
vce ce 0 0
xbias_low vssl_low ce 0 tetgate_vssl_bias
xload_low vssl_low vdd_low 0 tetgate_vssl_load
vmeter_low vdd vdd_low 0
xbias_high vssl_high ce 0 tetgate_vssl_bias
xload_high vssl_high vdd 0 tetgate_vssl_load

* start levels
* Each latch ground is held by a switch for the operating point and the first
* nanosecond, then let go.
vhold hold 0 pwl(0 1 1n 1 1.1n 0)
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15
vstart_low start_low 0 0
vstart_high start_high 0 {vdd}
shold_low vssl_low start_low hold 0 release
shold_high vssl_high start_high hold 0 release

.control
* Steps grow to 50 ms once the level moves slowly; 2 s is more than ten
* settling times at slow, the coldest and least leaky corner.
tran 1n 2 0 50m
meas tran low_end find v(vssl_low) at=2
meas tran high_end find v(vssl_high) at=2
meas tran low_before find v(vssl_low) at=1.5
meas tran array_end find i(vmeter_low) at=2
let low_near = low_end - 0.01
let high_near = high_end + 0.01
meas tran t_low when v(vssl_low)=$&low_near rise=1
meas tran t_high when v(vssl_high)=$&high_near fall=1
let settle_low_ms = t_low * 1000
let settle_high_ms = t_high * 1000
echo "settle_low_ms = $&settle_low_ms"
echo "settle_high_ms = $&settle_high_ms"
let vssl_low_mv = low_end * 1000
let vssl_high_mv = high_end * 1000
let vssl_mv = (vssl_high_mv gt vssl_low_mv) * vssl_high_mv + (vssl_high_mv le vssl_low_mv) * vssl_low_mv
let vssl_spread_mv = abs(vssl_high_mv - vssl_low_mv)
let vssl_drift_mv = abs(low_end - low_before) * 1000
let array_na = array_end * 1e9
echo "vssl_low_mv = $&vssl_low_mv"
echo "vssl_high_mv = $&vssl_high_mv"
echo "vssl_drift_mv = $&vssl_drift_mv"
echo "array_na = $&array_na"
echo "vssl_mv = $&vssl_mv"
echo "vssl_spread_mv = $&vssl_spread_mv"
.endc
.end
