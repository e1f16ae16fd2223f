* tetgate control wake-up and rails
.include circuits/tetgate_control.sp
.include circuits/tetgate_bitcell.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=0.8
.options method=gear reltol=1e-4

* load the enables like a decoder NAND3
.subckt load_nand3 A B C Y VSSZ VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xna Y A m1 VSS sg13_lv_nmos w=0.30u l=0.13u
xnb m1 B m2 VSS sg13_lv_nmos w=0.30u l=0.13u
xnc m2 C VSSZ VSS sg13_lv_nmos w=0.30u l=0.13u
.ends load_nand3

* drive a wordline from VDDZ
.subckt load_wl_driver IN WL VDDZ VDD VSS
xp WL IN VDDZ VDD sg13_lv_pmos w=1.0u l=0.13u
xn WL IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xc WL VSS cparasitic c=6f
.ends load_wl_driver

* read one column of an all-ones word
* The stack is drawn at 0.6 um so that it draws about 3 uA at slow, the
* footer's design case for a widened cell read buffer.
.subckt load_read_column PCB RWL RGND VDDZ VSSZ VDD VSS
xpre rbl PCB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xcrbl rbl VSS cparasitic c=12f
xra rbl RWL x VSS sg13_lv_nmos w=0.60u l=0.13u
xrd x VDD f VSS sg13_lv_nmos w=0.60u l=0.13u
xfp f RWL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xfn f RWL RGND VSS sg13_lv_nmos w=0.60u l=0.13u
xsp so rbl VDDZ VDD sg13_lv_pmos w=0.60u l=0.13u
xsn so rbl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcso so VSS cparasitic c=3f
xq1p qb so VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xq1n qb so VSSZ VSS sg13_lv_nmos w=0.30u l=0.13u
xq2p q qb VDDZ VDD sg13_lv_pmos w=0.30u l=0.13u
xq2n q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcq q VSS cparasitic c=5f
.ends load_read_column

* write a 0 into a cell holding 1
.subckt load_write_column WREN WWL RGND VSSZ VDD VSS
xpw wbl WREN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpd wbl VDD VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xnw wbl WREN m VSS sg13_lv_nmos w=0.30u l=0.13u
xnd m VDD VSSZ VSS sg13_lv_nmos w=0.30u l=0.13u
xcwbl wbl VSS cparasitic c=10f
xcell wbl VDD VDD WWL VSS RGND VSS VDD VSS tetgate_bitcell
.ends load_write_column

* set the supplies
vsupply vdd 0 {vdd}
vblock vddc 0 {vdd}
vground vssc 0 0

* drive the inputs through kit buffers
vclkin clkin 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
vcenin cenin 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 100n 0 100.1n {vdd})
vwenin wenin 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 95n 0 95.1n {vdd})
xbclk clk clkin vdd 0 sg13g2_buf_1
xbcen cen cenin vdd 0 sg13g2_buf_1
xbwen wen wenin vdd 0 sg13g2_buf_1

* place the block with current probes on its rails
xdut clk cen wen pcb ren wren ce rgnd_pin vddz_pin vssz_pin vddc vssc tetgate_control
vmrgnd rgnd rgnd_pin 0
vmvddz vddz_pin vddz 0
vmvssz vssz vssz_pin 0

* add the enable wires
xcpcb pcb 0 cparasitic c=7f
xcren ren 0 cparasitic c=5f
xcwrend wren 0 cparasitic c=5f
xcwrenw wren 0 cparasitic c=7f
xcce ce 0 cparasitic c=10f

* select row 0
xnr0 ren vdd vdd nrwl vssz vdd 0 load_nand3
xwlr nrwl rwl vddz vdd 0 load_wl_driver
xnw0 wren vdd vdd nwwl vssz vdd 0 load_nand3
xwlw nwwl wwl vddz vdd 0 load_wl_driver

