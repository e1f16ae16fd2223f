* tetgate model: latch-ground levels of one cell's margins at one supply
* tetgate/model_bench.py puts the corner's header with the kit's mismatch
* sections, a seed, the netlist and ".param vcell" ahead of this deck, and
* hands the levels to benches/model_cell.sp. The cell is the first instance
* in both decks, so it takes the same mismatch draw in both.

* stored state: 1 for Q high, 0 for QB high
.param qstart=1

* cell, latch-ground bias and its stand-in for the array
vdd vdd 0 {vcell}
xdut wbl wblb rbl wwl rwl rgnd vssl_cell vdd 0 tetgate_bitcell
vce ce 0 {vcell}
xbias vssl ce 0 tetgate_vssl_bias
vload vdd_load 0 {vcell}
xload vssl vdd_load 0 tetgate_vssl_load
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
set numdgt=15
let vmax = @vdd[dc]

* enabled: the bias block's operating point, the latch left free
alter rforceq = 1e15
op
let vssl_enabled = v(vssl)
print vssl_enabled

* standby: read ground at the supply, bias block disabled
alter vrgnd dc = $&vmax
alter vce dc = 0
op
let vssl_standby = v(vssl)
print vssl_standby

* enabled again, ahead of the half-select curves
alter vrgnd dc = 0
alter vce dc = $&vmax
op
let vssl_half_select = v(vssl)
print vssl_half_select

* QB high, ahead of the write trip from the WBLB side
alterparam qstart=0
reset
alter rforceq = 1e15
op
let vssl_flipped = v(vssl)
print vssl_flipped
.endc
.end
