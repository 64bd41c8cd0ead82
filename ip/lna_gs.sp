* SPANLO gain-switched LNA

* The amplifier of lna with the gain step at OUT and a third driver for LG. The loop
* secondaries end on ports of their own, as in lna.
.subckt lna_gs RFIN RFOUT IREF EN FAST LG DVDD VDD VSS
XOPEN RFIN RFOUT IREF EN FAST LG DVDD VDD VSS G G X X lna_gs_open
.ends lna_gs

.subckt lna_gs_open RFIN RFOUT IREF EN FAST LG DVDD VDD VSS S1 G S2 X
XLNA RFIN RFOUT IREF EN FAST DVDD VDD VSS S1 G S2 X OUT lna_open

* low-gain shunt after both primaries
XDLG LG DVDD LGV LGVB VDD VSS ctrl_driver
XSTEP OUT LGV VSS lna_step

* estimated wire load
CWLG LGV VSS 10f
.ends lna_gs_open
