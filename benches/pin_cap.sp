* tetgate input pin capacitance bench
.include circuits/tetgate_bitcell.sp
.include circuits/tetgate_precharge.sp
.include circuits/tetgate_sense.sp
.include circuits/tetgate_write_driver.sp
.include circuits/tetgate_wl_driver.sp
.include circuits/tetgate_rwl_driver.sp
.include circuits/tetgate_decoder.sp
.include circuits/tetgate_control.sp
.include circuits/tetgate_vssl_bias.sp
.include circuits/tetgate_replica.sp
.include circuits/tetgate_q_latch.sp
.include circuits/tetgate_tile.sp
.include circuits/tetgate_array.sp
.include circuits/tetgate.sp

* solver
.options method=gear reltol=1e-4

* supplies
* The kit cells of the bench have their own supply, so the macro's
* supply current is its own.
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vss vss 0 0

* drive each measured pin from a 100 ps ramp through 100 ohm
* These pins have no kit buffer, because the charge into each pin is
* taken from its own source's current. The macro is enabled and idle
* (CEN low, CLK low, WEN high, A and D at 0, BWEN high), and each pin
* moves alone in its own 24 ns window, CEN last.
vclk_source clk_source 0 pwl(0 0 40n 0 40.1n {vdd} 52n {vdd} 52.1n 0)
rclk_source clk_source clk 100
vwen_source wen_source 0 pwl(0 {vdd} 64n {vdd} 64.1n 0 76n 0 76.1n {vdd})
rwen_source wen_source wen 100
va0_source a0_source 0 pwl(0 0 88n 0 88.1n {vdd} 100n {vdd} 100.1n 0)
ra0_source a0_source a0 100
va1_source a1_source 0 pwl(0 0 112n 0 112.1n {vdd} 124n {vdd} 124.1n 0)
ra1_source a1_source a1 100
vd0_source d0_source 0 pwl(0 0 136n 0 136.1n {vdd} 148n {vdd} 148.1n 0)
rd0_source d0_source d0 100
vbwen0_source bwen0_source 0 pwl(0 {vdd} 160n {vdd} 160.1n 0 172n 0 172.1n {vdd})
rbwen0_source bwen0_source bwen0 100
vcen_source cen_source 0 pwl(0 0 184n 0 184.1n {vdd} 196n {vdd} 196.1n 0)
rcen_source cen_source cen 100

* count the charge of each measured pin
* Each source's current charges 1 fF, so the meter's voltage is the charge
* in fC with the simulator's own integration. Integrating the saved current
* afterwards read 4% off on a known capacitor, because the steps are coarse
* against the 100 ps edge.
* The current-controlled sources here only measure: each drives its own
* 1 fF capacitor outside the macro, and no node of the macro or its inputs
* depends on them.
fclk_meter 0 clk_meter vclk_source 1
cclk_meter clk_meter 0 1f
fwen_meter 0 wen_meter vwen_source 1
cwen_meter wen_meter 0 1f
fa0_meter 0 a0_meter va0_source 1
ca0_meter a0_meter 0 1f
fa1_meter 0 a1_meter va1_source 1
ca1_meter a1_meter 0 1f
fd0_meter 0 d0_meter vd0_source 1
cd0_meter d0_meter 0 1f
fbwen0_meter 0 bwen0_meter vbwen0_source 1
cbwen0_meter bwen0_meter 0 1f
fcen_meter 0 cen_meter vcen_source 1
ccen_meter cen_meter 0 1f

