* tetgate row decoder

* invert an address bit
.subckt tetgate_decoder_inv A Y VPWR VGND VPB VNB
xp Y A VPWR VPB sg13_lv_pmos w=0.3u l=0.13u $ balances the 0.15u NMOS
xn Y A VGND VNB sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives four NAND2 inputs
.ends tetgate_decoder_inv

* drive a predecoded line
.subckt tetgate_decoder_buf_inv A Y VPWR VGND VPB VNB
xp Y A VPWR VPB sg13_lv_pmos w=0.6u l=0.13u $ 8 NAND3 inputs and 8f of wire, predecode 1.75 ns at slow
xn Y A VGND VNB sg13_lv_nmos w=0.3u l=0.13u $ balances the 0.6u PMOS
.ends tetgate_decoder_buf_inv

* combine two address bits
.subckt tetgate_decoder_nand2 A B Y VPWR VGND VPB VNB
xpa Y A VPWR VPB sg13_lv_pmos w=0.3u l=0.13u $ matches the stacked pull-down
xpb Y B VPWR VPB sg13_lv_pmos w=0.3u l=0.13u $ matches the stacked pull-down
xna Y A mid VNB sg13_lv_nmos w=0.3u l=0.13u $ twice minimum for the two-high stack
xnb mid B VGND VNB sg13_lv_nmos w=0.3u l=0.13u $ twice minimum for the two-high stack
.ends tetgate_decoder_nand2

* select a row when C rises
* Place C, the late enable, nearest the output, so the lower stack has settled on the address before C rises.
.subckt tetgate_decoder_nand3 A B C Y VPWR VGND VPB VNB
xpa Y A VPWR VPB sg13_lv_pmos w=0.15u l=0.13u $ minimum, C holds Y high whenever the address moves
xpb Y B VPWR VPB sg13_lv_pmos w=0.15u l=0.13u $ minimum, C holds Y high whenever the address moves
xpc Y C VPWR VPB sg13_lv_pmos w=0.45u l=0.13u $ REN fall to RWL fall 2.0 ns at slow
xnc Y C mid1 VNB sg13_lv_nmos w=0.8u l=0.13u $ REN to RWL 1.64 ns at slow, 1.0u gains only 0.08 ns
xnb mid1 B mid2 VNB sg13_lv_nmos w=0.8u l=0.13u $ same stack width as C
xna mid2 A VGND VNB sg13_lv_nmos w=0.8u l=0.13u $ same stack width as C
.ends tetgate_decoder_nand3

* decode two address bits to four active-high lines
.subckt tetgate_decoder_pre A0 A1 P0 P1 P2 P3 VDDZ VSSZ VSS
xi0 A0 a0b VDDZ VSSZ VDDZ VSS tetgate_decoder_inv
xi1 A1 a1b VDDZ VSSZ VDDZ VSS tetgate_decoder_inv
xn0 a0b a1b n0 VDDZ VSSZ VDDZ VSS tetgate_decoder_nand2
xn1 A0 a1b n1 VDDZ VSSZ VDDZ VSS tetgate_decoder_nand2
xn2 a0b A1 n2 VDDZ VSSZ VDDZ VSS tetgate_decoder_nand2
xn3 A0 A1 n3 VDDZ VSSZ VDDZ VSS tetgate_decoder_nand2
xb0 n0 P0 VDDZ VSSZ VDDZ VSS tetgate_decoder_buf_inv
xb1 n1 P1 VDDZ VSSZ VDDZ VSS tetgate_decoder_buf_inv
xb2 n2 P2 VDDZ VSSZ VDDZ VSS tetgate_decoder_buf_inv
xb3 n3 P3 VDDZ VSSZ VDDZ VSS tetgate_decoder_buf_inv
.ends tetgate_decoder_pre

.subckt tetgate_decoder A0 A1 A2 A3 REN WREN DONE RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RRWL VDDZ VDDW VSSZ VDD VSS

* predecode A1 A0 and A3 A2
* Run the predecoders between VDDZ and VSSZ, because their idle levels follow the address. Both rails then
* close in on each other in standby, which is harmless because REN and WREN low hold every NAND3 output high.
xprelow A0 A1 pl0 pl1 pl2 pl3 VDDZ VSSZ VSS tetgate_decoder_pre
xprehigh A2 A3 ph0 ph1 ph2 ph3 VDDZ VSSZ VSS tetgate_decoder_pre

* add the wires that run along the 16 rows
xcpl0 pl0 VSS cparasitic c=8f
xcpl1 pl1 VSS cparasitic c=8f
xcpl2 pl2 VSS cparasitic c=8f
xcpl3 pl3 VSS cparasitic c=8f
xcph0 ph0 VSS cparasitic c=8f
xcph1 ph1 VSS cparasitic c=8f
xcph2 ph2 VSS cparasitic c=8f
xcph3 ph3 VSS cparasitic c=8f
xcren REN VSS cparasitic c=8f
xcwren WREN VSS cparasitic c=8f

* cut the read wordlines' supply at DONE
* One row and the replica row read at a time, 4.8 um of driver behind 2.7
* times that of header. The supply is also pulled down at DONE, so the selected
* driver's own pull-up takes its wordline most of the way down, and each
* row's DONE pull-down stays small.
xrheader VDDR DONE VDDZ VDDZ sg13_lv_pmos w=12.8u l=0.13u ng=6
xrclamp VDDR DONE VSS VSS sg13_lv_nmos w=3.0u l=0.13u
xcvddr VDDR VSS cparasitic c=8f $ the drivers' shared supply up the 16 rows, as the lines above

