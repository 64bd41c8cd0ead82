SPANLO supply rejection at the input gate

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
.csparam trimstart={vdd-0.75}

* supply with the ripple and package
VDD VDDB 0 dc {vdd} ac 1
XPKG RFB RFIN VDDB VDD 0 VSS package

* Hold the reference gate from VSS. Supply ripple then reaches IREF, and the bench measures
* the bias filter's own rejection.
XREF IREFS VDD VSS reference_vss
VIREF IREFS IREF 0

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST DVDD VDD VSS lna
XCTL EN FAST LG DVDD VSS controls

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* quiet source on the board
V1 RFS 0 dc 0
RSOURCE RFS RFB 50

* load at the mixer drain on the on-chip ground
RLOAD MIXD LOAD 50
VLOAD LOAD VSS {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let iref = i(viref)
let iref_target = irefnom
wrdata op.dat iref iref_target

* ripple from the board to the input gate
ac dec 20 100k 1g
let vsupply = v(vddb)
let vgate = v(xdut.g)
wrdata psrr.dat vgate vsupply
.endc
.end