* hold the other inputs through kit buffers
va2_source a2_source 0 0
xbuffer_a2 a2 a2_source vio vss sg13g2_buf_1
va3_source a3_source 0 0
xbuffer_a3 a3 a3_source vio vss sg13g2_buf_1
vd1_source d1_source 0 0
xbuffer_d1 d1 d1_source vio vss sg13g2_buf_1
vd2_source d2_source 0 0
xbuffer_d2 d2 d2_source vio vss sg13g2_buf_1
vd3_source d3_source 0 0
xbuffer_d3 d3 d3_source vio vss sg13g2_buf_1
vd4_source d4_source 0 0
xbuffer_d4 d4 d4_source vio vss sg13g2_buf_1
vd5_source d5_source 0 0
xbuffer_d5 d5 d5_source vio vss sg13g2_buf_1
vd6_source d6_source 0 0
xbuffer_d6 d6 d6_source vio vss sg13g2_buf_1
vd7_source d7_source 0 0
xbuffer_d7 d7 d7_source vio vss sg13g2_buf_1
vd8_source d8_source 0 0
xbuffer_d8 d8 d8_source vio vss sg13g2_buf_1
vd9_source d9_source 0 0
xbuffer_d9 d9 d9_source vio vss sg13g2_buf_1
vd10_source d10_source 0 0
xbuffer_d10 d10 d10_source vio vss sg13g2_buf_1
vd11_source d11_source 0 0
xbuffer_d11 d11 d11_source vio vss sg13g2_buf_1
vd12_source d12_source 0 0
xbuffer_d12 d12 d12_source vio vss sg13g2_buf_1
vd13_source d13_source 0 0
xbuffer_d13 d13 d13_source vio vss sg13g2_buf_1
vd14_source d14_source 0 0
xbuffer_d14 d14 d14_source vio vss sg13g2_buf_1
vd15_source d15_source 0 0
xbuffer_d15 d15 d15_source vio vss sg13g2_buf_1
vbwen1_source bwen1_source 0 {vdd}
xbuffer_bwen1 bwen1 bwen1_source vio vss sg13g2_buf_1
vbwen2_source bwen2_source 0 {vdd}
xbuffer_bwen2 bwen2 bwen2_source vio vss sg13g2_buf_1
vbwen3_source bwen3_source 0 {vdd}
xbuffer_bwen3 bwen3 bwen3_source vio vss sg13g2_buf_1
vbwen4_source bwen4_source 0 {vdd}
xbuffer_bwen4 bwen4 bwen4_source vio vss sg13g2_buf_1
vbwen5_source bwen5_source 0 {vdd}
xbuffer_bwen5 bwen5 bwen5_source vio vss sg13g2_buf_1
vbwen6_source bwen6_source 0 {vdd}
xbuffer_bwen6 bwen6 bwen6_source vio vss sg13g2_buf_1
vbwen7_source bwen7_source 0 {vdd}
xbuffer_bwen7 bwen7 bwen7_source vio vss sg13g2_buf_1
vbwen8_source bwen8_source 0 {vdd}
xbuffer_bwen8 bwen8 bwen8_source vio vss sg13g2_buf_1
vbwen9_source bwen9_source 0 {vdd}
xbuffer_bwen9 bwen9 bwen9_source vio vss sg13g2_buf_1
vbwen10_source bwen10_source 0 {vdd}
xbuffer_bwen10 bwen10 bwen10_source vio vss sg13g2_buf_1
vbwen11_source bwen11_source 0 {vdd}
xbuffer_bwen11 bwen11 bwen11_source vio vss sg13g2_buf_1
vbwen12_source bwen12_source 0 {vdd}
xbuffer_bwen12 bwen12 bwen12_source vio vss sg13g2_buf_1
vbwen13_source bwen13_source 0 {vdd}
xbuffer_bwen13 bwen13 bwen13_source vio vss sg13g2_buf_1
vbwen14_source bwen14_source 0 {vdd}
xbuffer_bwen14 bwen14 bwen14_source vio vss sg13g2_buf_1
vbwen15_source bwen15_source 0 {vdd}
xbuffer_bwen15 bwen15 bwen15_source vio vss sg13g2_buf_1

* macro
xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bwen0 bwen1 bwen2 bwen3 bwen4 bwen5 bwen6 bwen7 bwen8 bwen9 bwen10 bwen11 bwen12 bwen13 bwen14 bwen15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tetgate

* Q loads, one kit flop input each
xload0 load_q0 load_qn0 vss q0 vio vio vss sg13g2_dfrbp_1
xload1 load_q1 load_qn1 vss q1 vio vio vss sg13g2_dfrbp_1
xload2 load_q2 load_qn2 vss q2 vio vio vss sg13g2_dfrbp_1
xload3 load_q3 load_qn3 vss q3 vio vio vss sg13g2_dfrbp_1
xload4 load_q4 load_qn4 vss q4 vio vio vss sg13g2_dfrbp_1
xload5 load_q5 load_qn5 vss q5 vio vio vss sg13g2_dfrbp_1
xload6 load_q6 load_qn6 vss q6 vio vio vss sg13g2_dfrbp_1
xload7 load_q7 load_qn7 vss q7 vio vio vss sg13g2_dfrbp_1
xload8 load_q8 load_qn8 vss q8 vio vio vss sg13g2_dfrbp_1
xload9 load_q9 load_qn9 vss q9 vio vio vss sg13g2_dfrbp_1
xload10 load_q10 load_qn10 vss q10 vio vio vss sg13g2_dfrbp_1
xload11 load_q11 load_qn11 vss q11 vio vio vss sg13g2_dfrbp_1
xload12 load_q12 load_qn12 vss q12 vio vio vss sg13g2_dfrbp_1
xload13 load_q13 load_qn13 vss q13 vio vio vss sg13g2_dfrbp_1
xload14 load_q14 load_qn14 vss q14 vio vio vss sg13g2_dfrbp_1
xload15 load_q15 load_qn15 vss q15 vio vio vss sg13g2_dfrbp_1

