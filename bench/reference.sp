* Reference current sources

* Nominal IREF for every testbench, 0.44 mA: with the 1:36 mirror M1 draws 12.8 mA at typ and
* 11.7 mA at slow_hot, where the match and the band edges need the extra Gm.
.param irefnom=0.44m

* The gate is held from the supply, as in the microcontroller's bias generator. The testbench
* trims vset at each corner so that the drain delivers the nominal IREF.
.subckt reference_vdd OUT VDD VSS
XM1 OUT GATE VDD VDD sg13_lv_pmos w=65.56u l=1u ng=22
VSET VDD GATE dc 0.7
.ends reference_vdd

* The gate is held from ground, so supply ripple reaches IREF through the PMOS's gm, which the
* sizing keeps below MB's.
.subckt reference_vss OUT VDD VSS
XM1 OUT GATE VDD VDD sg13_lv_pmos w=65.56u l=1u ng=22
VSET GATE VSS dc 0.5
.ends reference_vss
