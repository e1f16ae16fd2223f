* tetgate core tile
.subckt tetgate_tile WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3
+ RGND VSSL PCB SO0 Q0 VDDZ VSSZ VDD VSS

* cells, rows 0 to 3, columns 0 and 1
xr0c0 WBL0 WBLB0 RBL0 WWL0 RWL0 RGND VSSL VDD VSS tetgate_bitcell
xr0c1 WBL1 WBLB1 RBL1 WWL0 RWL0 RGND VSSL VDD VSS tetgate_bitcell
xr1c0 WBL0 WBLB0 RBL0 WWL1 RWL1 RGND VSSL VDD VSS tetgate_bitcell
xr1c1 WBL1 WBLB1 RBL1 WWL1 RWL1 RGND VSSL VDD VSS tetgate_bitcell
xr2c0 WBL0 WBLB0 RBL0 WWL2 RWL2 RGND VSSL VDD VSS tetgate_bitcell
xr2c1 WBL1 WBLB1 RBL1 WWL2 RWL2 RGND VSSL VDD VSS tetgate_bitcell
xr3c0 WBL0 WBLB0 RBL0 WWL3 RWL3 RGND VSSL VDD VSS tetgate_bitcell
xr3c1 WBL1 WBLB1 RBL1 WWL3 RWL3 RGND VSSL VDD VSS tetgate_bitcell

* column 0 read path
xpre0 RBL0 PCB SO0 VDD tetgate_precharge
xsense0 RBL0 SO0 Q0 VDDZ VSSZ VDD VSS tetgate_sense

.ends tetgate_tile
