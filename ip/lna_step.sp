* SPANLO gain step

.subckt lna_step OUT LG VSS

* 10 pF keeps the shunt resistive down to 3.5 GHz
XCS OUT A cap_cmim w=81.65u l=81.65u

* series rppd, the part of the shunt that does not move with the corner
XRS A B VSS rppd w=24u l=0.3u

* Size the switch with the rppd for a step near 10 dB across the corners. Its on-resistance
* moves about threefold from fast_cold to slow_hot, and its drain junction costs high gain
* about 0.1 dB at 8 GHz for every 20 um.
XSW B LG VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16
.ends lna_step
