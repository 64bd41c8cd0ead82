SPANLO low-gain kick response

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
.param tkick=200n
.param akick=20m
.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75
.csparam tkick=tkick
.csparam akick=akick

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd
VIREF IREFS IREF 0

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST LG DVDD VDD VSS lna_gs
XCTL EN FAST LG DVDD VSS controls lg=1

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.xlna.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* kick on the board, off until alter switches it on
VKICK RFS 0 dc 0 pulse(0 0 {tkick} 20p 20p 20p 1)
RSOURCE RFS RFB {rsource}

* Pace the solver from the kick to the end of the ringdown window. The isolated node's
* truncation error holds the step under 3 ps after the kick, so the idle 200 ns before it can
* run with large steps. Keep the pace over the kick's first 10 ns too, because larger steps
* there damp the response numerically and lower the ringdown figure by 4 dB at typ.
VPACE PACE 0 dc 0 sin(0 1 40g 1)
CPACE PACE PACEC 1p
RPACE PACEC 0 1k

* load at the mixer drain on the on-chip ground
RLOAD MIXD LOAD {rload}
VLOAD LOAD VSS {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viref) i(vdd) v(mixd) v(vss)

* low-gain operating point
op
let iref = i(viref)
let iref_target = irefnom
let isupply = -i(vdd)
let tkick = tkick
wrdata op.dat iref iref_target isupply tkick
set idle = $&isupply
destroy

* Kick the source 200 ns into the run, as tran does in high gain.
alter @vkick[pulse] = [ 0 $&akick $&tkick 20p 20p 20p 1 ]
alter @vpace[sin] = [ 0 1 40g $&tkick ]
let tstop = tkick + 40.1n
* Solve the transients with KLU, which halves them on the extracted core. The operating
* points stay on the sparse solver, because with KLU they failed at slow_cold.
option klu
tran 3p $&tstop 0 50p
let start = -i(vdd)[0]
if abs(start/$idle - 1) > 1e-3
  echo Error: the kick run starts at $&start A where the op draws $idle A
else
  let vout = v(mixd) - v(vss)
  wrdata kick.dat vout
end
.endc
.end
