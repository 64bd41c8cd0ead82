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

* The gate is held from the supply on a capacitor, which a servo sets in the op so that the
* drain delivers irefnom, and lets go of 1 ns into the transient. This serves a testbench that
* can run only one analysis, where the others trim vset by a search of ops. The servo's
* 10 mV/nA leaves IREF within a few ppm, and its tanh keeps the gate within 0.4 to 1 V below
* the supply while source stepping lowers the supply under a fixed target.
.subckt reference_vdd_held OUT VDD VSS trimstart=0.75
XM1 DRAIN GATE VDD VDD sg13_lv_pmos w=65.56u l=1u ng=22
VSENSE DRAIN OUT 0
BSERVO VDD SERVO V=0.7+0.3*tanh(({trimstart}-0.7-1e7*(i(vsense)-{irefnom}))/0.3)
BLINK SERVO GATE I=(v(SERVO)-v(GATE))*1e-3*u(1n-time)
CHOLD VDD GATE 100p
.ends reference_vdd_held
