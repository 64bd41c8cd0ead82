SPANLO sleep and wake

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

.options method=gear reltol=1e-4

.csparam irefnom=irefnom
.csparam supply=vdd

* Hold the controls awake while the logic comes out of reset and wakes on its own, then sleep
* by EN_REQ, wake 6 us later, and take DVDD and the clock away 2.5 us after that with EN still
* driven, as a dying logic supply would.
.param trelease=0.1u
.param thold=1.7u
.param tsleep=2.2u
.param twake=8.2u
.param tdead=10.7u
.param tstop=16.2u
.param tedge=100p
.param tclock=31.25n
.csparam thold=thold
.csparam tsleep=tsleep
.csparam twake=twake
.csparam tdead=tdead
.csparam tstop=tstop
.csparam tclock=tclock

* supply, package and reference
VDD VDDB 0 {vdd}
XPKG RFB RFIN VDDB VDD 0 VSS package
XREF IREFS VDD VSS reference_vdd_held trimstart=0.75
VIREF IREFS IREF 0

* amplifier and mixer input
XDUT RFIN RFOUT IREF EN FAST LG DVDD VDD VSS lna_gs

* Start every op near the bias. The filter node is reached only through Rf's hundreds of
* kilohms, and from zero Newton on the extracted core can stall in source stepping.
.nodeset v(iref)=0.75 v(xdut.g)=0.75 v(xdut.xopen.xlna.bias)=0.75 v(xref.gate)={vdd-0.75}
XMIX RFOUT MIXD VSS mixer_input

* logic supply, and the microcontroller's clock and requests
VDVDD DVDD VSS dc {dvdd} pwl(0 {dvdd} {tdead} {dvdd} {tdead+tedge} 0)
VCLK CLKS VSS dc 0 pulse(0 {dvdd} {tclock/4} {tedge} {tedge} {tclock/2-tedge} {tclock} {floor(tdead/tclock)})
RCLK CLKS CLK 100
CCLK CLK VSS 10f
VRST RSTS VSS dc 0 pwl(0 0 {trelease} 0 {trelease+tedge} {dvdd})
RRST RSTS RST_N 1k
VENREQ ENREQS VSS dc {dvdd} pwl(0 {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0 {twake} 0 {twake+tedge} {dvdd})
RENREQ ENREQS EN_REQ 1k
VGAIN GAINS VSS dc {dvdd}
RGAIN GAINS GAIN_REQ 1k

* the control logic, compiled from its RTL in the run's folder before the transient
AREQ [CLK RST_N EN_REQ GAIN_REQ] [clk_d rst_d en_req_d gain_req_d] requests
ACTRL [clk_d rst_d en_req_d gain_req_d] [en_d fast_d lg_d ready_d] lna_ctrl
.model requests adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model lna_ctrl d_cosim simulation="ivlng" sim_args=["lna_ctrl.vvp"]

* Hold EN high and FAST and LG low until thold, so that the op is the awake one, because
* d_cosim's Icarus simulation runs in one analysis only and the op must be the transient's own.
VHOLD HOLDS VSS dc {dvdd} pwl(0 {dvdd} {thold} {dvdd} {thold+tedge} 0)
AHOLD [HOLDS] [hold_d] requests
AEN [en_d hold_d] en_held either
AFAST [fast_d ~hold_d] fast_held both
ALG [lg_d ~hold_d] lg_held both
.model either d_or(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)

* controls into the drivers with 100 ps edges, each through 1 kohm
ACONTROLS [en_held fast_held lg_held ready_d] [ENL FASTL LGL READY] controls
.model controls dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise={tedge} t_fall={tedge})
REN ENL EN 1k
RFAST FASTL FAST 1k
RLG LGL LG 1k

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
save i(viref) i(vdd) i(vdvdd) v(vdd) v(vss) v(iref) v(xdut.xopen.xlna.bias) v(en) v(fast) v(ready)
shell iverilog -g2012 -o lna_ctrl.vvp $ROOT/bench/logic/lna_ctrl_cosim.sv $ROOT/rtl/lna_ctrl.sv $ROOT/bench/logic/openroad_clkgate.sv

* Solve the transient with KLU, which halves it on the extracted core. Its op is the awake
* operating point, the settled value for the wake.
option klu
tran 2n $&tstop 0 20n
set run = $curplot
setplot new
let iref = {$run}.viref#branch[0]
let iref_target = irefnom
let isupply = -{$run}.vdd#branch[0]
let vbias = {$run}.v(xdut.xopen.xlna.bias)[0] - {$run}.v(vss)[0]
let thold = thold
let tsleep = tsleep
let twake = twake
let tdead = tdead
let tclock = tclock
wrdata op.dat iref iref_target isupply vbias thold tsleep twake tdead tclock
setplot $run
let isupply = -i(vdd)
let idvdd = -i(vdvdd)
let viref = v(iref) - v(vss)
let vsupply = v(vdd) - v(vss)
let vbias = v(xdut.xopen.xlna.bias) - v(vss)
let ven = v(en) - v(vss)
let vfast = v(fast) - v(vss)
let vready = v(ready) - v(vss)
wrdata wake.dat isupply idvdd viref vsupply vbias ven vfast vready
.endc
.end
