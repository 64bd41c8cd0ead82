SPANLO S-parameters into the mixer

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

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST DVDD VDD VSS lna
XCTL EN FAST LG DVDD VSS controls

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* ports: 1 on the board, 2 at the mixer drain on the on-chip ground
V1 RFB 0 dc 0 ac 1 portnum 1 z0 50
V2 MIXD VSS dc {vdd} ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let iref = i(viref)
let iref_target = irefnom
wrdata op.dat iref iref_target

* sweep with 1.575 GHz on the grid
sp lin 781 0.5g 20g
let s11 = S_1_1
let s21 = S_2_1
let s12 = S_1_2
let s22 = S_2_2
wrdata sp.dat s11 s21 s12 s22
.endc
.end
