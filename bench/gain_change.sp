SPANLO gain change while amplifying

.include ip/inductor.sp
.include ip/transformer.sp
.include ip/notch.sp
.include ip/lna_core.sp
.include ip/ctrl_driver.sp
.include ip/lna_step.sp
.include ip/lna.sp
.include ip/lna_gs.sp
.include bench/package.sp
.include bench/mixer_input.sp
.include bench/reference.sp
.include bench/controls.sp
.include bench/trim.sp

.options method=gear reltol=1e-4

.param rsource=50
.param rload=50
.param tup=10n
.param tdown=30n
.param tstop=50n
.param ftone=6g
.param vtone={sqrt(8*rsource*1u)}
.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75
.csparam tup=tup
.csparam tdown=tdown
.csparam tstop=tstop
.csparam ftone=ftone
.csparam vtone=vtone

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd
VIREF IREFS IREF 0

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST LG DVDD VDD VSS lna_gs

* logic supply and controls, LG high from 10 to 30 ns through 1 kohm with 100 ps edges
VDVDD DVDD VSS {dvdd}
VEN ENS VSS {dvdd}
REN ENS EN 1k
VFAST FASTS VSS 0
RFAST FASTS FAST 1k
VLG LGS VSS dc 0 pwl(0 0 {tup} 0 {tup+100p} {dvdd} {tdown} {dvdd} {tdown+100p} 0)
RLG LGS LG 1k

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.xlna.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* tone at -30 dBm available on the board
VTONE RFS 0 dc 0 sin(0 {vtone} {ftone})
RSOURCE RFS RFB {rsource}

* load at the mixer drain on the on-chip ground
RLOAD MIXD LOAD {rload}
VLOAD LOAD VSS {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viref) i(vdd) v(mixd) v(vss) v(xdut.xopen.xlna.out)

op
let iref = i(viref)
let iref_target = irefnom
let tup = tup
let tdown = tdown
let ftone = ftone
wrdata op.dat iref iref_target tup tdown ftone
destroy

* Solve the transients with KLU, which halves them on the extracted core. The operating
* points stay on the sparse solver, because with KLU they failed at slow_cold.
option klu
tran 2p $&tstop 0 2p
let vout = v(mixd) - v(vss)
let vnode = v(xdut.xopen.xlna.out) - v(vss)
wrdata change.dat vout vnode
.endc
.end
