SPANLO gain-switched S-parameters, gain step and sleep isolation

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

.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75
.csparam dvddlevel=dvdd

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd
VIREF IREFS IREF 0

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST LG DVDD VDD VSS lna_gs
XCTL EN FAST LG DVDD VSS controls

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.xlna.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* ports: 1 on the board, 2 at the mixer drain on the on-chip ground
V1 RFB 0 dc 0 ac 1 portnum 1 z0 50
V2 MIXD VSS dc {vdd} ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain, with 1.575 GHz on the grid
op
let iref = i(viref)
let iref_target = irefnom
wrdata op.dat iref iref_target
sp lin 781 0.5g 20g
let s11 = S_1_1
let s21 = S_2_1
wrdata sp_hg.dat s11 s21
destroy

* low gain
alter @v.xctl.vlg[dc] = $&dvddlevel
op
sp lin 781 0.5g 20g
let s11 = S_1_1
let s21 = S_2_1
wrdata sp_lg.dat s11 s21
destroy

* asleep, with the reference still on
alter @v.xctl.vlg[dc] = 0
alter @v.xctl.ven[dc] = 0
op
let iref = i(viref)
let vbias = v(xdut.xopen.xlna.bias)
wrdata op_sleep.dat iref vbias
sp lin 781 0.5g 20g
let s11 = S_1_1
let s21 = S_2_1
wrdata sp_sleep.dat s11 s21
.endc
.end