* hold the other rows off
xnr1 ren 0 vdd nr1 vssz vdd 0 load_nand3
xnr2 ren 0 vdd nr2 vssz vdd 0 load_nand3
xnr3 ren 0 vdd nr3 vssz vdd 0 load_nand3
xnr4 ren 0 vdd nr4 vssz vdd 0 load_nand3
xnr5 ren 0 vdd nr5 vssz vdd 0 load_nand3
xnr6 ren 0 vdd nr6 vssz vdd 0 load_nand3
xnr7 ren 0 vdd nr7 vssz vdd 0 load_nand3
xnr8 ren 0 vdd nr8 vssz vdd 0 load_nand3
xnr9 ren 0 vdd nr9 vssz vdd 0 load_nand3
xnr10 ren 0 vdd nr10 vssz vdd 0 load_nand3
xnr11 ren 0 vdd nr11 vssz vdd 0 load_nand3
xnr12 ren 0 vdd nr12 vssz vdd 0 load_nand3
xnr13 ren 0 vdd nr13 vssz vdd 0 load_nand3
xnr14 ren 0 vdd nr14 vssz vdd 0 load_nand3
xnr15 ren 0 vdd nr15 vssz vdd 0 load_nand3
xnw1 wren 0 vdd nw1 vssz vdd 0 load_nand3
xnw2 wren 0 vdd nw2 vssz vdd 0 load_nand3
xnw3 wren 0 vdd nw3 vssz vdd 0 load_nand3
xnw4 wren 0 vdd nw4 vssz vdd 0 load_nand3
xnw5 wren 0 vdd nw5 vssz vdd 0 load_nand3
xnw6 wren 0 vdd nw6 vssz vdd 0 load_nand3
xnw7 wren 0 vdd nw7 vssz vdd 0 load_nand3
xnw8 wren 0 vdd nw8 vssz vdd 0 load_nand3
xnw9 wren 0 vdd nw9 vssz vdd 0 load_nand3
xnw10 wren 0 vdd nw10 vssz vdd 0 load_nand3
xnw11 wren 0 vdd nw11 vssz vdd 0 load_nand3
xnw12 wren 0 vdd nw12 vssz vdd 0 load_nand3
xnw13 wren 0 vdd nw13 vssz vdd 0 load_nand3
xnw14 wren 0 vdd nw14 vssz vdd 0 load_nand3
xnw15 wren 0 vdd nw15 vssz vdd 0 load_nand3

* read 16 columns
xrc0 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc1 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc2 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc3 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc4 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc5 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc6 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc7 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc8 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc9 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc10 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc11 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc12 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc13 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc14 pcb rwl rgnd vddz vssz vdd 0 load_read_column
xrc15 pcb rwl rgnd vddz vssz vdd 0 load_read_column

* write 16 columns
xwc0 wren wwl rgnd vssz vdd 0 load_write_column
xwc1 wren wwl rgnd vssz vdd 0 load_write_column
xwc2 wren wwl rgnd vssz vdd 0 load_write_column
xwc3 wren wwl rgnd vssz vdd 0 load_write_column
xwc4 wren wwl rgnd vssz vdd 0 load_write_column
xwc5 wren wwl rgnd vssz vdd 0 load_write_column
xwc6 wren wwl rgnd vssz vdd 0 load_write_column
xwc7 wren wwl rgnd vssz vdd 0 load_write_column
xwc8 wren wwl rgnd vssz vdd 0 load_write_column
xwc9 wren wwl rgnd vssz vdd 0 load_write_column
xwc10 wren wwl rgnd vssz vdd 0 load_write_column
xwc11 wren wwl rgnd vssz vdd 0 load_write_column
xwc12 wren wwl rgnd vssz vdd 0 load_write_column
xwc13 wren wwl rgnd vssz vdd 0 load_write_column
xwc14 wren wwl rgnd vssz vdd 0 load_write_column
xwc15 wren wwl rgnd vssz vdd 0 load_write_column

* leak like the idle periphery and the array's FN devices
xleakvssz vdd 0 vssz 0 sg13_lv_nmos w=0.15u l=0.13u m=300
xleakvddz 0 vdd vddz vdd sg13_lv_pmos w=0.15u l=0.13u m=100
xleakrgnd vdd 0 rgnd 0 sg13_lv_nmos w=0.30u l=0.13u m=224

