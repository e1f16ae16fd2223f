* tetgate model: one cell's margins at one supply
* tetgate/model_bench.py puts the corner's header with the kit's mismatch
* sections, a seed, the netlist and ".param vcell" ahead of this deck.
* The latch-ground levels are found with the bias block and the array's
* stand-in in the circuit, then held while the cell's curves are swept
* after a reset that leaves both out, because they took four fifths of the
* run time. Through the 1 mOhm hold their currents would move the held level
* by under a nanovolt. The cell is the first instance, so every reset keeps
* its mismatch draw.

* stored state: 1 for Q high, 0 for QB high
.param qstart=1
.param standin=1

* cell on a held latch ground
vdd vdd 0 {vcell}
xdut wbl wblb rbl wwl rwl rgnd vssl_cell vdd 0 tetgate_bitcell
.if (standin == 1)
vce ce 0 {vcell}
xbias vssl ce 0 tetgate_vssl_bias
vload vdd_load 0 {vcell}
xload vssl vdd_load 0 tetgate_vssl_load
.endif
rcell vssl_cell vssl 1e-3
vvssl vssl_hold 0 0
rvssl vssl_hold vssl 1e15

* column loads
xcwbl wbl 0 cparasitic c=8f
xcwblb wblb 0 cparasitic c=8f
xcrbl rbl 0 cparasitic c=8f
vwbl wbl 0 {vcell}
vwblb wblb 0 {vcell}
vrbl rbl 0 {vcell}
vrgnd rgnd 0 0
vwwl wwl 0 0
vrwl rwl 0 0

* forcing source for the transfer curves
vforce force 0 0
rforceq force xdut.q 1e-3
rforceqb force xdut.qb 1e15

.options itl1=1000
.nodeset v(xdut.q)={qstart * vcell} v(xdut.qb)={(1 - qstart) * vcell}
.control
* latch-ground levels, the cell left alone
* The levels pass through each reset in the const plot, at full precision.
alter rforceq = 1e15
op
let vssl_enabled = v(vssl)
print vssl_enabled
setplot const
let level_enabled = op1.vssl_enabled

* standby: read ground at the supply, bias block disabled
let vmax = @vdd[dc]
alter vrgnd dc = $&vmax
alter vce dc = 0
op
let vssl_standby = v(vssl)
print vssl_standby
setplot const
let level_standby = op2.vssl_standby

* enabled again, ahead of the half-select curves
alter vrgnd dc = 0
alter vce dc = $&vmax
op
let vssl_half_select = v(vssl)
print vssl_half_select
setplot const
let level_half_select = op3.vssl_half_select

* QB high, ahead of the write trip from the WBLB side
alterparam qstart=0
reset
alter rforceq = 1e15
op
let vssl_flipped = v(vssl)
print vssl_flipped
setplot const
let level_flipped = op4.vssl_flipped

* the cell alone on the held latch ground
alterparam standin=0
alterparam qstart=1
reset
let vmax = @vdd[dc]
let step = vmax / 200

* hold, enabled
alter vvssl dc = const.level_enabled
alter rvssl = 1e-3
alter rforceq = 1e-3
dc vforce 0 $&vmax $&step
wrdata enabled_qb.txt v(xdut.qb)
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforce 0 $&vmax $&step
wrdata enabled_q.txt v(xdut.q)

* hold, standby: read ground at the supply
alter vrgnd dc = $&vmax
alter rforceqb = 1e15
alter vvssl dc = const.level_standby
alter rvssl = 1e-3
alter rforceq = 1e-3
dc vforce 0 $&vmax $&step
wrdata standby_qb.txt v(xdut.qb)
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforce 0 $&vmax $&step
wrdata standby_q.txt v(xdut.q)

* half-select: write wordline high, both write bitlines high
alter vrgnd dc = 0
alter rforceqb = 1e15
alter vvssl dc = const.level_half_select
alter rvssl = 1e-3
alter vwwl dc = $&vmax
alter rforceq = 1e-3
dc vforce 0 $&vmax $&step
wrdata half_select_qb.txt v(xdut.qb)
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforce 0 $&vmax $&step
wrdata half_select_q.txt v(xdut.q)

* write trip: Q starts high, WBL swept down until the cell flips
* The wordline sits 20 mV low, as its driver leaves it in a write.
alter rforceqb = 1e15
let wwl_level = vmax - 0.02
alter vwwl dc = $&wwl_level
let wstep = -0.001
dc vwbl $&vmax 0 $&wstep
wrdata wbl_q.txt v(xdut.q)
wrdata wbl_qb.txt v(xdut.qb)

* read stack with Q high, RBL at the supply, read ground at 0
alter vwwl dc = 0
alter vwbl dc = $&vmax
alter vforce dc = $&vmax
alter rforceq = 1e-3
alter vrwl dc = $&vmax
op
let read_ua = -i(vrbl) * 1e6
echo "read_ua = $&read_ua"

* write trip from the other side: QB starts high, WBLB swept down
* A DC sweep starts from the nodesets, and a new qstart reaches them only
* through a reset, which drops every alter and the vectors of the analyses
* above. The mismatch draw is kept.
alterparam qstart=0
reset
alter rforceq = 1e15
alter rforceqb = 1e15
alter vvssl dc = const.level_flipped
alter rvssl = 1e-3
let wwl_level = vmax - 0.02
let wstep = -0.001
alter vwwl dc = $&wwl_level
dc vwblb $&vmax 0 $&wstep
wrdata wblb_q.txt v(xdut.q)
wrdata wblb_qb.txt v(xdut.qb)
.endc
.end
