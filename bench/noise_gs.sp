SPANLO gain-switched noise figure into the mixer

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

* .noise does not run with KLU
.options sparse

.param rsource=50
.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75
.csparam dvddlevel=dvdd
.csparam rsource=rsource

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

* source on the board
V1 RFS 0 dc 0 ac 1
RSOURCE RFS RFB {rsource}

* noiseless load at the mixer drain on the on-chip ground
RLOAD MIXD LOAD 50 noisy=0
VLOAD LOAD VSS {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let iref = i(viref)
let iref_target = irefnom
let rsource = rsource
wrdata op.dat iref iref_target rsource

* Set the source to 290 K through dtemp from the corner's temperature. An instance temp can't
* be used, because this ngspice adds tnom to it in the noise (temp=16.85 gives 317 K).
let tsource = 16.85 - $temp
alter @rsource[dtemp] = $&tsource

* noise referred to the source
noise v(mixd, vss) v1 lin 781 0.5g 20g
setplot noise1
wrdata noise.dat inoise_spectrum

* low gain
alter @v.xctl.vlg[dc] = $&dvddlevel
op
noise v(mixd, vss) v1 lin 781 0.5g 20g
setplot noise3
wrdata noise_lg.dat inoise_spectrum
.endc
.end
