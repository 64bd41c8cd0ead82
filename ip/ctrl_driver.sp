* SPANLO control driver

.subckt ctrl_driver IN DVDD OUT OUTB VDD VSS

* NAND of the control with DVDD itself, so that a dead DVDD reads as low whatever IN does.
* The input PMOS are long because an input at 1.08 V under a 1.32 V supply leaves them 0.24 V
* short of off.
XNI OUTB IN NS VSS sg13_lv_nmos w=1u l=0.13u
XND NS DVDD VSS VSS sg13_lv_nmos w=1u l=0.13u
XPI OUTB IN VDD VDD sg13_lv_pmos w=1u l=0.5u
XPD OUTB DVDD VDD VDD sg13_lv_pmos w=1u l=0.5u

* output inverter, sized for the gain-step switch's gate
XNO OUT OUTB VSS VSS sg13_lv_nmos w=2u l=0.13u
XPO OUT OUTB VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends ctrl_driver