* start the written cells at 1
.ic v(xwc0.xcell.q)={vdd} v(xwc0.xcell.qb)=0 v(xwc1.xcell.q)={vdd} v(xwc1.xcell.qb)=0
.ic v(xwc2.xcell.q)={vdd} v(xwc2.xcell.qb)=0 v(xwc3.xcell.q)={vdd} v(xwc3.xcell.qb)=0
.ic v(xwc4.xcell.q)={vdd} v(xwc4.xcell.qb)=0 v(xwc5.xcell.q)={vdd} v(xwc5.xcell.qb)=0
.ic v(xwc6.xcell.q)={vdd} v(xwc6.xcell.qb)=0 v(xwc7.xcell.q)={vdd} v(xwc7.xcell.qb)=0
.ic v(xwc8.xcell.q)={vdd} v(xwc8.xcell.qb)=0 v(xwc9.xcell.q)={vdd} v(xwc9.xcell.qb)=0
.ic v(xwc10.xcell.q)={vdd} v(xwc10.xcell.qb)=0 v(xwc11.xcell.q)={vdd} v(xwc11.xcell.qb)=0
.ic v(xwc12.xcell.q)={vdd} v(xwc12.xcell.qb)=0 v(xwc13.xcell.q)={vdd} v(xwc13.xcell.qb)=0
.ic v(xwc14.xcell.q)={vdd} v(xwc14.xcell.qb)=0 v(xwc15.xcell.q)={vdd} v(xwc15.xcell.qb)=0

.save v(vddc) v(clk) v(cen) v(pcb) v(ren) v(wren) v(ce) v(rgnd) v(vddz) v(vssz) v(rwl)
.save v(xrc0.q) v(xwc0.xcell.q) i(vblock) i(vmrgnd) i(vmvddz) i(vmvssz)

.control
* run wake-up, read and write from the standby operating point
tran 10p 120n 0 50p
let supply = v(vddc)[0]
let half = supply/2

* record the standby levels at the start
meas tran rground_standby_v find v(rgnd) at=4n
meas tran vddz_standby_v find v(vddz) at=4n
meas tran vssz_standby_v find v(vssz) at=4n
meas tran block_start find i(vblock) at=4n
meas tran rground_start find i(vmrgnd) at=4n
meas tran vssz_start find i(vmvssz) at=4n
let standby_start_na = (rground_start + vssz_start - block_start)*1e9

* measure wake-up
let vddz_band = supply - 0.02
meas tran t_cen when v(cen)=$&half fall=1
meas tran t_rground when v(rgnd)=0.02 td=5n fall=1
meas tran t_vddz when v(vddz)=$&vddz_band td=5n rise=1
meas tran t_vssz when v(vssz)=0.02 td=5n fall=1
let wakeup_rground_ns = (t_rground - t_cen)*1e9
let wakeup_vddz_ns = (t_vddz - t_cen)*1e9
let wakeup_vssz_ns = (t_vssz - t_cen)*1e9
let wakeup_ns = wakeup_rground_ns
if wakeup_vddz_ns > wakeup_ns
  let wakeup_ns = wakeup_vddz_ns
end
if wakeup_vssz_ns > wakeup_ns
  let wakeup_ns = wakeup_vssz_ns
end

* measure enable delays
meas tran t_clk_read when v(clk)=$&half rise=1
meas tran t_pcb when v(pcb)=$&half rise=1
meas tran t_ren when v(ren)=$&half rise=1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_clk_write when v(clk)=$&half rise=2
meas tran t_wren when v(wren)=$&half rise=1
let pcb_ns = (t_pcb - t_clk_read)*1e9
let ren_ns = (t_ren - t_clk_read)*1e9
let wren_ns = (t_wren - t_clk_write)*1e9
let pcb_lead_ns = ren_ns - pcb_ns
let pcb_to_rwl_ns = (t_rwl - t_pcb)*1e9