* start the latches at 0
* The run starts from these states with uic, because an operating point
* of the whole macro takes minutes and can leave latches metastable.
.ic v(xdut.xarray.xtile.xr0c0_q)=0 v(xdut.xarray.xtile.xr0c1_q)=0 v(xdut.xarray.xr0c2.q)=0 v(xdut.xarray.xr0c3.q)=0 v(xdut.xarray.xr0c4.q)=0 v(xdut.xarray.xr0c5.q)=0 v(xdut.xarray.xr0c6.q)=0 v(xdut.xarray.xr0c7.q)=0 v(xdut.xarray.xr0c8.q)=0 v(xdut.xarray.xr0c9.q)=0 v(xdut.xarray.xr0c10.q)=0 v(xdut.xarray.xr0c11.q)=0 v(xdut.xarray.xr0c12.q)=0 v(xdut.xarray.xr0c13.q)=0 v(xdut.xarray.xr0c14.q)=0 v(xdut.xarray.xr0c15.q)=0 v(xdut.xarray.xtile.xr1c0_q)=0 v(xdut.xarray.xtile.xr1c1_q)=0 v(xdut.xarray.xr1c2.q)=0 v(xdut.xarray.xr1c3.q)=0 v(xdut.xarray.xr1c4.q)=0 v(xdut.xarray.xr1c5.q)=0 v(xdut.xarray.xr1c6.q)=0 v(xdut.xarray.xr1c7.q)=0 v(xdut.xarray.xr1c8.q)=0 v(xdut.xarray.xr1c9.q)=0 v(xdut.xarray.xr1c10.q)=0 v(xdut.xarray.xr1c11.q)=0 v(xdut.xarray.xr1c12.q)=0 v(xdut.xarray.xr1c13.q)=0 v(xdut.xarray.xr1c14.q)=0 v(xdut.xarray.xr1c15.q)=0 v(xdut.xarray.xtile.xr2c0_q)=0 v(xdut.xarray.xtile.xr2c1_q)=0 v(xdut.xarray.xr2c2.q)=0 v(xdut.xarray.xr2c3.q)=0 v(xdut.xarray.xr2c4.q)=0 v(xdut.xarray.xr2c5.q)=0 v(xdut.xarray.xr2c6.q)=0 v(xdut.xarray.xr2c7.q)=0 v(xdut.xarray.xr2c8.q)=0 v(xdut.xarray.xr2c9.q)=0 v(xdut.xarray.xr2c10.q)=0 v(xdut.xarray.xr2c11.q)=0 v(xdut.xarray.xr2c12.q)=0 v(xdut.xarray.xr2c13.q)=0 v(xdut.xarray.xr2c14.q)=0 v(xdut.xarray.xr2c15.q)=0 v(xdut.xarray.xtile.xr3c0_q)=0 v(xdut.xarray.xtile.xr3c1_q)=0 v(xdut.xarray.xr3c2.q)=0 v(xdut.xarray.xr3c3.q)=0 v(xdut.xarray.xr3c4.q)=0 v(xdut.xarray.xr3c5.q)=0 v(xdut.xarray.xr3c6.q)=0 v(xdut.xarray.xr3c7.q)=0 v(xdut.xarray.xr3c8.q)=0 v(xdut.xarray.xr3c9.q)=0 v(xdut.xarray.xr3c10.q)=0 v(xdut.xarray.xr3c11.q)=0 v(xdut.xarray.xr3c12.q)=0 v(xdut.xarray.xr3c13.q)=0 v(xdut.xarray.xr3c14.q)=0 v(xdut.xarray.xr3c15.q)=0 v(xdut.xarray.xr4c0.q)=0 v(xdut.xarray.xr4c1.q)=0 v(xdut.xarray.xr4c2.q)=0 v(xdut.xarray.xr4c3.q)=0 v(xdut.xarray.xr4c4.q)=0 v(xdut.xarray.xr4c5.q)=0 v(xdut.xarray.xr4c6.q)=0 v(xdut.xarray.xr4c7.q)=0 v(xdut.xarray.xr4c8.q)=0 v(xdut.xarray.xr4c9.q)=0 v(xdut.xarray.xr4c10.q)=0 v(xdut.xarray.xr4c11.q)=0 v(xdut.xarray.xr4c12.q)=0 v(xdut.xarray.xr4c13.q)=0 v(xdut.xarray.xr4c14.q)=0 v(xdut.xarray.xr4c15.q)=0 v(xdut.xarray.xr5c0.q)=0 v(xdut.xarray.xr5c1.q)=0 v(xdut.xarray.xr5c2.q)=0 v(xdut.xarray.xr5c3.q)=0 v(xdut.xarray.xr5c4.q)=0 v(xdut.xarray.xr5c5.q)=0 v(xdut.xarray.xr5c6.q)=0 v(xdut.xarray.xr5c7.q)=0 v(xdut.xarray.xr5c8.q)=0 v(xdut.xarray.xr5c9.q)=0 v(xdut.xarray.xr5c10.q)=0 v(xdut.xarray.xr5c11.q)=0 v(xdut.xarray.xr5c12.q)=0 v(xdut.xarray.xr5c13.q)=0 v(xdut.xarray.xr5c14.q)=0 v(xdut.xarray.xr5c15.q)=0 v(xdut.xarray.xr6c0.q)=0 v(xdut.xarray.xr6c1.q)=0 v(xdut.xarray.xr6c2.q)=0 v(xdut.xarray.xr6c3.q)=0 v(xdut.xarray.xr6c4.q)=0 v(xdut.xarray.xr6c5.q)=0 v(xdut.xarray.xr6c6.q)=0 v(xdut.xarray.xr6c7.q)=0 v(xdut.xarray.xr6c8.q)=0 v(xdut.xarray.xr6c9.q)=0 v(xdut.xarray.xr6c10.q)=0 v(xdut.xarray.xr6c11.q)=0 v(xdut.xarray.xr6c12.q)=0 v(xdut.xarray.xr6c13.q)=0 v(xdut.xarray.xr6c14.q)=0 v(xdut.xarray.xr6c15.q)=0 v(xdut.xarray.xr7c0.q)=0 v(xdut.xarray.xr7c1.q)=0 v(xdut.xarray.xr7c2.q)=0 v(xdut.xarray.xr7c3.q)=0 v(xdut.xarray.xr7c4.q)=0 v(xdut.xarray.xr7c5.q)=0 v(xdut.xarray.xr7c6.q)=0 v(xdut.xarray.xr7c7.q)=0 v(xdut.xarray.xr7c8.q)=0 v(xdut.xarray.xr7c9.q)=0 v(xdut.xarray.xr7c10.q)=0 v(xdut.xarray.xr7c11.q)=0 v(xdut.xarray.xr7c12.q)=0 v(xdut.xarray.xr7c13.q)=0 v(xdut.xarray.xr7c14.q)=0 v(xdut.xarray.xr7c15.q)=0 v(xdut.xarray.xr8c0.q)=0 v(xdut.xarray.xr8c1.q)=0 v(xdut.xarray.xr8c2.q)=0 v(xdut.xarray.xr8c3.q)=0 v(xdut.xarray.xr8c4.q)=0 v(xdut.xarray.xr8c5.q)=0 v(xdut.xarray.xr8c6.q)=0 v(xdut.xarray.xr8c7.q)=0 v(xdut.xarray.xr8c8.q)=0 v(xdut.xarray.xr8c9.q)=0 v(xdut.xarray.xr8c10.q)=0 v(xdut.xarray.xr8c11.q)=0 v(xdut.xarray.xr8c12.q)=0 v(xdut.xarray.xr8c13.q)=0 v(xdut.xarray.xr8c14.q)=0 v(xdut.xarray.xr8c15.q)=0 v(xdut.xarray.xr9c0.q)=0 v(xdut.xarray.xr9c1.q)=0 v(xdut.xarray.xr9c2.q)=0 v(xdut.xarray.xr9c3.q)=0 v(xdut.xarray.xr9c4.q)=0 v(xdut.xarray.xr9c5.q)=0 v(xdut.xarray.xr9c6.q)=0 v(xdut.xarray.xr9c7.q)=0 v(xdut.xarray.xr9c8.q)=0 v(xdut.xarray.xr9c9.q)=0 v(xdut.xarray.xr9c10.q)=0 v(xdut.xarray.xr9c11.q)=0 v(xdut.xarray.xr9c12.q)=0 v(xdut.xarray.xr9c13.q)=0 v(xdut.xarray.xr9c14.q)=0 v(xdut.xarray.xr9c15.q)=0 v(xdut.xarray.xr10c0.q)=0 v(xdut.xarray.xr10c1.q)=0 v(xdut.xarray.xr10c2.q)=0 v(xdut.xarray.xr10c3.q)=0 v(xdut.xarray.xr10c4.q)=0 v(xdut.xarray.xr10c5.q)=0 v(xdut.xarray.xr10c6.q)=0 v(xdut.xarray.xr10c7.q)=0 v(xdut.xarray.xr10c8.q)=0 v(xdut.xarray.xr10c9.q)=0 v(xdut.xarray.xr10c10.q)=0 v(xdut.xarray.xr10c11.q)=0 v(xdut.xarray.xr10c12.q)=0 v(xdut.xarray.xr10c13.q)=0 v(xdut.xarray.xr10c14.q)=0 v(xdut.xarray.xr10c15.q)=0 v(xdut.xarray.xr11c0.q)=0 v(xdut.xarray.xr11c1.q)=0 v(xdut.xarray.xr11c2.q)=0 v(xdut.xarray.xr11c3.q)=0 v(xdut.xarray.xr11c4.q)=0 v(xdut.xarray.xr11c5.q)=0 v(xdut.xarray.xr11c6.q)=0 v(xdut.xarray.xr11c7.q)=0 v(xdut.xarray.xr11c8.q)=0 v(xdut.xarray.xr11c9.q)=0 v(xdut.xarray.xr11c10.q)=0 v(xdut.xarray.xr11c11.q)=0 v(xdut.xarray.xr11c12.q)=0 v(xdut.xarray.xr11c13.q)=0 v(xdut.xarray.xr11c14.q)=0 v(xdut.xarray.xr11c15.q)=0 v(xdut.xarray.xr12c0.q)=0 v(xdut.xarray.xr12c1.q)=0 v(xdut.xarray.xr12c2.q)=0 v(xdut.xarray.xr12c3.q)=0 v(xdut.xarray.xr12c4.q)=0 v(xdut.xarray.xr12c5.q)=0 v(xdut.xarray.xr12c6.q)=0 v(xdut.xarray.xr12c7.q)=0 v(xdut.xarray.xr12c8.q)=0 v(xdut.xarray.xr12c9.q)=0 v(xdut.xarray.xr12c10.q)=0 v(xdut.xarray.xr12c11.q)=0 v(xdut.xarray.xr12c12.q)=0 v(xdut.xarray.xr12c13.q)=0 v(xdut.xarray.xr12c14.q)=0 v(xdut.xarray.xr12c15.q)=0 v(xdut.xarray.xr13c0.q)=0 v(xdut.xarray.xr13c1.q)=0 v(xdut.xarray.xr13c2.q)=0 v(xdut.xarray.xr13c3.q)=0 v(xdut.xarray.xr13c4.q)=0 v(xdut.xarray.xr13c5.q)=0 v(xdut.xarray.xr13c6.q)=0 v(xdut.xarray.xr13c7.q)=0 v(xdut.xarray.xr13c8.q)=0 v(xdut.xarray.xr13c9.q)=0 v(xdut.xarray.xr13c10.q)=0 v(xdut.xarray.xr13c11.q)=0 v(xdut.xarray.xr13c12.q)=0 v(xdut.xarray.xr13c13.q)=0 v(xdut.xarray.xr13c14.q)=0 v(xdut.xarray.xr13c15.q)=0 v(xdut.xarray.xr14c0.q)=0 v(xdut.xarray.xr14c1.q)=0 v(xdut.xarray.xr14c2.q)=0 v(xdut.xarray.xr14c3.q)=0 v(xdut.xarray.xr14c4.q)=0 v(xdut.xarray.xr14c5.q)=0 v(xdut.xarray.xr14c6.q)=0 v(xdut.xarray.xr14c7.q)=0 v(xdut.xarray.xr14c8.q)=0 v(xdut.xarray.xr14c9.q)=0 v(xdut.xarray.xr14c10.q)=0 v(xdut.xarray.xr14c11.q)=0 v(xdut.xarray.xr14c12.q)=0 v(xdut.xarray.xr14c13.q)=0 v(xdut.xarray.xr14c14.q)=0 v(xdut.xarray.xr14c15.q)=0 v(xdut.xarray.xr15c0.q)=0 v(xdut.xarray.xr15c1.q)=0 v(xdut.xarray.xr15c2.q)=0 v(xdut.xarray.xr15c3.q)=0 v(xdut.xarray.xr15c4.q)=0 v(xdut.xarray.xr15c5.q)=0 v(xdut.xarray.xr15c6.q)=0 v(xdut.xarray.xr15c7.q)=0 v(xdut.xarray.xr15c8.q)=0 v(xdut.xarray.xr15c9.q)=0 v(xdut.xarray.xr15c10.q)=0 v(xdut.xarray.xr15c11.q)=0 v(xdut.xarray.xr15c12.q)=0 v(xdut.xarray.xr15c13.q)=0 v(xdut.xarray.xr15c14.q)=0 v(xdut.xarray.xr15c15.q)=0
.ic v(xdut.xarray.xtile.xr0c0_qb)={vdd} v(xdut.xarray.xtile.xr0c1_qb)={vdd} v(xdut.xarray.xr0c2.qb)={vdd} v(xdut.xarray.xr0c3.qb)={vdd} v(xdut.xarray.xr0c4.qb)={vdd} v(xdut.xarray.xr0c5.qb)={vdd} v(xdut.xarray.xr0c6.qb)={vdd} v(xdut.xarray.xr0c7.qb)={vdd} v(xdut.xarray.xr0c8.qb)={vdd} v(xdut.xarray.xr0c9.qb)={vdd} v(xdut.xarray.xr0c10.qb)={vdd} v(xdut.xarray.xr0c11.qb)={vdd} v(xdut.xarray.xr0c12.qb)={vdd} v(xdut.xarray.xr0c13.qb)={vdd} v(xdut.xarray.xr0c14.qb)={vdd} v(xdut.xarray.xr0c15.qb)={vdd} v(xdut.xarray.xtile.xr1c0_qb)={vdd} v(xdut.xarray.xtile.xr1c1_qb)={vdd} v(xdut.xarray.xr1c2.qb)={vdd} v(xdut.xarray.xr1c3.qb)={vdd} v(xdut.xarray.xr1c4.qb)={vdd} v(xdut.xarray.xr1c5.qb)={vdd} v(xdut.xarray.xr1c6.qb)={vdd} v(xdut.xarray.xr1c7.qb)={vdd} v(xdut.xarray.xr1c8.qb)={vdd} v(xdut.xarray.xr1c9.qb)={vdd} v(xdut.xarray.xr1c10.qb)={vdd} v(xdut.xarray.xr1c11.qb)={vdd} v(xdut.xarray.xr1c12.qb)={vdd} v(xdut.xarray.xr1c13.qb)={vdd} v(xdut.xarray.xr1c14.qb)={vdd} v(xdut.xarray.xr1c15.qb)={vdd} v(xdut.xarray.xtile.xr2c0_qb)={vdd} v(xdut.xarray.xtile.xr2c1_qb)={vdd} v(xdut.xarray.xr2c2.qb)={vdd} v(xdut.xarray.xr2c3.qb)={vdd} v(xdut.xarray.xr2c4.qb)={vdd} v(xdut.xarray.xr2c5.qb)={vdd} v(xdut.xarray.xr2c6.qb)={vdd} v(xdut.xarray.xr2c7.qb)={vdd} v(xdut.xarray.xr2c8.qb)={vdd} v(xdut.xarray.xr2c9.qb)={vdd} v(xdut.xarray.xr2c10.qb)={vdd} v(xdut.xarray.xr2c11.qb)={vdd} v(xdut.xarray.xr2c12.qb)={vdd} v(xdut.xarray.xr2c13.qb)={vdd} v(xdut.xarray.xr2c14.qb)={vdd} v(xdut.xarray.xr2c15.qb)={vdd} v(xdut.xarray.xtile.xr3c0_qb)={vdd} v(xdut.xarray.xtile.xr3c1_qb)={vdd} v(xdut.xarray.xr3c2.qb)={vdd} v(xdut.xarray.xr3c3.qb)={vdd} v(xdut.xarray.xr3c4.qb)={vdd} v(xdut.xarray.xr3c5.qb)={vdd} v(xdut.xarray.xr3c6.qb)={vdd} v(xdut.xarray.xr3c7.qb)={vdd} v(xdut.xarray.xr3c8.qb)={vdd} v(xdut.xarray.xr3c9.qb)={vdd} v(xdut.xarray.xr3c10.qb)={vdd} v(xdut.xarray.xr3c11.qb)={vdd} v(xdut.xarray.xr3c12.qb)={vdd} v(xdut.xarray.xr3c13.qb)={vdd} v(xdut.xarray.xr3c14.qb)={vdd} v(xdut.xarray.xr3c15.qb)={vdd} v(xdut.xarray.xr4c0.qb)={vdd} v(xdut.xarray.xr4c1.qb)={vdd} v(xdut.xarray.xr4c2.qb)={vdd} v(xdut.xarray.xr4c3.qb)={vdd} v(xdut.xarray.xr4c4.qb)={vdd} v(xdut.xarray.xr4c5.qb)={vdd} v(xdut.xarray.xr4c6.qb)={vdd} v(xdut.xarray.xr4c7.qb)={vdd} v(xdut.xarray.xr4c8.qb)={vdd} v(xdut.xarray.xr4c9.qb)={vdd} v(xdut.xarray.xr4c10.qb)={vdd} v(xdut.xarray.xr4c11.qb)={vdd} v(xdut.xarray.xr4c12.qb)={vdd} v(xdut.xarray.xr4c13.qb)={vdd} v(xdut.xarray.xr4c14.qb)={vdd} v(xdut.xarray.xr4c15.qb)={vdd} v(xdut.xarray.xr5c0.qb)={vdd} v(xdut.xarray.xr5c1.qb)={vdd} v(xdut.xarray.xr5c2.qb)={vdd} v(xdut.xarray.xr5c3.qb)={vdd} v(xdut.xarray.xr5c4.qb)={vdd} v(xdut.xarray.xr5c5.qb)={vdd} v(xdut.xarray.xr5c6.qb)={vdd} v(xdut.xarray.xr5c7.qb)={vdd} v(xdut.xarray.xr5c8.qb)={vdd} v(xdut.xarray.xr5c9.qb)={vdd} v(xdut.xarray.xr5c10.qb)={vdd} v(xdut.xarray.xr5c11.qb)={vdd} v(xdut.xarray.xr5c12.qb)={vdd} v(xdut.xarray.xr5c13.qb)={vdd} v(xdut.xarray.xr5c14.qb)={vdd} v(xdut.xarray.xr5c15.qb)={vdd} v(xdut.xarray.xr6c0.qb)={vdd} v(xdut.xarray.xr6c1.qb)={vdd} v(xdut.xarray.xr6c2.qb)={vdd} v(xdut.xarray.xr6c3.qb)={vdd} v(xdut.xarray.xr6c4.qb)={vdd} v(xdut.xarray.xr6c5.qb)={vdd} v(xdut.xarray.xr6c6.qb)={vdd} v(xdut.xarray.xr6c7.qb)={vdd} v(xdut.xarray.xr6c8.qb)={vdd} v(xdut.xarray.xr6c9.qb)={vdd} v(xdut.xarray.xr6c10.qb)={vdd} v(xdut.xarray.xr6c11.qb)={vdd} v(xdut.xarray.xr6c12.qb)={vdd} v(xdut.xarray.xr6c13.qb)={vdd} v(xdut.xarray.xr6c14.qb)={vdd} v(xdut.xarray.xr6c15.qb)={vdd} v(xdut.xarray.xr7c0.qb)={vdd} v(xdut.xarray.xr7c1.qb)={vdd} v(xdut.xarray.xr7c2.qb)={vdd} v(xdut.xarray.xr7c3.qb)={vdd} v(xdut.xarray.xr7c4.qb)={vdd} v(xdut.xarray.xr7c5.qb)={vdd} v(xdut.xarray.xr7c6.qb)={vdd} v(xdut.xarray.xr7c7.qb)={vdd} v(xdut.xarray.xr7c8.qb)={vdd} v(xdut.xarray.xr7c9.qb)={vdd} v(xdut.xarray.xr7c10.qb)={vdd} v(xdut.xarray.xr7c11.qb)={vdd} v(xdut.xarray.xr7c12.qb)={vdd} v(xdut.xarray.xr7c13.qb)={vdd} v(xdut.xarray.xr7c14.qb)={vdd} v(xdut.xarray.xr7c15.qb)={vdd} v(xdut.xarray.xr8c0.qb)={vdd} v(xdut.xarray.xr8c1.qb)={vdd} v(xdut.xarray.xr8c2.qb)={vdd} v(xdut.xarray.xr8c3.qb)={vdd} v(xdut.xarray.xr8c4.qb)={vdd} v(xdut.xarray.xr8c5.qb)={vdd} v(xdut.xarray.xr8c6.qb)={vdd} v(xdut.xarray.xr8c7.qb)={vdd} v(xdut.xarray.xr8c8.qb)={vdd} v(xdut.xarray.xr8c9.qb)={vdd} v(xdut.xarray.xr8c10.qb)={vdd} v(xdut.xarray.xr8c11.qb)={vdd} v(xdut.xarray.xr8c12.qb)={vdd} v(xdut.xarray.xr8c13.qb)={vdd} v(xdut.xarray.xr8c14.qb)={vdd} v(xdut.xarray.xr8c15.qb)={vdd} v(xdut.xarray.xr9c0.qb)={vdd} v(xdut.xarray.xr9c1.qb)={vdd} v(xdut.xarray.xr9c2.qb)={vdd} v(xdut.xarray.xr9c3.qb)={vdd} v(xdut.xarray.xr9c4.qb)={vdd} v(xdut.xarray.xr9c5.qb)={vdd} v(xdut.xarray.xr9c6.qb)={vdd} v(xdut.xarray.xr9c7.qb)={vdd} v(xdut.xarray.xr9c8.qb)={vdd} v(xdut.xarray.xr9c9.qb)={vdd} v(xdut.xarray.xr9c10.qb)={vdd} v(xdut.xarray.xr9c11.qb)={vdd} v(xdut.xarray.xr9c12.qb)={vdd} v(xdut.xarray.xr9c13.qb)={vdd} v(xdut.xarray.xr9c14.qb)={vdd} v(xdut.xarray.xr9c15.qb)={vdd} v(xdut.xarray.xr10c0.qb)={vdd} v(xdut.xarray.xr10c1.qb)={vdd} v(xdut.xarray.xr10c2.qb)={vdd} v(xdut.xarray.xr10c3.qb)={vdd} v(xdut.xarray.xr10c4.qb)={vdd} v(xdut.xarray.xr10c5.qb)={vdd} v(xdut.xarray.xr10c6.qb)={vdd} v(xdut.xarray.xr10c7.qb)={vdd} v(xdut.xarray.xr10c8.qb)={vdd} v(xdut.xarray.xr10c9.qb)={vdd} v(xdut.xarray.xr10c10.qb)={vdd} v(xdut.xarray.xr10c11.qb)={vdd} v(xdut.xarray.xr10c12.qb)={vdd} v(xdut.xarray.xr10c13.qb)={vdd} v(xdut.xarray.xr10c14.qb)={vdd} v(xdut.xarray.xr10c15.qb)={vdd} v(xdut.xarray.xr11c0.qb)={vdd} v(xdut.xarray.xr11c1.qb)={vdd} v(xdut.xarray.xr11c2.qb)={vdd} v(xdut.xarray.xr11c3.qb)={vdd} v(xdut.xarray.xr11c4.qb)={vdd} v(xdut.xarray.xr11c5.qb)={vdd} v(xdut.xarray.xr11c6.qb)={vdd} v(xdut.xarray.xr11c7.qb)={vdd} v(xdut.xarray.xr11c8.qb)={vdd} v(xdut.xarray.xr11c9.qb)={vdd} v(xdut.xarray.xr11c10.qb)={vdd} v(xdut.xarray.xr11c11.qb)={vdd} v(xdut.xarray.xr11c12.qb)={vdd} v(xdut.xarray.xr11c13.qb)={vdd} v(xdut.xarray.xr11c14.qb)={vdd} v(xdut.xarray.xr11c15.qb)={vdd} v(xdut.xarray.xr12c0.qb)={vdd} v(xdut.xarray.xr12c1.qb)={vdd} v(xdut.xarray.xr12c2.qb)={vdd} v(xdut.xarray.xr12c3.qb)={vdd} v(xdut.xarray.xr12c4.qb)={vdd} v(xdut.xarray.xr12c5.qb)={vdd} v(xdut.xarray.xr12c6.qb)={vdd} v(xdut.xarray.xr12c7.qb)={vdd} v(xdut.xarray.xr12c8.qb)={vdd} v(xdut.xarray.xr12c9.qb)={vdd} v(xdut.xarray.xr12c10.qb)={vdd} v(xdut.xarray.xr12c11.qb)={vdd} v(xdut.xarray.xr12c12.qb)={vdd} v(xdut.xarray.xr12c13.qb)={vdd} v(xdut.xarray.xr12c14.qb)={vdd} v(xdut.xarray.xr12c15.qb)={vdd} v(xdut.xarray.xr13c0.qb)={vdd} v(xdut.xarray.xr13c1.qb)={vdd} v(xdut.xarray.xr13c2.qb)={vdd} v(xdut.xarray.xr13c3.qb)={vdd} v(xdut.xarray.xr13c4.qb)={vdd} v(xdut.xarray.xr13c5.qb)={vdd} v(xdut.xarray.xr13c6.qb)={vdd} v(xdut.xarray.xr13c7.qb)={vdd} v(xdut.xarray.xr13c8.qb)={vdd} v(xdut.xarray.xr13c9.qb)={vdd} v(xdut.xarray.xr13c10.qb)={vdd} v(xdut.xarray.xr13c11.qb)={vdd} v(xdut.xarray.xr13c12.qb)={vdd} v(xdut.xarray.xr13c13.qb)={vdd} v(xdut.xarray.xr13c14.qb)={vdd} v(xdut.xarray.xr13c15.qb)={vdd} v(xdut.xarray.xr14c0.qb)={vdd} v(xdut.xarray.xr14c1.qb)={vdd} v(xdut.xarray.xr14c2.qb)={vdd} v(xdut.xarray.xr14c3.qb)={vdd} v(xdut.xarray.xr14c4.qb)={vdd} v(xdut.xarray.xr14c5.qb)={vdd} v(xdut.xarray.xr14c6.qb)={vdd} v(xdut.xarray.xr14c7.qb)={vdd} v(xdut.xarray.xr14c8.qb)={vdd} v(xdut.xarray.xr14c9.qb)={vdd} v(xdut.xarray.xr14c10.qb)={vdd} v(xdut.xarray.xr14c11.qb)={vdd} v(xdut.xarray.xr14c12.qb)={vdd} v(xdut.xarray.xr14c13.qb)={vdd} v(xdut.xarray.xr14c14.qb)={vdd} v(xdut.xarray.xr14c15.qb)={vdd} v(xdut.xarray.xr15c0.qb)={vdd} v(xdut.xarray.xr15c1.qb)={vdd} v(xdut.xarray.xr15c2.qb)={vdd} v(xdut.xarray.xr15c3.qb)={vdd} v(xdut.xarray.xr15c4.qb)={vdd} v(xdut.xarray.xr15c5.qb)={vdd} v(xdut.xarray.xr15c6.qb)={vdd} v(xdut.xarray.xr15c7.qb)={vdd} v(xdut.xarray.xr15c8.qb)={vdd} v(xdut.xarray.xr15c9.qb)={vdd} v(xdut.xarray.xr15c10.qb)={vdd} v(xdut.xarray.xr15c11.qb)={vdd} v(xdut.xarray.xr15c12.qb)={vdd} v(xdut.xarray.xr15c13.qb)={vdd} v(xdut.xarray.xr15c14.qb)={vdd} v(xdut.xarray.xr15c15.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(clk_meter) v(wen_meter) v(a0_meter) v(a1_meter) v(d0_meter) v(bwen0_meter) v(cen_meter)
tran 0.01n 208n 0 0.5n uic
rusage totiter traniter tranpoints
let vsupply = @vdd[dc]

* take the charge into CLK over each edge
meas tran q_clk_before find v(clk_meter) at=39n
meas tran q_clk_between find v(clk_meter) at=51n
meas tran q_clk_after find v(clk_meter) at=63n
let cin_clk_rise_ff = -(q_clk_between - q_clk_before) / vsupply
let cin_clk_fall_ff = (q_clk_after - q_clk_between) / vsupply
let cin_clk_ff = (cin_clk_rise_ff + cin_clk_fall_ff) / 2
echo "cin_clk_ff = $&cin_clk_ff"
echo "cin_clk_rise_ff = $&cin_clk_rise_ff"
echo "cin_clk_fall_ff = $&cin_clk_fall_ff"

* take the charge into WEN over each edge
meas tran q_wen_before find v(wen_meter) at=63n
meas tran q_wen_between find v(wen_meter) at=75n
meas tran q_wen_after find v(wen_meter) at=87n
let cin_wen_fall_ff = (q_wen_between - q_wen_before) / vsupply
let cin_wen_rise_ff = -(q_wen_after - q_wen_between) / vsupply
let cin_wen_ff = (cin_wen_rise_ff + cin_wen_fall_ff) / 2
echo "cin_wen_ff = $&cin_wen_ff"
echo "cin_wen_rise_ff = $&cin_wen_rise_ff"
echo "cin_wen_fall_ff = $&cin_wen_fall_ff"

* take the charge into A0 over each edge
meas tran q_a0_before find v(a0_meter) at=87n
meas tran q_a0_between find v(a0_meter) at=99n
meas tran q_a0_after find v(a0_meter) at=111n
let cin_a0_rise_ff = -(q_a0_between - q_a0_before) / vsupply
let cin_a0_fall_ff = (q_a0_after - q_a0_between) / vsupply
let cin_a0_ff = (cin_a0_rise_ff + cin_a0_fall_ff) / 2
echo "cin_a0_ff = $&cin_a0_ff"
echo "cin_a0_rise_ff = $&cin_a0_rise_ff"
echo "cin_a0_fall_ff = $&cin_a0_fall_ff"

* take the charge into A1 over each edge
meas tran q_a1_before find v(a1_meter) at=111n
meas tran q_a1_between find v(a1_meter) at=123n
meas tran q_a1_after find v(a1_meter) at=135n
let cin_a1_rise_ff = -(q_a1_between - q_a1_before) / vsupply
let cin_a1_fall_ff = (q_a1_after - q_a1_between) / vsupply
let cin_a1_ff = (cin_a1_rise_ff + cin_a1_fall_ff) / 2
echo "cin_a1_ff = $&cin_a1_ff"
echo "cin_a1_rise_ff = $&cin_a1_rise_ff"
echo "cin_a1_fall_ff = $&cin_a1_fall_ff"

* take the charge into D0 over each edge
meas tran q_d0_before find v(d0_meter) at=135n
meas tran q_d0_between find v(d0_meter) at=147n
meas tran q_d0_after find v(d0_meter) at=159n
let cin_d0_rise_ff = -(q_d0_between - q_d0_before) / vsupply
let cin_d0_fall_ff = (q_d0_after - q_d0_between) / vsupply
let cin_d0_ff = (cin_d0_rise_ff + cin_d0_fall_ff) / 2
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_d0_rise_ff = $&cin_d0_rise_ff"
echo "cin_d0_fall_ff = $&cin_d0_fall_ff"

* take the charge into BWEN0 over each edge
meas tran q_bwen0_before find v(bwen0_meter) at=159n
meas tran q_bwen0_between find v(bwen0_meter) at=171n
meas tran q_bwen0_after find v(bwen0_meter) at=183n
let cin_bwen0_fall_ff = (q_bwen0_between - q_bwen0_before) / vsupply
let cin_bwen0_rise_ff = -(q_bwen0_after - q_bwen0_between) / vsupply
let cin_bwen0_ff = (cin_bwen0_rise_ff + cin_bwen0_fall_ff) / 2
echo "cin_bwen0_ff = $&cin_bwen0_ff"
echo "cin_bwen0_rise_ff = $&cin_bwen0_rise_ff"
echo "cin_bwen0_fall_ff = $&cin_bwen0_fall_ff"

* take the charge into CEN over each edge
meas tran q_cen_before find v(cen_meter) at=183n
meas tran q_cen_between find v(cen_meter) at=195n
meas tran q_cen_after find v(cen_meter) at=207n
let cin_cen_rise_ff = -(q_cen_between - q_cen_before) / vsupply
let cin_cen_fall_ff = (q_cen_after - q_cen_between) / vsupply
let cin_cen_ff = (cin_cen_rise_ff + cin_cen_fall_ff) / 2
echo "cin_cen_ff = $&cin_cen_ff"
echo "cin_cen_rise_ff = $&cin_cen_rise_ff"
echo "cin_cen_fall_ff = $&cin_cen_fall_ff"
.endc
.end
