SPANLO sleep and wake

.include ip/inductor.sp
.include ip/transformer.sp
.include ip/notch.sp
.include ip/lna_core.sp
.include ip/ctrl_driver.sp
.include ip/lna_step.sp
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

* Sleep 1 us into the run, wake 6 us later with FAST high for 1 us (32 cycles at 32 MHz), and
* take DVDD away 4 us after the wake with EN still driven, as a dying logic supply would.
.param tsleep=1u
.param twake=7u
.param tfast=1u
.param tdead=11u
.param tstop=17u
.param tedge=100p
.csparam tsleep=tsleep
.csparam twake=twake
.csparam tfast=tfast
.csparam tdead=tdead
.csparam tstop=tstop

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd
VIREF IREFS IREF 0

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST LG DVDD VDD VSS lna

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* logic supply and controls, each through 1 kohm with 100 ps edges
VDVDD DVDD VSS dc {dvdd} pwl(0 {dvdd} {tdead} {dvdd} {tdead+tedge} 0)
VEN ENS VSS dc {dvdd} pwl(0 {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0 {twake} 0 {twake+tedge} {dvdd})
REN ENS EN 1k
VFAST FASTS VSS dc 0 pwl(0 0 {twake} 0 {twake+tedge} {dvdd} {twake+tfast} {dvdd} {twake+tfast+tedge} 0)
RFAST FASTS FAST 1k
VLG LGS VSS dc 0
RLG LGS LG 1k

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
save i(viref) i(vdd) i(vdvdd) v(vdd) v(vss) v(iref) v(xdut.xopen.bias)

* awake operating point, the settled value for the wake
op
let iref = i(viref)
let iref_target = irefnom
let isupply = -i(vdd)
let vbias = v(xdut.xopen.bias) - v(vss)
let tsleep = tsleep
let twake = twake
let tfast = tfast
let tdead = tdead
wrdata op.dat iref iref_target isupply vbias tsleep twake tfast tdead
set awake = $&isupply
destroy

* Solve the transients with KLU, which halves them on the extracted core. The operating
* points stay on the sparse solver, because with KLU they failed at slow_cold.
option klu
tran 2n $&tstop 0 20n
let start = -i(vdd)[0]
if abs(start/$awake - 1) > 1e-3
  echo Error: the run starts at $&start A where the awake op draws $awake A
else
  let isupply = -i(vdd)
  let idvdd = -i(vdvdd)
  let viref = v(iref) - v(vss)
  let vsupply = v(vdd) - v(vss)
  let vbias = v(xdut.xopen.bias) - v(vss)
  wrdata wake.dat isupply idvdd viref vsupply vbias
end
.endc
.end
