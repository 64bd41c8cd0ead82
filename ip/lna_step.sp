* SPANLO gain step

.subckt lna_step OUT LG VSS

* 10 pF keeps the shunt resistive down to 3.5 GHz
XCS OUT A cap_cmim w=81.65u l=81.65u

* series rppd, the part of the shunt that does not move with the corner
XRS A B VSS rppd w=20u l=0.5u

* switch, 60 um: about 6 ohm at typ and three times that at slow_hot
XSW B LG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12
.ends lna_step
