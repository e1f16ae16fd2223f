* column read
.include circuits/tetgate_bitcell.sp
.include circuits/tetgate_precharge.sp
.include circuits/tetgate_sense.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=0.8

* supply the column
vdd vdd 0 {vdd}
vss vss 0 0
vce ce 0 {vdd}
vce_b ce_b 0 0

* stand in for the macro's header, footer and read footer
xheader vddz ce_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xfooter vssz ce vss vss sg13_lv_nmos w=4u l=0.13u
xread_footer rgnd ce vss vss sg13_lv_nmos w=4u l=0.13u

* step through precharge, read row 0, precharge, read row 1, precharge
vpcb pcb_in 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vrwl0 rwl0_in 0 pwl(0 0 20.5n 0 20.6n {vdd} 39.5n {vdd} 39.6n 0)
vrwl1 rwl1_in 0 pwl(0 0 60.5n 0 60.6n {vdd} 79.5n {vdd} 79.6n 0)

* drive PCB and both wordlines through kit buffers
xpcb_a pcb_mid pcb_in vdd vss sg13g2_buf_1
xpcb_b pcb pcb_mid vdd vss sg13g2_buf_4
xpcb_wire pcb vss cparasitic c=6f
xrwl0_a rwl0_mid rwl0_in vdd vss sg13g2_buf_1
xrwl0_b rwl0 rwl0_mid vdd vss sg13g2_buf_4
xrwl0_wire rwl0 vss cparasitic c=6f
xrwl1_a rwl1_mid rwl1_in vdd vss sg13g2_buf_1
xrwl1_b rwl1 rwl1_mid vdd vss sg13g2_buf_4
xrwl1_wire rwl1 vss cparasitic c=6f

* build column 0 with row 0 at 1, row 1 at 0 and rows 2 to 15 at 1
* The selected cell's RBL pin goes through vstack to measure its stack current.
vstack rbl cell 0
xc0 vdd vdd cell vss rwl0 rgnd vss vdd vss tetgate_bitcell
xc1 vdd vdd rbl vss rwl1 rgnd vss vdd vss tetgate_bitcell
xc2 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc3 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc4 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc5 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc6 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc7 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc8 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc9 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc10 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc11 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc12 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc13 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc14 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xc15 vdd vdd rbl vss vss rgnd vss vdd vss tetgate_bitcell
xrbl_wire rbl vss cparasitic c=8f
xprecharge rbl pcb so vdd tetgate_precharge
xsense rbl so q vddz vssz vdd vss tetgate_sense

* load Q with a kit flop and its wire
xflop flop_q flop_qn vss q vdd vdd vss sg13g2_dfrbp_1
xq_wire q vss cparasitic c=5f