* decode and drive each row
* The write wordline drivers have a header of their own, so that no other
* load of VDDZ lowers WWL during a write.
xrnand0 pl0 ph0 REN rb0 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv0 rb0 DONE RWL0 VDDR VDDZ VSS tetgate_rwl_driver
xwnand0 pl0 ph0 WREN wb0 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv0 wb0 WWL0 VDDW VSS tetgate_wl_driver
xrnand1 pl1 ph0 REN rb1 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv1 rb1 DONE RWL1 VDDR VDDZ VSS tetgate_rwl_driver
xwnand1 pl1 ph0 WREN wb1 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv1 wb1 WWL1 VDDW VSS tetgate_wl_driver
xrnand2 pl2 ph0 REN rb2 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv2 rb2 DONE RWL2 VDDR VDDZ VSS tetgate_rwl_driver
xwnand2 pl2 ph0 WREN wb2 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv2 wb2 WWL2 VDDW VSS tetgate_wl_driver
xrnand3 pl3 ph0 REN rb3 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv3 rb3 DONE RWL3 VDDR VDDZ VSS tetgate_rwl_driver
xwnand3 pl3 ph0 WREN wb3 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv3 wb3 WWL3 VDDW VSS tetgate_wl_driver
xrnand4 pl0 ph1 REN rb4 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv4 rb4 DONE RWL4 VDDR VDDZ VSS tetgate_rwl_driver
xwnand4 pl0 ph1 WREN wb4 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv4 wb4 WWL4 VDDW VSS tetgate_wl_driver
xrnand5 pl1 ph1 REN rb5 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv5 rb5 DONE RWL5 VDDR VDDZ VSS tetgate_rwl_driver
xwnand5 pl1 ph1 WREN wb5 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv5 wb5 WWL5 VDDW VSS tetgate_wl_driver
xrnand6 pl2 ph1 REN rb6 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv6 rb6 DONE RWL6 VDDR VDDZ VSS tetgate_rwl_driver
xwnand6 pl2 ph1 WREN wb6 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv6 wb6 WWL6 VDDW VSS tetgate_wl_driver
xrnand7 pl3 ph1 REN rb7 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv7 rb7 DONE RWL7 VDDR VDDZ VSS tetgate_rwl_driver
xwnand7 pl3 ph1 WREN wb7 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv7 wb7 WWL7 VDDW VSS tetgate_wl_driver
xrnand8 pl0 ph2 REN rb8 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv8 rb8 DONE RWL8 VDDR VDDZ VSS tetgate_rwl_driver
xwnand8 pl0 ph2 WREN wb8 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv8 wb8 WWL8 VDDW VSS tetgate_wl_driver
xrnand9 pl1 ph2 REN rb9 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv9 rb9 DONE RWL9 VDDR VDDZ VSS tetgate_rwl_driver
xwnand9 pl1 ph2 WREN wb9 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv9 wb9 WWL9 VDDW VSS tetgate_wl_driver
xrnand10 pl2 ph2 REN rb10 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv10 rb10 DONE RWL10 VDDR VDDZ VSS tetgate_rwl_driver
xwnand10 pl2 ph2 WREN wb10 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv10 wb10 WWL10 VDDW VSS tetgate_wl_driver
xrnand11 pl3 ph2 REN rb11 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv11 rb11 DONE RWL11 VDDR VDDZ VSS tetgate_rwl_driver
xwnand11 pl3 ph2 WREN wb11 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv11 wb11 WWL11 VDDW VSS tetgate_wl_driver
xrnand12 pl0 ph3 REN rb12 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv12 rb12 DONE RWL12 VDDR VDDZ VSS tetgate_rwl_driver
xwnand12 pl0 ph3 WREN wb12 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv12 wb12 WWL12 VDDW VSS tetgate_wl_driver
xrnand13 pl1 ph3 REN rb13 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv13 rb13 DONE RWL13 VDDR VDDZ VSS tetgate_rwl_driver
xwnand13 pl1 ph3 WREN wb13 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv13 wb13 WWL13 VDDW VSS tetgate_wl_driver
xrnand14 pl2 ph3 REN rb14 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv14 rb14 DONE RWL14 VDDR VDDZ VSS tetgate_rwl_driver
xwnand14 pl2 ph3 WREN wb14 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv14 wb14 WWL14 VDDW VSS tetgate_wl_driver
xrnand15 pl3 ph3 REN rb15 VDD VSSZ VDD VSS tetgate_decoder_nand3
xrdrv15 rb15 DONE RWL15 VDDR VDDZ VSS tetgate_rwl_driver
xwnand15 pl3 ph3 WREN wb15 VDD VSSZ VDD VSS tetgate_decoder_nand3
xwdrv15 wb15 WWL15 VDDW VSS tetgate_wl_driver

* replica row
* A row's NAND3 at twice its widths, with the address inputs tied active,
* and half a row's driver into half a row's load: its rise tracks a row's,
* and a driver of two rows into two rows' load cost 0.14 pJ a read more at
* typical (read_energy).
xpa_replica rrb VDD VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpb_replica rrb VDD VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpc_replica rrb REN VDD VDD sg13_lv_pmos w=0.90u l=0.13u
xnc_replica rrb REN rrs1 VSS sg13_lv_nmos w=1.6u l=0.13u
xnb_replica rrs1 VDD rrs2 VSS sg13_lv_nmos w=1.6u l=0.13u
xna_replica rrs2 VDD VSSZ VSS sg13_lv_nmos w=1.6u l=0.13u
xrp_replica RRWL rrb VDDR VDDZ sg13_lv_pmos w=1.6u l=0.13u
xrn_replica RRWL rrb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xrnd_replica RRWL DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends tetgate_decoder
