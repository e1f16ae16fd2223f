* tetgate model: timed terms of a read of a 1 at one supply
* tetgate/model_bench.py puts the corner's header, the netlist, the kit's
* cells, ".param vcell", the wire loads of RWL (rwl_ff), RGND (rgnd_ff),
* PCB (pcb_ff), of RBL0 outside the tile (rbl_ff, rbl_wblb_ff) and of a
* whole other column (column_ff, column_wblb_ff) ahead of this deck, and the
* sense trip and the run time, both set where marked, from
* benches/model_terms.sp.

vdd vdd 0 {vcell}
vss vss 0 0

* CLK through the control block, REN through the decoder to RWL0
vclk_source clk_source 0 pwl(0 0 1n 0 1.1n {vcell})
xbuffer clk clk_source vdd vss sg13g2_buf_1

* control and decoder
* No replica here, so DONE is held low and RWL stays up until CLK falls.
xcontrol clk vss vdd vss pcb ren wren ce rgnd vddz vddw vssz vdd vss tetgate_control
xdecoder vss vss vss vss ren vss vss rwl rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rrwl vddz vddw vssz vdd vss tetgate_decoder

* wire loads of the row, the read ground and the precharge line
xcrwl rwl vss cparasitic c={rwl_ff * 1e-15}
xcrgnd rgnd vss cparasitic c={rgnd_ff * 1e-15}
xcpcb pcb vss cparasitic c={pcb_ff * 1e-15}

* row 0 holds ones, and all 16 stacks pull through the read-ground footer
xselected vdd 0 rbl0 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow1 vdd vdd rbl1 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow2 vdd vdd rbl2 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow3 vdd vdd rbl3 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow4 vdd vdd rbl4 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow5 vdd vdd rbl5 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow6 vdd vdd rbl6 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow7 vdd vdd rbl7 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow8 vdd vdd rbl8 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow9 vdd vdd rbl9 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow10 vdd vdd rbl10 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow11 vdd vdd rbl11 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow12 vdd vdd rbl12 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow13 vdd vdd rbl13 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow14 vdd vdd rbl14 0 rwl rgnd 0 vdd vss tetgate_bitcell
xrow15 vdd vdd rbl15 0 rwl rgnd 0 vdd vss tetgate_bitcell
.ic v(xselected.q)={vcell} v(xrow1.q)={vcell} v(xrow2.q)={vcell} v(xrow3.q)={vcell} v(xrow4.q)={vcell} v(xrow5.q)={vcell} v(xrow6.q)={vcell} v(xrow7.q)={vcell} v(xrow8.q)={vcell} v(xrow9.q)={vcell} v(xrow10.q)={vcell} v(xrow11.q)={vcell} v(xrow12.q)={vcell} v(xrow13.q)={vcell} v(xrow14.q)={vcell} v(xrow15.q)={vcell}
.ic v(xselected.qb)=0 v(xrow1.qb)=0 v(xrow2.qb)=0 v(xrow3.qb)=0 v(xrow4.qb)=0 v(xrow5.qb)=0 v(xrow6.qb)=0 v(xrow7.qb)=0 v(xrow8.qb)=0 v(xrow9.qb)=0 v(xrow10.qb)=0 v(xrow11.qb)=0 v(xrow12.qb)=0 v(xrow13.qb)=0 v(xrow14.qb)=0 v(xrow15.qb)=0

* column 0: the tile with its precharge, keeper and sense, 12 idle cells
xtile vdd vdd rbl0 vdd vdd vdd 0 0 0 0 0 0 0 0 rgnd 0 pcb so0 q0 vddz vssz vdd vss tetgate_tile
xcq0 q0 vss cparasitic c=2f
xcrbl0 rbl0 vss cparasitic c={rbl_ff * 1e-15}
xcrblc0 rbl0 vdd cparasitic c={rbl_wblb_ff * 1e-15}
xread4 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread5 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread6 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread7 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread8 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread9 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread10 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread11 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread12 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread13 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread14 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell
xread15 vdd vdd rbl0 0 0 rgnd 0 vdd vss tetgate_bitcell

