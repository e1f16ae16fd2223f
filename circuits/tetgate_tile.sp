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

* wire loads
* Four of sixteen rows of each bitline (8 fF in all) and two of sixteen
* columns of each wordline (6 fF in all) lie in the tile.
xcwbl0 WBL0 VSS cparasitic c=2f
xcwblb0 WBLB0 VSS cparasitic c=2f
xcrbl0 RBL0 VSS cparasitic c=2f
xcwbl1 WBL1 VSS cparasitic c=2f
xcwblb1 WBLB1 VSS cparasitic c=2f
xcrbl1 RBL1 VSS cparasitic c=2f
xcwwl0 WWL0 VSS cparasitic c=0.75f
xcwwl1 WWL1 VSS cparasitic c=0.75f
xcwwl2 WWL2 VSS cparasitic c=0.75f
xcwwl3 WWL3 VSS cparasitic c=0.75f
xcrwl0 RWL0 VSS cparasitic c=0.75f
xcrwl1 RWL1 VSS cparasitic c=0.75f
xcrwl2 RWL2 VSS cparasitic c=0.75f
xcrwl3 RWL3 VSS cparasitic c=0.75f
.ends tetgate_tile
