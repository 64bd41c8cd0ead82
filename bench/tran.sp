SPANLO power-up and transient response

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

.param rsource=50
.param rload=50
.param tkick=200n
.param akick=20m
.param ftone=6g
.param vtone={sqrt(8*rsource*1u)}
.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75
.csparam rsource=rsource
.csparam rload=rload
.csparam tkick=tkick
.csparam akick=akick
.csparam ftone=ftone
.csparam vtone=vtone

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

* Kick and tone in series on the board. Both start at zero, and alter switches each on in turn.
VKICK RFS RFT dc 0 pulse(0 0 {tkick} 20p 20p 20p 1)
VTONE RFT 0 dc 0 sin(0 0 {ftone})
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
save i(viref) i(vdd) v(vddb) v(xdut.xopen.bias) v(mixd) v(vss)

* idle operating point
alter @vdd[pwl] = [ 0 $&supply 1u $&supply ]
op
let iref = i(viref)
let iref_target = irefnom
let isupply = -i(vdd)
let tkick = tkick
let vtone = vtone
let ftone = ftone
let rsource = rsource
let rload = rload
wrdata op.dat iref iref_target isupply tkick vtone ftone rsource rload
set idle = $&isupply
destroy

* Kick the source 200 ns into the run. The NQS devices (rfmode=1) start every transient with
* a small step of their own, which takes about 100 ns to die away.
alter @vkick[pulse] = [ 0 $&akick $&tkick 20p 20p 20p 1 ]
alter @vpace[sin] = [ 0 1 40g $&tkick ]
let tstop = tkick + 40.1n
* Solve the transients with KLU, which halves them on the extracted core. The operating
* points stay on the sparse solver, because with KLU they failed at slow_cold.
option klu
tran 3p $&tstop 0 50p
let start = -i(vdd)[0]
if abs(start/$idle - 1) > 1e-3
  echo Error: the kick run starts at $&start A where the idle op draws $idle A
else
  let vout = v(mixd) - v(vss)
  wrdata kick.dat vout
end

* Stop before the long power-up if the output still rings 30 ns after the kick, because an
* oscillating circuit drives the large-step power-up into millions of steps.
let envelope = abs(v(mixd) - v(vss) - (v(mixd)[0] - v(vss)[0]))
let peak = vecmax(envelope * (time ge tkick))
let ringing = vecmax(envelope * (time ge tkick + 30n))
set skip = 0
if ringing > 0.1 * peak
  echo Error: the output still rings at $&ringing V against a $&peak V peak, so the power-up is skipped
  set skip = 1
end
destroy

* Tone at -30 dBm available, kick off. The response to the kick is 70 dB down after 3 ns, so
* the tone runs 3 ns to settle and 3 ns more, which the gain is read from.
* Reset the circuit before each later analysis, because an op that starts from the end of a
* transient can settle on a false point once gmin stepping fails. A reset also restores the
* sources, so the trim is applied again and the supply is held flat.
reset
save i(viref) i(vdd) v(vddb) v(xdut.xopen.bias) v(mixd) v(vss)
alter @v.xref.vset[dc] = $&middle
alter @vdd[pwl] = [ 0 $&supply 1u $&supply ]
alter @vtone[sin] = [ 0 $&vtone $&ftone ]
alter @vpace[sin] = [ 0 0 40g 1 ]
option klu
tran 2p 6n 0 2p
let start = -i(vdd)[0]
if abs(start/$idle - 1) > 1e-3
  echo Error: the tone run starts at $&start A where the idle op draws $idle A
else
  let vout = v(mixd) - v(vss)
  wrdata tone.dat vout
end

* power up from zero
if $skip = 0
  reset
  save i(viref) i(vdd) v(vddb) v(xdut.xopen.bias) v(mixd) v(vss)
  alter @v.xref.vset[dc] = $&middle
  option klu
  tran 50n 80u 0 50n uic
  let isupply = -i(vdd)
  let vsupply = v(vddb)
  let vbias = v(xdut.xopen.bias)
  wrdata powerup.dat isupply vsupply vbias
end
.endc
.end
