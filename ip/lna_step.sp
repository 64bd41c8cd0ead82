* SPANLO gain step

.subckt lna_step OUT LG VSS

* 10 pF keeps the shunt resistive down to 3.5 GHz. The top plate faces OUT, so the bottom
* plate's substrate capacitance sits behind the MIM with the switch.
XCS OUT A cap_cmim w=81.65u l=81.65u

* series rppd, the part of the shunt that barely moves with the corner
XRS A B VSS rppd w=34u l=0.5u

* Size the switch with the rppd for a step near 10 dB across the corners. Its on-resistance
* moves about 1.7 times from fast_cold to slow_hot. Fingers of 2.5 um keep the Metal1 strips
* short.
XSW B LG VSS VSS sg13_lv_nmos w=80u l=0.13u ng=32
.ends lna_step