* add columns 1 to 15 with row 0 at 1 (all-ones word) and row 1 at 0
* Rows 2 to 15 are left out there, and 4 fF is added to each wire for their RBL junctions (3.8 fF measured at typical).
xa1 vdd vdd rbl1 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb1 vdd vdd rbl1 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl1_wire rbl1 vss cparasitic c=12f
xprecharge1 rbl1 pcb so1 vdd tetgate_precharge
xsense1 rbl1 so1 q1 vddz vssz vdd vss tetgate_sense
xa2 vdd vdd rbl2 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb2 vdd vdd rbl2 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl2_wire rbl2 vss cparasitic c=12f
xprecharge2 rbl2 pcb so2 vdd tetgate_precharge
xsense2 rbl2 so2 q2 vddz vssz vdd vss tetgate_sense
xa3 vdd vdd rbl3 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb3 vdd vdd rbl3 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl3_wire rbl3 vss cparasitic c=12f
xprecharge3 rbl3 pcb so3 vdd tetgate_precharge
xsense3 rbl3 so3 q3 vddz vssz vdd vss tetgate_sense
xa4 vdd vdd rbl4 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb4 vdd vdd rbl4 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl4_wire rbl4 vss cparasitic c=12f
xprecharge4 rbl4 pcb so4 vdd tetgate_precharge
xsense4 rbl4 so4 q4 vddz vssz vdd vss tetgate_sense
xa5 vdd vdd rbl5 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb5 vdd vdd rbl5 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl5_wire rbl5 vss cparasitic c=12f
xprecharge5 rbl5 pcb so5 vdd tetgate_precharge
xsense5 rbl5 so5 q5 vddz vssz vdd vss tetgate_sense
xa6 vdd vdd rbl6 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb6 vdd vdd rbl6 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl6_wire rbl6 vss cparasitic c=12f
xprecharge6 rbl6 pcb so6 vdd tetgate_precharge
xsense6 rbl6 so6 q6 vddz vssz vdd vss tetgate_sense
xa7 vdd vdd rbl7 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb7 vdd vdd rbl7 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl7_wire rbl7 vss cparasitic c=12f
xprecharge7 rbl7 pcb so7 vdd tetgate_precharge
xsense7 rbl7 so7 q7 vddz vssz vdd vss tetgate_sense
xa8 vdd vdd rbl8 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb8 vdd vdd rbl8 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl8_wire rbl8 vss cparasitic c=12f
xprecharge8 rbl8 pcb so8 vdd tetgate_precharge
xsense8 rbl8 so8 q8 vddz vssz vdd vss tetgate_sense
xa9 vdd vdd rbl9 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb9 vdd vdd rbl9 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl9_wire rbl9 vss cparasitic c=12f
xprecharge9 rbl9 pcb so9 vdd tetgate_precharge
xsense9 rbl9 so9 q9 vddz vssz vdd vss tetgate_sense
xa10 vdd vdd rbl10 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb10 vdd vdd rbl10 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl10_wire rbl10 vss cparasitic c=12f
xprecharge10 rbl10 pcb so10 vdd tetgate_precharge
xsense10 rbl10 so10 q10 vddz vssz vdd vss tetgate_sense
xa11 vdd vdd rbl11 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb11 vdd vdd rbl11 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl11_wire rbl11 vss cparasitic c=12f
xprecharge11 rbl11 pcb so11 vdd tetgate_precharge
xsense11 rbl11 so11 q11 vddz vssz vdd vss tetgate_sense
xa12 vdd vdd rbl12 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb12 vdd vdd rbl12 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl12_wire rbl12 vss cparasitic c=12f
xprecharge12 rbl12 pcb so12 vdd tetgate_precharge
xsense12 rbl12 so12 q12 vddz vssz vdd vss tetgate_sense
xa13 vdd vdd rbl13 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb13 vdd vdd rbl13 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl13_wire rbl13 vss cparasitic c=12f
xprecharge13 rbl13 pcb so13 vdd tetgate_precharge
xsense13 rbl13 so13 q13 vddz vssz vdd vss tetgate_sense
xa14 vdd vdd rbl14 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb14 vdd vdd rbl14 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl14_wire rbl14 vss cparasitic c=12f
xprecharge14 rbl14 pcb so14 vdd tetgate_precharge
xsense14 rbl14 so14 q14 vddz vssz vdd vss tetgate_sense
xa15 vdd vdd rbl15 vss rwl0 rgnd vss vdd vss tetgate_bitcell
xb15 vdd vdd rbl15 vss rwl1 rgnd vss vdd vss tetgate_bitcell
xrbl15_wire rbl15 vss cparasitic c=12f
xprecharge15 rbl15 pcb so15 vdd tetgate_precharge
xsense15 rbl15 so15 q15 vddz vssz vdd vss tetgate_sense

* keep a spare sense stage for the trip point
vramp ramp 0 {vdd}
xtrip ramp trip_so trip_q vddz vssz vdd vss tetgate_sense

