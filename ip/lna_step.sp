* SPANLO gain step

.subckt lna_step OUT LG VSS

* 10 pF keeps the shunt resistive down to 3.5 GHz. The top plate faces OUT, so the bottom
* plate's substrate capacitance sits behind the MIM with the switch.
XCS OUT A cap_cmim w=81.65u l=81.65u

* series rppd, about 40% of the shunt at typ, the part that barely moves with the corner
XRS A B VSS rppd w=28u l=0.5u

* switch, 2.5 um fingers keep the Metal1 strips short
XSW B LG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=24
.ends lna_step
