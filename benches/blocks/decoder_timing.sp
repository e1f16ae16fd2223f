* decoder timing and standby leakage
.include circuits/tetgate_bitcell.sp
.include circuits/tetgate_wl_driver.sp
.include circuits/tetgate_decoder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=0.8
.options method=gear reltol=1e-4

* supply the decoder pins through ammeters
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vcell vcell 0 {vdd}
vmvdd vdd dvdd 0
vmvddz vddzh vddz 0
vmvssz vssz vsszf 0
vmvss dvss 0 0

* switch VDDZ and VSSZ, off from 200 ns to 6200 ns
xhdr vddzh hdrg vdd vdd sg13_lv_pmos w=4u l=0.13u
xftr vsszf ftrg 0 0 sg13_lv_nmos w=4u l=0.13u
vhdrg hdrg 0 pwl(0 0 200n 0 200.1n {vdd} 6200n {vdd} 6200.1n 0)
vftrg ftrg 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 6200n 0 6200.1n {vdd})

* select row 0, then row 15 from 80 ns
va0 a0in 0 pwl(0 0 80n 0 80.1n {vdd})
va1 a1in 0 pwl(0 0 80n 0 80.1n {vdd})
va2 a2in 0 pwl(0 0 80n 0 80.1n {vdd})
va3 a3in 0 pwl(0 0 80n 0 80.1n {vdd})

* pulse REN and WREN on each row, and REN once after wake-up
vren renin 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 6300n 0 6300.1n {vdd} 6320n {vdd} 6320.1n 0)
vwren wrenin 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0)

* drive inputs through kit buffers
xba0 a0 a0in vbuf 0 sg13g2_buf_1
xba1 a1 a1in vbuf 0 sg13g2_buf_1
xba2 a2 a2in vbuf 0 sg13g2_buf_1
xba3 a3 a3in vbuf 0 sg13g2_buf_1
xbren ren renin vbuf 0 sg13g2_buf_1
xbwren wren wrenin vbuf 0 sg13g2_buf_1

xdec a0 a1 a2 a3 ren wren
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vddz vssz dvdd dvss tetgate_decoder

* load rows 0 and 15 with 16 cells each, the rest with wire only
xcell0_0 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_1 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_2 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_3 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_4 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_5 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_6 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_7 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_8 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_9 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_10 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_11 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_12 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_13 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_14 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell0_15 vcell vcell vcell wwl0 rwl0 0 0 vcell 0 tetgate_bitcell
xcell15_0 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_1 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_2 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_3 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_4 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_5 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_6 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_7 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_8 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_9 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_10 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_11 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_12 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_13 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_14 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcell15_15 vcell vcell vcell wwl15 rwl15 0 0 vcell 0 tetgate_bitcell
xcr0 rwl0 0 cparasitic c=6f
xcw0 wwl0 0 cparasitic c=6f
xcr15 rwl15 0 cparasitic c=6f
xcw15 wwl15 0 cparasitic c=6f
xcr1 rwl1 0 cparasitic c=6f
xcr2 rwl2 0 cparasitic c=6f
xcr3 rwl3 0 cparasitic c=6f
xcr4 rwl4 0 cparasitic c=6f
xcr5 rwl5 0 cparasitic c=6f
xcr6 rwl6 0 cparasitic c=6f
xcr7 rwl7 0 cparasitic c=6f
xcr8 rwl8 0 cparasitic c=6f
xcr9 rwl9 0 cparasitic c=6f
xcr10 rwl10 0 cparasitic c=6f
xcr11 rwl11 0 cparasitic c=6f
xcr12 rwl12 0 cparasitic c=6f
xcr13 rwl13 0 cparasitic c=6f
xcr14 rwl14 0 cparasitic c=6f
xcw1 wwl1 0 cparasitic c=6f
xcw2 wwl2 0 cparasitic c=6f
xcw3 wwl3 0 cparasitic c=6f
xcw4 wwl4 0 cparasitic c=6f
xcw5 wwl5 0 cparasitic c=6f
xcw6 wwl6 0 cparasitic c=6f
xcw7 wwl7 0 cparasitic c=6f
xcw8 wwl8 0 cparasitic c=6f
xcw9 wwl9 0 cparasitic c=6f
xcw10 wwl10 0 cparasitic c=6f
xcw11 wwl11 0 cparasitic c=6f
xcw12 wwl12 0 cparasitic c=6f
xcw13 wwl13 0 cparasitic c=6f
xcw14 wwl14 0 cparasitic c=6f

.save v(vdd) v(a0) v(a3) v(ren) v(wren) v(rwl0) v(rwl15) v(wwl0) v(wwl15)
+ v(xdec.pl3) v(xdec.ph3) v(vddz) v(vssz)
+ i(vmvdd) i(vmvddz) i(vmvssz) i(vmvss) i(vdd)
+ v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14)
+ v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14)