* store the data
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xa1.q)={vdd} v(xa1.qb)=0 v(xb1.q)=0 v(xb1.qb)={vdd}
.ic v(xa2.q)={vdd} v(xa2.qb)=0 v(xb2.q)=0 v(xb2.qb)={vdd}
.ic v(xa3.q)={vdd} v(xa3.qb)=0 v(xb3.q)=0 v(xb3.qb)={vdd}
.ic v(xa4.q)={vdd} v(xa4.qb)=0 v(xb4.q)=0 v(xb4.qb)={vdd}
.ic v(xa5.q)={vdd} v(xa5.qb)=0 v(xb5.q)=0 v(xb5.qb)={vdd}
.ic v(xa6.q)={vdd} v(xa6.qb)=0 v(xb6.q)=0 v(xb6.qb)={vdd}
.ic v(xa7.q)={vdd} v(xa7.qb)=0 v(xb7.q)=0 v(xb7.qb)={vdd}
.ic v(xa8.q)={vdd} v(xa8.qb)=0 v(xb8.q)=0 v(xb8.qb)={vdd}
.ic v(xa9.q)={vdd} v(xa9.qb)=0 v(xb9.q)=0 v(xb9.qb)={vdd}
.ic v(xa10.q)={vdd} v(xa10.qb)=0 v(xb10.q)=0 v(xb10.qb)={vdd}
.ic v(xa11.q)={vdd} v(xa11.qb)=0 v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xa12.q)={vdd} v(xa12.qb)=0 v(xb12.q)=0 v(xb12.qb)={vdd}
.ic v(xa13.q)={vdd} v(xa13.qb)=0 v(xb13.q)=0 v(xb13.qb)={vdd}
.ic v(xa14.q)={vdd} v(xa14.qb)=0 v(xb14.q)=0 v(xb14.qb)={vdd}
.ic v(xa15.q)={vdd} v(xa15.qb)=0 v(xb15.q)=0 v(xb15.qb)={vdd}
.ic v(rbl)={vdd} v(so)=0 v(q)=0

.options method=gear reltol=1e-4
.save v(vdd) v(pcb) v(rwl0) v(rwl1) v(rbl) v(so) v(q) v(rgnd) i(vstack) v(ramp) v(trip_so)

.control
tran 10p 100n
let vhalf = 0.5*v(vdd)[0]
let vfull = v(vdd)[0] - 0.01

* time the read of 1
meas tran t_wl when v(rwl0)=vhalf rise=1
meas tran t_so when v(so)=vhalf rise=1
meas tran t_q when v(q)=vhalf rise=1
meas tran rbl_so find v(rbl) at=t_so
meas tran so_at_half find v(so) when v(rbl)=vhalf fall=1
meas tran stack_peak max i(vstack) from=20n to=t_so
meas tran ground_peak max v(rgnd) from=20n to=40n
meas tran rbl_end find v(rbl) at=39.4n

* time the precharge after it
meas tran t_pcb when v(pcb)=vhalf fall=1
meas tran t_full when v(rbl)=vfull rise=1 from=40n

* settle the read of 0
meas tran rbl0_min min v(rbl) from=60n to=80n
meas tran rbl0_end find v(rbl) at=79.4n
meas tran so0_end find v(so) at=79.4n
meas tran so0_max max v(so) from=60n to=80n

* print figures
let access_ns = (t_so - t_wl)*1e9
let access_q_ns = (t_q - t_wl)*1e9
let rbl_at_so_v = rbl_so
let stack_ua = stack_peak*1e6
let read_ground_mv = ground_peak*1e3
let rbl_read1_end_v = rbl_end
let precharge_ns = (t_full - t_pcb)*1e9
let rbl_read0_v = rbl0_end
let rbl_read0_min_v = rbl0_min
let so_read0_v = so0_end
let so_read0_max_v = so0_max
echo "access_ns = $&access_ns"
echo "access_q_ns = $&access_q_ns"
echo "rbl_at_so_v = $&rbl_at_so_v"
echo "stack_ua = $&stack_ua"
echo "read_ground_mv = $&read_ground_mv"
echo "rbl_read1_end_v = $&rbl_read1_end_v"
echo "precharge_ns = $&precharge_ns"
echo "rbl_read0_v = $&rbl_read0_v"
echo "rbl_read0_min_v = $&rbl_read0_min_v"
echo "so_read0_v = $&so_read0_v"
echo "so_read0_max_v = $&so_read0_max_v"

* sweep the spare stage for its trip point
let vtop = v(vdd)[0]
set vmax = $&vtop
set vmid = $&vhalf
set rbl0 = $&rbl0_min
dc vramp 0 $vmax 0.002
meas dc trip find v(ramp) when v(trip_so)=$vmid
let trip_v = trip
let read0_margin_v = $rbl0 - trip
echo "trip_v = $&trip_v"
echo "read0_margin_v = $&read0_margin_v"
.endc
.end
