SPANLO transformer loops, double injection

.include ip/inductor.sp
.include ip/transformer.sp
.include ip/notch.sp
.include ip/lna_core.sp
.include ip/ctrl_driver.sp
.include ip/lna.sp
.include bench/package.sp
.include bench/mixer_input.sp
.include bench/reference.sp
.include bench/controls.sp
.include bench/trim.sp

.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd
VIREF IREFS IREF 0

* amplifier with both loops open, and mixer input
XDUT RFIN RFOUT IREF EN FAST DVDD VDD VSS S1 G S2 X OUT lna_open
XCTL EN FAST LG DVDD VSS controls

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(g)=0.75 v(xdut.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* source on the board and load at the mixer drain
V1 RFS 0 dc 0
RSOURCE RFS RFB 50
RLOAD MIXD LOAD 50
VLOAD LOAD VSS {vdd}

* T1 broken between its secondary (S1) and the gate (G)
VA1 S1 J1 dc 0
VINJ1 G J1 dc 0 ac 0
IINJ1 0 J1 dc 0 ac 0

* T2 broken between its secondary (S2) and the cascode node (X)
VA2 S2 J2 dc 0
VINJ2 X J2 dc 0 ac 0
IINJ2 0 J2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viref) v(s1) v(g) v(s2) v(x) i(va1) i(vinj1) i(va2) i(vinj2)

op
let iref = i(viref)
let iref_target = irefnom
wrdata op.dat iref iref_target

* voltage, then current, into loop 1
alter @vinj1[acmag] = 1
ac lin 781 0.5g 20g
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac lin 781 0.5g 20g
alter @iinj1[acmag] = 0

* voltage, then current, into loop 2
alter @vinj2[acmag] = 1
ac lin 781 0.5g 20g
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac lin 781 0.5g 20g

* Gather the four runs in the last plot. The plots are named in order, ac1 to ac4, because the
* deck runs no other ac analysis.
let t1_va = ac1.v(s1)
let t1_vb = ac1.v(g)
let t1_ia = ac2.i(va1)
let t1_ib = -ac2.i(vinj1)
let t2_va = ac3.v(s2)
let t2_vb = ac3.v(x)
let t2_ia = ac4.i(va2)
let t2_ib = -ac4.i(vinj2)
wrdata loop.dat t1_va t1_vb t1_ia t1_ib t2_va t2_vb t2_ia t2_ib
.endc
.end
