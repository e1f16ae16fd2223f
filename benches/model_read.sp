* tetgate model: timed terms of a read of a 1 at one supply
* tetgate/model_bench.py puts the corner's header, the netlist, the kit's
* cells, ".param vcell", the wire loads of RWL (rwl_ff) and of RBL outside
* the tile (rbl_ff, rbl_wblb_ff) ahead of this deck, and the sense trip
* and the run time, both set where marked, from benches/model_terms.sp.

vdd vdd 0 {vcell}
vss vss 0 0

* CLK through the control block, REN through the decoder to RWL0
vclk_source clk_source 0 pwl(0 0 1n 0 1.1n {vcell})
xbuffer clk clk_source vdd vss sg13g2_buf_1
xcontrol clk vss vdd pcb ren wren ce rgnd vddz vddw vssz vdd vss tetgate_control
xdecoder vss vss vss vss ren vss rwl rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddz vddw vssz vdd vss tetgate_decoder
xcrwl rwl vss cparasitic c={rwl_ff * 1e-15}

* row 0 holds ones: column 0's cell reads onto the column below, the other
* 15 stacks pull their share through the same read-ground footer
xselected vdd 0 rbl_read 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow1 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow2 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow3 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow4 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow5 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow6 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow7 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow8 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow9 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow10 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow11 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow12 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow13 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow14 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
xrow15 vdd vdd vdd 0 rwl 0 0 vdd vss tetgate_bitcell
.ic v(xselected.q)={vcell} v(xselected.qb)=0

* column 0: the tile with its precharge, keeper and sense, 12 idle cells
xtile vdd vdd rbl_read vdd vdd vdd 0 0 0 0 0 0 0 0 vss 0 pcb so q vddz vssz vdd vss tetgate_tile
xcq q vss cparasitic c=2f
xcrbl rbl_read vss cparasitic c={rbl_ff * 1e-15}
xcrblc rbl_read vdd cparasitic c={rbl_wblb_ff * 1e-15}
xread4 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread5 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread6 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread7 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread8 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread9 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread10 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread11 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread12 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread13 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread14 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell
xread15 vdd vdd rbl_read 0 0 0 0 vdd vss tetgate_bitcell

* The other 15 senses switch with column 0 and load VDDZ and VSSZ as in
* an all-ones read; a copy of RBL drives them, so they add no load to it.
erbl_copy rbl_copy 0 rbl_read 0 1
xsense1 rbl_copy so1 q1 vddz vssz vdd vss tetgate_sense
xcq1 q1 vss cparasitic c=2f
xsense2 rbl_copy so2 q2 vddz vssz vdd vss tetgate_sense
xcq2 q2 vss cparasitic c=2f
xsense3 rbl_copy so3 q3 vddz vssz vdd vss tetgate_sense
xcq3 q3 vss cparasitic c=2f
xsense4 rbl_copy so4 q4 vddz vssz vdd vss tetgate_sense
xcq4 q4 vss cparasitic c=2f
xsense5 rbl_copy so5 q5 vddz vssz vdd vss tetgate_sense
xcq5 q5 vss cparasitic c=2f
xsense6 rbl_copy so6 q6 vddz vssz vdd vss tetgate_sense
xcq6 q6 vss cparasitic c=2f
xsense7 rbl_copy so7 q7 vddz vssz vdd vss tetgate_sense
xcq7 q7 vss cparasitic c=2f
xsense8 rbl_copy so8 q8 vddz vssz vdd vss tetgate_sense
xcq8 q8 vss cparasitic c=2f
xsense9 rbl_copy so9 q9 vddz vssz vdd vss tetgate_sense
xcq9 q9 vss cparasitic c=2f
xsense10 rbl_copy so10 q10 vddz vssz vdd vss tetgate_sense
xcq10 q10 vss cparasitic c=2f
xsense11 rbl_copy so11 q11 vddz vssz vdd vss tetgate_sense
xcq11 q11 vss cparasitic c=2f
xsense12 rbl_copy so12 q12 vddz vssz vdd vss tetgate_sense
xcq12 q12 vss cparasitic c=2f
xsense13 rbl_copy so13 q13 vddz vssz vdd vss tetgate_sense
xcq13 q13 vss cparasitic c=2f
xsense14 rbl_copy so14 q14 vddz vssz vdd vss tetgate_sense
xcq14 q14 vss cparasitic c=2f
xsense15 rbl_copy so15 q15 vddz vssz vdd vss tetgate_sense
xcq15 q15 vss cparasitic c=2f

.options method=gear reltol=1e-4
.control
save v(rwl) v(rbl_read) v(so)
let vmax = @vdd[dc]
let half = vmax / 2
let rail90 = 0.9 * vmax
tran 20p @STOP@
meas tran t_rwl50 when v(rwl)=$&half rise=1
meas tran t_rwl90 when v(rwl)=$&rail90 rise=1
meas tran t_cross when v(rbl_read)=@TRIP@ fall=1
meas tran t_so when v(so)=$&half rise=1
let t_wl_ns = 1e9 * (t_rwl90 - t_rwl50)
let t_sense_ns = 1e9 * (t_so - t_cross)
echo "t_wl_ns = $&t_wl_ns"
echo "t_sense_ns = $&t_sense_ns"
.endc
.end