.control
* time the accesses with a fine step
tran 5p 200n 0 20p
let half = v(vdd)[0]/2
let hi = v(vdd)[0]*0.9
let lo = v(vdd)[0]*0.1
meas tran d_ren_rwl0 trig v(ren) val=$&half rise=1 targ v(rwl0) val=$&half rise=1
meas tran d_ren_rwl15 trig v(ren) val=$&half rise=2 targ v(rwl15) val=$&half rise=1
meas tran d_wren_wwl0 trig v(wren) val=$&half rise=1 targ v(wwl0) val=$&half rise=1
meas tran d_wren_wwl15 trig v(wren) val=$&half rise=2 targ v(wwl15) val=$&half rise=1
meas tran d_renf_rwl0 trig v(ren) val=$&half fall=1 targ v(rwl0) val=$&half fall=1
meas tran d_renf_rwl15 trig v(ren) val=$&half fall=2 targ v(rwl15) val=$&half fall=1
meas tran d_wrenf_wwl0 trig v(wren) val=$&half fall=1 targ v(wwl0) val=$&half fall=1
meas tran d_wrenf_wwl15 trig v(wren) val=$&half fall=2 targ v(wwl15) val=$&half fall=1
meas tran f_rwl0 trig v(rwl0) val=$&hi fall=1 targ v(rwl0) val=$&lo fall=1
meas tran f_rwl15 trig v(rwl15) val=$&hi fall=1 targ v(rwl15) val=$&lo fall=1
meas tran f_wwl0 trig v(wwl0) val=$&hi fall=1 targ v(wwl0) val=$&lo fall=1
meas tran f_wwl15 trig v(wwl15) val=$&hi fall=1 targ v(wwl15) val=$&lo fall=1
meas tran r_rwl15 trig v(rwl15) val=$&lo rise=1 targ v(rwl15) val=$&hi rise=1
meas tran d_a_pre trig v(a3) val=$&half rise=1 targ v(xdec.ph3) val=$&half rise=1
let ren_rwl_ns = (d_ren_rwl0+d_ren_rwl15+abs(d_ren_rwl0-d_ren_rwl15))/2*1e9
let wren_wwl_ns = (d_wren_wwl0+d_wren_wwl15+abs(d_wren_wwl0-d_wren_wwl15))/2*1e9
let renf_rwl_ns = (d_renf_rwl0+d_renf_rwl15+abs(d_renf_rwl0-d_renf_rwl15))/2*1e9
let wrenf_wwl_ns = (d_wrenf_wwl0+d_wrenf_wwl15+abs(d_wrenf_wwl0-d_wrenf_wwl15))/2*1e9
let rwl_fall_ns = (f_rwl0+f_rwl15+abs(f_rwl0-f_rwl15))/2*1e9
let wwl_fall_ns = (f_wwl0+f_wwl15+abs(f_wwl0-f_wwl15))/2*1e9
let rwl_rise_ns = r_rwl15*1e9
let predecode_ns = d_a_pre*1e9
echo "ren_rwl_ns = $&ren_rwl_ns"
echo "wren_wwl_ns = $&wren_wwl_ns"
echo "ren_fall_rwl_ns = $&renf_rwl_ns"
echo "wren_fall_wwl_ns = $&wrenf_wwl_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "predecode_ns = $&predecode_ns"

* hold standby for 6 us, keep only the settled end, then wake and read
tran 1n 6400n 5700n
meas tran i_vdd avg i(vmvdd) from=5700n to=6200n
meas tran i_vddz avg i(vmvddz) from=5700n to=6200n
meas tran i_vssz avg i(vmvssz) from=5700n to=6200n
meas tran i_vss avg i(vmvss) from=5700n to=6200n
meas tran i_sup avg i(vdd) from=5700n to=6200n
meas tran v_vddz find v(vddz) at=6200n
meas tran v_vssz find v(vssz) at=6200n
let wl_max = 0
* mask off the read after wake-up
foreach wl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
  let wl_level = vecmax(v($wl)*(time lt 6200n))
  if wl_level > wl_max
    let wl_max = wl_level
  end
end
let wl_max_mv = wl_max*1e3
let half = v(vdd)[0]/2
let z95 = v(vdd)[0]*0.95
let z05 = v(vdd)[0]*0.05
* skip a rail that never left its band
let t_wake = 6200.05e-9
if v_vddz < z95
  meas tran t_vddz when v(vddz)=$&z95 rise=1 td=6200n
  let t_wake = t_vddz
end
if v_vssz > z05
  meas tran t_vssz when v(vssz)=$&z05 fall=1 td=6200n
  let t_wake = (t_wake+t_vssz+abs(t_wake-t_vssz))/2
end
meas tran d_wake_rwl15 trig v(ren) val=$&half rise=1 td=6250n targ v(rwl15) val=$&half rise=1 td=6250n
let wake_ns = (t_wake - 6200.05e-9)*1e9
let ren_rwl_wake_ns = d_wake_rwl15*1e9
let leak_na = (i_vdd + i_vddz)*1e9
let leak_out_na = (i_vssz + i_vss)*1e9
let vdd_pin_na = i_vdd*1e9
let vddz_pin_na = i_vddz*1e9
let vssz_pin_na = i_vssz*1e9
let vss_pin_na = i_vss*1e9
let supply_na = -i_sup*1e9
let vddz_mv = v_vddz*1e3
let vssz_mv = v_vssz*1e3
echo "leakage_na = $&leak_na"
echo "leakage_out_na = $&leak_out_na"
echo "vdd_pin_na = $&vdd_pin_na"
echo "vddz_pin_na = $&vddz_pin_na"
echo "vssz_pin_na = $&vssz_pin_na"
echo "vss_pin_na = $&vss_pin_na"
echo "supply_na = $&supply_na"
echo "vddz_mv = $&vddz_mv"
echo "vssz_mv = $&vssz_mv"
echo "wl_max_mv = $&wl_max_mv"
echo "wake_ns = $&wake_ns"
echo "ren_rwl_wake_ns = $&ren_rwl_wake_ns"
.endc
.end
