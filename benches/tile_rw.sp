* tetgate core tile: column 0 written and read back through its own read path
* Four write slots put 1 0 0 1 into rows 0 to 3 of column 0 (column 1 gets
* the inverse), four read slots read them back through the tile's precharge,
* keeper and sense stage, then the same with the inverse data. Each slot is
* 20 ns. Between writes both write bitlines rest high; the precharge is on
* except during a read.
.include circuits/tetgate_bitcell.sp
.include circuits/tetgate_precharge.sp
.include circuits/tetgate_sense.sp
.include circuits/tetgate_tile.sp

.options method=gear reltol=1e-4

* supplies: the enabled state, footers on
vdd vdd 0 {vdd}
vss vss 0 0
vvssl vssl 0 0
vrgnd rgnd 0 0

* write bitlines, driven low only for the data of a write slot
vwbl0 wbl0 0 pwl(0 {vdd} 20.95n {vdd} 21.05n 0 54.95n 0 55.05n {vdd} 160.95n {vdd} 161.05n 0 174.95n 0 175.05n {vdd} 220.95n {vdd} 221.05n 0 234.95n 0 235.05n {vdd})
vwblb0 wblb0 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 14.95n 0 15.05n {vdd} 60.95n {vdd} 61.05n 0 74.95n 0 75.05n {vdd} 180.95n {vdd} 181.05n 0 214.95n 0 215.05n {vdd})
* column 1 holds the inverse of column 0
vwbl1 wbl1 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 14.95n 0 15.05n {vdd} 60.95n {vdd} 61.05n 0 74.95n 0 75.05n {vdd} 180.95n {vdd} 181.05n 0 214.95n 0 215.05n {vdd})
vwblb1 wblb1 0 pwl(0 {vdd} 20.95n {vdd} 21.05n 0 54.95n 0 55.05n {vdd} 160.95n {vdd} 161.05n 0 174.95n 0 175.05n {vdd} 220.95n {vdd} 221.05n 0 234.95n 0 235.05n {vdd})

* write wordlines: row r in slots r and r + 8, 10 ns inside its bitline data
vwwl0 wwl0 0 pulse(0 {vdd} 3n 0.1n 0.1n 10n 160n)
vwwl1 wwl1 0 pulse(0 {vdd} 23n 0.1n 0.1n 10n 160n)
vwwl2 wwl2 0 pulse(0 {vdd} 43n 0.1n 0.1n 10n 160n)
vwwl3 wwl3 0 pulse(0 {vdd} 63n 0.1n 0.1n 10n 160n)

* read wordlines: row r in slots r + 4 and r + 12
vrwl0 rwl0 0 pulse(0 {vdd} 82n 0.1n 0.1n 10n 160n)
vrwl1 rwl1 0 pulse(0 {vdd} 102n 0.1n 0.1n 10n 160n)
vrwl2 rwl2 0 pulse(0 {vdd} 122n 0.1n 0.1n 10n 160n)
vrwl3 rwl3 0 pulse(0 {vdd} 142n 0.1n 0.1n 10n 160n)

* precharge off from 1 ns before each read wordline to 1 ns after it
vpcb pcb 0 pwl(0 0 80.95n 0 81.05n {vdd} 92.95n {vdd} 93.05n 0 100.95n 0 101.05n {vdd} 112.95n {vdd} 113.05n 0 120.95n 0 121.05n {vdd} 132.95n {vdd} 133.05n 0 140.95n 0 141.05n {vdd} 152.95n {vdd} 153.05n 0 240.95n 0 241.05n {vdd} 252.95n {vdd} 253.05n 0 260.95n 0 261.05n {vdd} 272.95n {vdd} 273.05n 0 280.95n 0 281.05n {vdd} 292.95n {vdd} 293.05n 0 300.95n 0 301.05n {vdd} 312.95n {vdd} 313.05n 0)

* the tile; column 1's read bitline is held by a kit PMOS like a precharge
xdut wbl0 wblb0 rbl0 wbl1 wblb1 rbl1 wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 rgnd vssl pcb so0 q0 vdd vss vdd vss tetgate_tile
xpre1 rbl1 pcb vdd vdd sg13_lv_pmos w=0.50u l=0.13u
* Q0 drives one kit buffer
xload q_load q0 vdd vss sg13g2_buf_1

.control
save v(q0) v(rbl0)
tran 10p 320n
rusage totiter traniter tranpoints
* Q0 half a nanosecond before each read wordline falls
meas tran q_r0 find v(q0) at=91.5n
meas tran q_r1 find v(q0) at=111.5n
meas tran q_r2 find v(q0) at=131.5n
meas tran q_r3 find v(q0) at=151.5n
meas tran q_s0 find v(q0) at=251.5n
meas tran q_s1 find v(q0) at=271.5n
meas tran q_s2 find v(q0) at=291.5n
meas tran q_s3 find v(q0) at=311.5n
let half = @vdd[dc] / 2
* expected: 1 0 0 1, then 0 1 1 0
let errors = (q_r0 lt half) + (q_r1 gt half) + (q_r2 gt half) + (q_r3 lt half)
let errors = errors + (q_s0 gt half) + (q_s1 lt half) + (q_s2 lt half) + (q_s3 gt half)
* the weakest level read, as a fraction of the supply
let margins = vector(8)
let margins[0] = q_r0 / @vdd[dc]
let margins[1] = 1 - q_r1 / @vdd[dc]
let margins[2] = 1 - q_r2 / @vdd[dc]
let margins[3] = q_r3 / @vdd[dc]
let margins[4] = 1 - q_s0 / @vdd[dc]
let margins[5] = q_s1 / @vdd[dc]
let margins[6] = q_s2 / @vdd[dc]
let margins[7] = 1 - q_s3 / @vdd[dc]
let worst_level_pct = vecmin(margins) * 100
echo "worst_level_pct = $&worst_level_pct"
echo "bit_errors = $&errors"
.endc
.end