* columns 1 to 15: each reads its own one through its own read path
* Their idle cells are left out to keep the run short; their wire is in
* column_ff, as in the read_access bench.
xpre1 rbl1 pcb so1 vdd tetgate_precharge
xsense1 rbl1 so1 q1 vddz vssz vdd vss tetgate_sense
xcq1 q1 vss cparasitic c=2f
xcrbl1 rbl1 vss cparasitic c={column_ff * 1e-15}
xcrblc1 rbl1 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre2 rbl2 pcb so2 vdd tetgate_precharge
xsense2 rbl2 so2 q2 vddz vssz vdd vss tetgate_sense
xcq2 q2 vss cparasitic c=2f
xcrbl2 rbl2 vss cparasitic c={column_ff * 1e-15}
xcrblc2 rbl2 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre3 rbl3 pcb so3 vdd tetgate_precharge
xsense3 rbl3 so3 q3 vddz vssz vdd vss tetgate_sense
xcq3 q3 vss cparasitic c=2f
xcrbl3 rbl3 vss cparasitic c={column_ff * 1e-15}
xcrblc3 rbl3 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre4 rbl4 pcb so4 vdd tetgate_precharge
xsense4 rbl4 so4 q4 vddz vssz vdd vss tetgate_sense
xcq4 q4 vss cparasitic c=2f
xcrbl4 rbl4 vss cparasitic c={column_ff * 1e-15}
xcrblc4 rbl4 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre5 rbl5 pcb so5 vdd tetgate_precharge
xsense5 rbl5 so5 q5 vddz vssz vdd vss tetgate_sense
xcq5 q5 vss cparasitic c=2f
xcrbl5 rbl5 vss cparasitic c={column_ff * 1e-15}
xcrblc5 rbl5 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre6 rbl6 pcb so6 vdd tetgate_precharge
xsense6 rbl6 so6 q6 vddz vssz vdd vss tetgate_sense
xcq6 q6 vss cparasitic c=2f
xcrbl6 rbl6 vss cparasitic c={column_ff * 1e-15}
xcrblc6 rbl6 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre7 rbl7 pcb so7 vdd tetgate_precharge
xsense7 rbl7 so7 q7 vddz vssz vdd vss tetgate_sense
xcq7 q7 vss cparasitic c=2f
xcrbl7 rbl7 vss cparasitic c={column_ff * 1e-15}
xcrblc7 rbl7 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre8 rbl8 pcb so8 vdd tetgate_precharge
xsense8 rbl8 so8 q8 vddz vssz vdd vss tetgate_sense
xcq8 q8 vss cparasitic c=2f
xcrbl8 rbl8 vss cparasitic c={column_ff * 1e-15}
xcrblc8 rbl8 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre9 rbl9 pcb so9 vdd tetgate_precharge
xsense9 rbl9 so9 q9 vddz vssz vdd vss tetgate_sense
xcq9 q9 vss cparasitic c=2f
xcrbl9 rbl9 vss cparasitic c={column_ff * 1e-15}
xcrblc9 rbl9 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre10 rbl10 pcb so10 vdd tetgate_precharge
xsense10 rbl10 so10 q10 vddz vssz vdd vss tetgate_sense
xcq10 q10 vss cparasitic c=2f
xcrbl10 rbl10 vss cparasitic c={column_ff * 1e-15}
xcrblc10 rbl10 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre11 rbl11 pcb so11 vdd tetgate_precharge
xsense11 rbl11 so11 q11 vddz vssz vdd vss tetgate_sense
xcq11 q11 vss cparasitic c=2f
xcrbl11 rbl11 vss cparasitic c={column_ff * 1e-15}
xcrblc11 rbl11 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre12 rbl12 pcb so12 vdd tetgate_precharge
xsense12 rbl12 so12 q12 vddz vssz vdd vss tetgate_sense
xcq12 q12 vss cparasitic c=2f
xcrbl12 rbl12 vss cparasitic c={column_ff * 1e-15}
xcrblc12 rbl12 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre13 rbl13 pcb so13 vdd tetgate_precharge
xsense13 rbl13 so13 q13 vddz vssz vdd vss tetgate_sense
xcq13 q13 vss cparasitic c=2f
xcrbl13 rbl13 vss cparasitic c={column_ff * 1e-15}
xcrblc13 rbl13 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre14 rbl14 pcb so14 vdd tetgate_precharge
xsense14 rbl14 so14 q14 vddz vssz vdd vss tetgate_sense
xcq14 q14 vss cparasitic c=2f
xcrbl14 rbl14 vss cparasitic c={column_ff * 1e-15}
xcrblc14 rbl14 vdd cparasitic c={column_wblb_ff * 1e-15}
xpre15 rbl15 pcb so15 vdd tetgate_precharge
xsense15 rbl15 so15 q15 vddz vssz vdd vss tetgate_sense
xcq15 q15 vss cparasitic c=2f
xcrbl15 rbl15 vss cparasitic c={column_ff * 1e-15}
xcrblc15 rbl15 vdd cparasitic c={column_wblb_ff * 1e-15}

.options method=gear reltol=1e-4
.control
save v(rwl) v(rbl0) v(so0) v(rgnd) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7) v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
let vmax = @vdd[dc]
let half = vmax / 2
let rail90 = 0.9 * vmax
tran 20p @STOP@
rusage totiter traniter tranpoints
meas tran t_rwl50 when v(rwl)=$&half rise=1
meas tran t_rwl90 when v(rwl)=$&rail90 rise=1
meas tran t_cross when v(rbl0)=@TRIP@ fall=1
meas tran t_so when v(so0)=$&half rise=1
meas tran rgnd_peak max v(rgnd) from=$&t_rwl50 to=$&t_so
let t_wl_ns = 1e9 * (t_rwl90 - t_rwl50)
let t_sense_ns = 1e9 * (t_so - t_cross)
let rgnd_peak_mv = 1000 * rgnd_peak
echo "t_wl_ns = $&t_wl_ns"
echo "t_sense_ns = $&t_sense_ns"
echo "rgnd_peak_mv = $&rgnd_peak_mv"

* lowest sense output of the other columns at the end of the run
let last = length(v(so1)) - 1
let others = vector(15)
let others[0] = v(so1)[last]
let others[1] = v(so2)[last]
let others[2] = v(so3)[last]
let others[3] = v(so4)[last]
let others[4] = v(so5)[last]
let others[5] = v(so6)[last]
let others[6] = v(so7)[last]
let others[7] = v(so8)[last]
let others[8] = v(so9)[last]
let others[9] = v(so10)[last]
let others[10] = v(so11)[last]
let others[11] = v(so12)[last]
let others[12] = v(so13)[last]
let others[13] = v(so14)[last]
let others[14] = v(so15)[last]
let others_so_v = vecmin(others)
echo "others_so_v = $&others_so_v"
.endc
.end
