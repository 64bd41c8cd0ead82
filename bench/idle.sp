SPANLO idle supply power after power-up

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

.options method=gear reltol=1e-4

.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75

* supply ramped from zero in 1 us, package and reference
VDD VDDB 0 dc {vdd} pwl(0 0 1u {vdd})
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
save i(viref) i(vdd) v(vddb) v(xdut.xopen.bias)

* idle operating point, for the trim and as a check on the power-up
alter @vdd[pwl] = [ 0 $&supply 1u $&supply ]
op
let iref = i(viref)
let iref_target = irefnom
let isupply = -i(vdd)
wrdata op.dat iref iref_target isupply
destroy

* Power up from zero with large steps, as tran does, so that both read the same settled supply.
* A reset restores the ramp, so the trim is applied again.
reset
save i(viref) i(vdd) v(vddb) v(xdut.xopen.bias)
alter @v.xref.vset[dc] = $&middle
* Solve the transients with KLU, which halves them on the extracted core. The operating
* points stay on the sparse solver, because with KLU they failed at slow_cold.
option klu
tran 50n 80u 0 50n uic
let isupply = -i(vdd)
let vsupply = v(vddb)
let vbias = v(xdut.xopen.bias)
wrdata powerup.dat isupply vsupply vbias
.endc
.end