* measure rail droop in the read and the write
meas tran rground_read_max max v(rgnd) from=30n to=50n
meas tran vddz_read_min min v(vddz) from=30n to=50n
meas tran vssz_read_max max v(vssz) from=30n to=50n
meas tran vddz_write_min min v(vddz) from=70n to=90n
meas tran vssz_write_max max v(vssz) from=70n to=90n
meas tran rground_peak max i(vmrgnd) from=30n to=50n
meas tran vddz_peak max i(vmvddz) from=30n to=50n
meas tran vssz_peak max i(vmvssz) from=70n to=90n
meas tran t_q when v(xrc0.q)=$&half rise=1
meas tran q_written find v(xwc0.xcell.q) at=90n
let rground_droop_mv = rground_read_max*1e3
let vddz_droop_mv = (supply - vddz_read_min)*1e3
let vssz_droop_mv = vssz_read_max*1e3
let vddz_write_droop_mv = (supply - vddz_write_min)*1e3
let vssz_write_droop_mv = vssz_write_max*1e3
let rground_peak_ua = rground_peak*1e6
let vddz_peak_ua = vddz_peak*1e6
let vssz_peak_ua = vssz_peak*1e6
let read_q_ns = (t_q - t_clk_read)*1e9

echo "pcb_ns = $&pcb_ns"
echo "ren_ns = $&ren_ns"
echo "wren_ns = $&wren_ns"
echo "pcb_lead_ns = $&pcb_lead_ns"
echo "pcb_to_rwl_ns = $&pcb_to_rwl_ns"
echo "read_ground_standby_v = $&rground_standby_v"
echo "vddz_standby_v = $&vddz_standby_v"
echo "vssz_standby_v = $&vssz_standby_v"
echo "wakeup_read_ground_ns = $&wakeup_rground_ns"
echo "wakeup_vddz_ns = $&wakeup_vddz_ns"
echo "wakeup_vssz_ns = $&wakeup_vssz_ns"
echo "wakeup_ns = $&wakeup_ns"
echo "read_ground_droop_mv = $&rground_droop_mv"
echo "vddz_droop_mv = $&vddz_droop_mv"
echo "vssz_droop_mv = $&vssz_droop_mv"
echo "vddz_write_droop_mv = $&vddz_write_droop_mv"
echo "vssz_write_droop_mv = $&vssz_write_droop_mv"
echo "read_ground_peak_ua = $&rground_peak_ua"
echo "vddz_peak_ua = $&vddz_peak_ua"
echo "vssz_write_peak_ua = $&vssz_peak_ua"
echo "read_q_ns = $&read_q_ns"
echo "q_written_v = $&q_written"
echo "standby_start_na = $&standby_start_na"
set rground_start_v = $&rground_standby_v
set vddz_start_v = $&vddz_standby_v
set vssz_start_v = $&vssz_standby_v

* settle standby for 1 s from the enabled state
alter @vclkin[pwl] = [ 0 0 1 0 ]
alter @vwenin[pwl] = [ 0 $&supply 1 $&supply ]
alter @vcenin[pwl] = [ 0 0 10n 0 10.1n $&supply ]
tran 1n 1 0 50m

* measure standby current late in the run
meas tran rground_settled_v find v(rgnd) at=1
meas tran vddz_settled_v find v(vddz) at=1
meas tran vssz_settled_v find v(vssz) at=1
meas tran block_late avg i(vblock) from=0.8 to=1
meas tran rground_late avg i(vmrgnd) from=0.8 to=1
meas tran vddz_late avg i(vmvddz) from=0.8 to=1
meas tran vssz_late avg i(vmvssz) from=0.8 to=1
let standby_na = (rground_late + vssz_late - block_late)*1e9
let rground_switch_na = rground_late*1e9
let vddz_switch_na = vddz_late*1e9
let vssz_switch_na = vssz_late*1e9
let gates_na = (-block_late - vddz_late)*1e9

* compare the settled levels with the starting point
let start_error_mv = abs(rground_settled_v - $rground_start_v)
let error = abs(vddz_settled_v - $vddz_start_v)
if error > start_error_mv
  let start_error_mv = error
end
let error = abs(vssz_settled_v - $vssz_start_v)
if error > start_error_mv
  let start_error_mv = error
end
let start_error_mv = start_error_mv*1e3

echo "read_ground_settled_v = $&rground_settled_v"
echo "vddz_settled_v = $&vddz_settled_v"
echo "vssz_settled_v = $&vssz_settled_v"
echo "standby_start_error_mv = $&start_error_mv"
echo "standby_na = $&standby_na"
echo "read_ground_switch_na = $&rground_switch_na"
echo "vddz_switch_na = $&vddz_switch_na"
echo "vssz_switch_na = $&vssz_switch_na"
echo "gates_na = $&gates_na"
.endc
.end
