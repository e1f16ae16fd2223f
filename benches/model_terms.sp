* tetgate model: static terms of the read access at one supply
* tetgate/model_bench.py puts the corner's header, the netlist, ".param
* vcell" and the wire loads of RBL outside the tile (rbl_ff, rbl_wblb_ff)
* ahead of this deck.

vdd vdd 0 {vcell}
vss vss 0 0

* column 0: the tile with its precharge, keeper and sense, 12 idle cells
* and their wire, RBL forced
vrbl rbl 0 dc {vcell} ac 1
xtile vdd vdd rbl vdd vdd vdd 0 0 0 0 0 0 0 0 vss 0 vdd so q vdd vss vdd vss tetgate_tile
xcq q vss cparasitic c=2f
xcrbl rbl vss cparasitic c={rbl_ff * 1e-15}
xcrblc rbl vdd cparasitic c={rbl_wblb_ff * 1e-15}
xcol4 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol5 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol6 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol7 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol8 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol9 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol10 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol11 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol12 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol13 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol14 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell
xcol15 vdd vdd rbl 0 0 0 0 vdd vss tetgate_bitcell

* read stacks: a selected row of ones on the read-ground footer, one RBL swept
* The other 15 bitlines stay at the supply, where their stacks draw most.
* Each cell's one is held through its write port, because the nodesets of a
* DC run did not keep it.
vclk_on clk_on 0 {vcell}
xcontrol clk_on vss vdd vss pcb_c ren_c wren_c ce rgnd vddz vddw vssz vdd vss tetgate_control
vstack stack_rbl 0 {vcell}
xstack0 vdd 0 stack_rbl vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack1 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack2 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack3 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack4 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack5 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack6 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack7 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack8 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack9 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack10 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack11 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack12 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack13 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack14 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell
xstack15 vdd 0 vdd vdd vdd rgnd 0 vdd vss tetgate_bitcell

.options method=gear reltol=1e-4
.control
* figures pass between analyses as variables, because each analysis
* starts a new plot that has none of the earlier vectors
let vmax = @vdd[dc]
set vtop = $&vmax
let half = vmax / 2
set vhalf = $&half

* sense trip: RBL where SO crosses half the supply
let step = -0.001
dc vrbl $&vmax 0 $&step
meas dc trip_v when v(so)=$vhalf cross=1
let dv_v = $vtop - trip_v
echo "trip_v = $&trip_v"
echo "dv_v = $&dv_v"
set trip = $&trip_v

* keeper current over the swing, SO low until the trip
let keeper = i(vrbl)
let swing = v(rbl) ge $trip
let keeper_ua = 1e6 * mean(keeper * swing) / mean(swing)
echo "keeper_ua = $&keeper_ua"
set keeper_ua = $&keeper_ua

* read stack current over the swing
let stack_step = -0.001
dc vstack $vtop $trip $&stack_step
let read_ua = -1e6 * mean(i(vstack))
echo "read_ua = $&read_ua"
set read_ua = $&read_ua

* lowest stored one of the 16 stacks over that sweep
let stored = vector(16)
let stored[0] = vecmin(v(xstack0.q))
let stored[1] = vecmin(v(xstack1.q))
let stored[2] = vecmin(v(xstack2.q))
let stored[3] = vecmin(v(xstack3.q))
let stored[4] = vecmin(v(xstack4.q))
let stored[5] = vecmin(v(xstack5.q))
let stored[6] = vecmin(v(xstack6.q))
let stored[7] = vecmin(v(xstack7.q))
let stored[8] = vecmin(v(xstack8.q))
let stored[9] = vecmin(v(xstack9.q))
let stored[10] = vecmin(v(xstack10.q))
let stored[11] = vecmin(v(xstack11.q))
let stored[12] = vecmin(v(xstack12.q))
let stored[13] = vecmin(v(xstack13.q))
let stored[14] = vecmin(v(xstack14.q))
let stored[15] = vecmin(v(xstack15.q))
let stacks_q_v = vecmin(stored)
echo "stacks_q_v = $&stacks_q_v"

* column capacitance at the middle of the swing
let middle = ($vtop + $trip) / 2
alter vrbl dc = $&middle
ac lin 1 1meg 1meg
let c_rbl_ff = -1e15 * imag(i(vrbl)) / (2 * pi * 1e6)
echo "c_rbl_ff = $&c_rbl_ff"
set c_rbl_ff = $&c_rbl_ff

.endc
.end
