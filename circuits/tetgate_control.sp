* tetgate control
.subckt tetgate_control CLK CEN WEN DONE PCB REN WREN CE RGND VDDZ VDDW VSSZ VDD VSS

* invert the enable
xcep CE CEN VDD VDD sg13_lv_pmos w=1.0u l=0.35u       $ CE 1.3 ns after CEN at slow, 0.44 nA off at fast
xcen CE CEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u       $ CE falls 90% to 10% in 1.1 ns at typical; at 0.30 um it took 3.1 ns from 0.8 to 0.2 V, and the latches clearing together on that ramp stopped ngspice
xcebp ceb CE VDD VDD sg13_lv_pmos w=0.30u l=0.35u     $ only turns the header off on entry to standby
xcebn ceb CE VSS VSS sg13_lv_nmos w=0.60u l=0.13u     $ header on 2.3 ns after CE at slow, 0.8 nA off at fast

* invert WEN
* Its idle level follows WEN, so it runs between the two standby rails.
xwenp wenb WEN VDDZ VDD sg13_lv_pmos w=0.30u l=0.35u  $ one gate input, WEN has a setup time
xwenn wenb WEN VSSZ VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* gate the precharge
xpcbap pcbn CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u  $ restores after CLK falls, off only while enabled
xpcbbp pcbn CE VDD VDD sg13_lv_pmos w=0.50u l=0.13u   $ as above
xpcban pcbn CLK pcbs VSS sg13_lv_nmos w=1.0u l=0.13u  $ late input at the output, pcbn falls 0.38 ns after CLK at slow
xpcbbn pcbs CE VSSZ VSS sg13_lv_nmos w=1.0u l=0.13u   $ stacked off in standby, on VSSZ
xpcbp PCB pcbn VDDZ VDD sg13_lv_pmos w=2.0u l=0.35u ng=2 $ PCB 1.23 ns after CLK at slow, 0.12 ns ahead of REN; PCB idles low, so on VDDZ
xpcbn PCB pcbn VSS VSS sg13_lv_nmos w=1.0u l=0.13u    $ PCB falls 1.5 ns after CLK at slow

* invert DONE
* DONE idles low, so its complement is held high from VDD.
xdonep doneb DONE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xdonen doneb DONE VSSZ VSS sg13_lv_nmos w=0.15u l=0.13u

* gate the read enable
xrenap renn CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u  $ restores after CLK falls
xrenbp renn CE VDD VDD sg13_lv_pmos w=0.50u l=0.13u   $ as above
xrencp renn WEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u  $ as above
xrendp renn doneb VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ drops REN once DONE has risen
xrenan renn CLK rens1 VSS sg13_lv_nmos w=1.5u l=0.13u $ late input at the output
xrenbn rens1 CE rens2 VSS sg13_lv_nmos w=1.5u l=0.13u $ stacked off in standby
xrencn rens2 WEN rens3 VSS sg13_lv_nmos w=1.5u l=0.13u $ as above
xrendn rens3 doneb VSSZ VSS sg13_lv_nmos w=2.0u l=0.13u $ settled before CLK rises, so wide and at the foot; on VSSZ
xrenp REN renn VDDZ VDD sg13_lv_pmos w=2.0u l=0.13u   $ into 16 NAND3 inputs and the replica row's (1.32 ns after CLK at slow before the replica row was halved); idles low, so on VDDZ
xrenn REN renn VSS VSS sg13_lv_nmos w=1.0u l=0.13u   $ REN falls after DONE in a read, after CLK in a write; the wordlines do not wait for it

* gate the write enable
xwrenap wrenn CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u   $ restores after CLK falls
xwrenbp wrenn CE VDD VDD sg13_lv_pmos w=0.50u l=0.13u    $ as above
xwrencp wrenn wenb VDD VDD sg13_lv_pmos w=0.50u l=0.13u  $ as above
xwrenan wrenn CLK wrens1 VSS sg13_lv_nmos w=1.0u l=0.13u $ late input at the output
xwrenbn wrens1 CE wrens2 VSS sg13_lv_nmos w=1.0u l=0.13u $ stacked off in standby
xwrencn wrens2 wenb VSSZ VSS sg13_lv_nmos w=1.0u l=0.13u $ as above, on VSSZ
xwrenp WREN wrenn VDDZ VDD sg13_lv_pmos w=2.0u l=0.35u ng=2 $ WREN 1.6 ns after CLK at slow into 32 inputs; idles low, so on VDDZ
xwrenn WREN wrenn VSS VSS sg13_lv_nmos w=1.0u l=0.13u    $ WREN falls 1.7 ns after CLK at slow

* switch the standby rails
* The footers use L = 0.13 um because the lv NMOS leaks more at longer L. The
* header uses L = 0.35 um, which gives about 2.5 times less standby current
* than L = 0.13 um for the same on-resistance.
xrgnd RGND CE VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=4     $ 21 mV at 51 uA (16 stacks) at slow, 4.6 nA in standby at fast
xvddz VDDZ ceb VDD VDD sg13_lv_pmos w=24.0u l=0.35u ng=12  $ 28 mV droop at slow with the planned loads, 45 mV with the sense and driver sizes in use; 8.0 nA in standby at fast
xvddw VDDW ceb VDD VDD sg13_lv_pmos w=4.0u l=0.35u ng=2   $ the write wordline drivers' own header: WWL within 20 mV of VDD in a write (bit_write)
xvssz VSSZ CE VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=3     $ 21 mV rise at slow with the planned loads, 48 mV with the driver sizes in use; 3.5 nA in standby at fast

* decouple the standby rails
* N+ junctions of 15 x 15 um on the substrate, about 210 fF at 0 V and
* 165 fF at 0.8 V of reverse bias. With only the rails' wire, the current
* that the 16 output latch masters switch into VSSZ in a read stopped ngspice
* with 'timestep too small'. A gate-oxide decoupler of the same charge would
* leak about 0.5 uA at fast (a 20/0.13 um lv NMOS gives 11.9 fF and 32 nA).
xdecap_vddz VSS VDDZ dantenna l=15u w=15u
xdecap_vssz VSS VSSZ dantenna l=15u w=15u
.ends tetgate_control
