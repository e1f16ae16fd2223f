* tetgate output latch
* Master and slave on SO, the column's sense output, which the master loads
* with one transmission gate while DONE is low; the sense's own buffered
* output is left unloaded. The slave opens when DONE rises. CE low sets the
* slave high through its own feedback once DONE has fallen, so Q rests at 0
* on the output stage's ungated pull-down.
.subckt tetgate_q_latch SO DONE CE Q VDDZ VSSZ VDD VSS

* local clock
* DONE idles low, so its complement is held high from VDD. The pull-up is
* wide so that the master's feedback is off soon after DONE falls: two of 100
* mismatch samples stopped with 'timestep too small' while all 16 masters
* fought their feedback to take SO.
xdonep doneb DONE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xdonen doneb DONE VSSZ VSS sg13_lv_nmos w=0.30u l=0.13u

* master, open while DONE is low
* SO only rises during a read, so that is the edge to make fast here.
xtmn SO doneb m VSS sg13_lv_nmos w=0.15u l=0.13u
xtmp SO DONE m VDD sg13_lv_pmos w=0.30u l=0.13u
xmp mb m VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xmn mb m VSSZ VSS sg13_lv_nmos w=0.60u l=0.13u
xmfp mf mb VDDZ VDD sg13_lv_pmos w=0.15u l=0.50u $ weak, so SO takes the master over it
xmfn mf mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xtmfn mf DONE m VSS sg13_lv_nmos w=0.15u l=0.13u
xtmfp mf doneb m VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, open while DONE is high
* Its NMOS is gated by DONE itself, so a read of 1 reaches Q without
* waiting for the local complement.
xtsn mb DONE s VSS sg13_lv_nmos w=0.30u l=0.13u
xtsp mb doneb s VDD sg13_lv_pmos w=0.30u l=0.13u
xsbp sb s VDDZ VDD sg13_lv_pmos w=0.15u l=0.13u
xsbn sb s VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* The feedback is a NAND with CE, so in standby it drives the slave high
* itself and no clear fights it. Its pull-downs are doubled for the stack.
xsfp sf sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xsfcp sf CE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xsfn sf sb sfs VSS sg13_lv_nmos w=0.30u l=0.13u
xsfcn sfs CE VSSZ VSS sg13_lv_nmos w=0.30u l=0.13u
xtsfn sf doneb s VSS sg13_lv_nmos w=0.15u l=0.13u
xtsfp sf DONE s VDD sg13_lv_pmos w=0.15u l=0.13u

* output stage
* Q idles low, so its pull-up sits behind VDDZ.
xqp Q s VDDZ VDD sg13_lv_pmos w=1.0u l=0.13u
xqn Q s VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends tetgate_q_latch
