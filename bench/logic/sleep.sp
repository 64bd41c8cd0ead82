SPANLO control logic asleep

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/lna_ctrl.sp

.options method=gear

* Reset, then read DVDD over 4 clock periods from 7 periods after the reset's release, when
* every synchroniser has settled and the clock gate has shut.
.param tclock=31.25n
.param tedge=100p
.param trelease={tclock}
.param tread={8*tclock}
.param tstop={12*tclock}
.csparam tread=tread
.csparam tstop=tstop

* logic supply, clock and requests, as in the wake testbench
VDVDD DVDD VSS {dvdd}
VGROUND VSS 0 0
VCLK CLKS VSS pulse(0 {dvdd} {tclock/4} {tedge} {tedge} {tclock/2-tedge} {tclock})
RCLK CLKS CLK 100
VRST RSTS VSS pwl(0 0 {trelease} 0 {trelease+tedge} {dvdd})
RRST RSTS RST_N 1k
VENREQ ENREQS VSS 0
RENREQ ENREQS EN_REQ 1k
VGAIN GAINS VSS {dvdd}
RGAIN GAINS GAIN_REQ 1k

* the routed logic, each output loaded by a driver's input
XLOGIC CLK RST_N EN_REQ GAIN_REQ EN FAST LG READY DVDD VSS lna_ctrl
CEN EN VSS 5f
CFAST FAST VSS 5f
CLG LG VSS 5f
CREADY READY VSS 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdvdd) i(vclk) v(en) v(fast) v(lg) v(ready) v(dvdd)
option klu
tran 0.1n $&tstop 0 5n
let idvdd = -i(vdvdd)
let iclock = -i(vclk)
let ven = v(en)
let vfast = v(fast)
let vlg = v(lg)
let vready = v(ready)
let vdvdd = v(dvdd)
wrdata sleep.dat idvdd iclock ven vfast vlg vready vdvdd
setplot new
let tread = tread
wrdata window.dat tread
.endc
.end
