* tetgate replica column

* replica cell
* The array cell's ten devices at its sizes, with the latch tied to VDD on
* every terminal: it draws no leakage, and RD's gate sits at VDD, a stored 1
* that cannot flip.
.subckt tetgate_replica_cell RBL RWL RGND VDD VSS
xpul VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpur VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=2.0u
xpdl VDD VDD VDD VSS sg13_lv_nmos w=0.75u l=0.13u
xpdr VDD VDD VDD VSS sg13_lv_nmos w=0.75u l=0.13u
xaxl VDD VDD VDD VSS sg13_lv_nmos w=0.15u l=0.13u
xaxr VDD VDD VDD VSS sg13_lv_nmos w=0.15u l=0.13u
xra RBL RWL x VSS sg13_lv_nmos w=0.30u l=0.25u
xrd x VDD f VSS sg13_lv_nmos w=0.30u l=0.25u
xfn f RWL RGND VSS sg13_lv_nmos w=0.30u l=0.25u
xfp f RWL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends tetgate_replica_cell

.subckt tetgate_replica RRWL PCB DONE CE RGND VDDZ VSSZ VDD VSS

* replica wordline load
* Half a row's wire
xcrrwl RRWL VSS cparasitic c=24.8f

* replica cells
* Rows 0, 4, 8 and 12 discharge RRBL through a foot of their own; the others
* are idle like unread cells.
xcell0 RRBL RRWL rfoot VDD VSS tetgate_replica_cell
xcell1 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell2 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell3 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell4 RRBL RRWL rfoot VDD VSS tetgate_replica_cell
xcell5 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell6 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell7 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell8 RRBL RRWL rfoot VDD VSS tetgate_replica_cell
xcell9 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell10 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell11 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell12 RRBL RRWL rfoot VDD VSS tetgate_replica_cell
xcell13 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell14 RRBL VSS RGND VDD VSS tetgate_replica_cell
xcell15 RRBL VSS RGND VDD VSS tetgate_replica_cell

* replica bitline load
* A bitline's own wire and 144 fF more of wire run beside it, so the load
* follows the bitlines' wire corner: about 200 fF against a column's 37 fF
* at typical. The kit's MIM capacitor first held the extra 144 fF, and its
* 55 mohm series resistor made a node so stiff that a few mismatch samples
* stopped with 'timestep too small'.
xcrrbl RRBL VSS cparasitic c=22.4f
xcrrbl_extra RRBL VSS cparasitic c=144f

* precharge and keepers
* 2.0 um: a column's 0.50 um scaled with the load. Four keepers of the
* column's own kind, one for each stack, so the replica slows with the
* keeper at a fast PMOS corner as a column does.
xpre RRBL PCB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xkeep0 RRBL rso VDD VDD sg13_lv_pmos w=0.15u l=7.25u
xkeep1 RRBL rso VDD VDD sg13_lv_pmos w=0.15u l=7.25u
xkeep2 RRBL rso VDD VDD sg13_lv_pmos w=0.15u l=7.25u
xkeep3 RRBL rso VDD VDD sg13_lv_pmos w=0.15u l=7.25u

* sense
* The column's skewed inverter at four times its widths
xsense_p rso RRBL VDDZ VDD sg13_lv_pmos w=3.2u l=0.13u
xsense_n rso RRBL VSS VSS sg13_lv_nmos w=2.4u l=0.13u

* stop the replica's discharge
* The sense's first stage cuts the four stacks from the read ground as soon
* as the sense trips, ahead of DONE and the wordline. The read-ground footer
* gives each of its 16 stacks 0.5 um (8.0 um); 3.2 um gives each of the four
* replica stacks 0.8 um, so the foot drops less than the footer does.
xfoot rfoot doneb RGND VSS sg13_lv_nmos w=3.2u l=0.13u

* buffer DONE
* DONE idles low and its complement high, each held by its ungated side.
* CE low ends DONE at once, so that the output latches' slaves close before
* their feedback clears them and the DONE driver no longer draws on VDDZ as
* the header opens.
xstage_p doneb rso VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xstage_cep doneb CE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xstage_n doneb rso stage_foot VSS sg13_lv_nmos w=3.2u l=0.13u ng=2
xstage_cen stage_foot CE VSSZ VSS sg13_lv_nmos w=6.4u l=0.13u ng=4 $ settled before CLK rises, so wide and at the foot
xdone_p DONE doneb VDDZ VDD sg13_lv_pmos w=12.8u l=0.13u ng=6
xdone_n DONE doneb VSS VSS sg13_lv_nmos w=2.4u l=0.13u
.ends tetgate_replica
