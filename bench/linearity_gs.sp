SPANLO gain-switched compression and intermodulation at 6 GHz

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

* Both tone pairs fall on a 200 MHz grid, so the last 5 ns hold whole periods of every tone
* and of both third-order products (5.4 and 6.6 GHz).
.param rsource=50
.param rload=50
.param pin=-30
.param lg=0
.param ftone=6g
.param flow=5.8g
.param fhigh=6.2g
.param tstop=8n
.param tmax=2.5p
.param vtone={sqrt(8*rsource*1e-3*pow(10, pin/10))}
.csparam irefnom=irefnom
.csparam supply=vdd
.csparam trimstart=0.75
.csparam rsource=rsource
.csparam rload=rload
.csparam pin=pin
.csparam ftone=ftone
.csparam flow=flow
.csparam fhigh=fhigh
.csparam tstop=tstop
.csparam tmax=tmax
.csparam vtone=vtone

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd
VIREF IREFS IREF 0

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST LG DVDD VDD VSS lna_gs

* Set LG by the controls' parameter and not by alter, because the reset ahead of the two-tone
* run would restore the source to high gain.
XCTL EN FAST LG DVDD VSS controls lg={lg}

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.xlna.bias)=0.75
XMIX RFOUT MIXD VSS mixer_input

* Two tone sources in series on the board. Both start at zero, and alter sets each run's tones.
VLOW RFS RFT dc 0 sin(0 0 {flow})
VHIGH RFT 0 dc 0 sin(0 0 {fhigh})
RSOURCE RFS RFB {rsource}

* load at the mixer drain on the on-chip ground
RLOAD MIXD LOAD {rload}
VLOAD LOAD VSS {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viref) i(vdd) v(mixd) v(vss) v(lg) v(dvdd)

* idle operating point
op
let iref = i(viref)
let iref_target = irefnom
let isupply = -i(vdd)
let pin = pin
let vtone = vtone
let ftone = ftone
let flow = flow
let fhigh = fhigh
let rsource = rsource
let rload = rload
let vlg = v(lg) - v(vss)
let vdvdd = v(dvdd) - v(vss)
wrdata op.dat iref iref_target isupply pin vtone ftone flow fhigh rsource rload vlg vdvdd
set idle = $&isupply
destroy

* single tone at 6 GHz
alter @vlow[sin] = [ 0 $&vtone $&ftone ]
* Solve the transients with KLU, which halves them on the extracted core. The operating
* points stay on the sparse solver, because with KLU they failed at slow_cold.
option klu
tran $&tmax $&tstop 0 $&tmax
rusage trantime
let start = -i(vdd)[0]
if abs(start/$idle - 1) > 1e-3
  echo Error: the single-tone run starts at $&start A where the idle op draws $idle A
else
  let vout = v(mixd) - v(vss)
  wrdata single.dat vout
end
destroy

* two equal tones
* Reset before the second run, because an op that starts from the end of a transient can
* settle on a false point. A reset also restores the sources, so the trim is applied again.
reset
save i(viref) i(vdd) v(mixd) v(vss)
alter @v.xref.vset[dc] = $&middle
alter @vlow[sin] = [ 0 $&vtone $&flow ]
alter @vhigh[sin] = [ 0 $&vtone $&fhigh ]
option klu
tran $&tmax $&tstop 0 $&tmax
rusage trantime
let start = -i(vdd)[0]
if abs(start/$idle - 1) > 1e-3
  echo Error: the two-tone run starts at $&start A where the idle op draws $idle A
else
  let vout = v(mixd) - v(vss)
  wrdata twotone.dat vout
end
.endc
.end
