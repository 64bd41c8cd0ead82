* GPS L1 notch

* Series resonance at 1.575 GHz: 3.77 nH with 2.71 pF. Above it the branch is inductive and
* helps tune out the pad and gate capacitance in band.
.subckt notch A VSS
XL A mid VSS inductor l=3.767n q=10 fq=1.575g csub=30f
XC mid VSS cap_cmim w=42.52u l=42.52u
.ends notch
