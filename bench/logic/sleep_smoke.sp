lna_ctrl asleep and waking, transistor level

* Run from the project's root with the kit's .spiceinit, which finds the models and cells.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ip/lna_ctrl.sp
.temp 27

* 32 MHz clock, a reset pulse, high gain, and EN_REQ raised between clock edges at 1.51 us
VDVDD DVDD 0 1.2
VCLK CLK 0 pulse(0 1.2 0 100p 100p 15.525n 31.25n)
VRST RST_N 0 pwl(0 0 100n 0 100.1n 1.2)
VEN EN_REQ 0 pwl(0 0 1.51u 0 1.5101u 1.2)
VGAIN GAIN_REQ 0 1.2
XDUT CLK RST_N EN_REQ GAIN_REQ EN FAST LG READY DVDD 0 lna_ctrl

* each control drives one ctrl_driver input
CEN EN 0 5f
CFAST FAST 0 5f
CLG LG 0 5f
CREADY READY 0 5f

.control
set num_threads=1
save i(VDVDD) v(EN) v(FAST) v(LG) v(READY)
* Let the step grow to 1 ns between clock edges. A 0.2 ns cap took nearly twice the CPU time
* and moved the sleep current by 0.2%.
tran 100p 3.2u 0 1n

* eight clock periods asleep
meas tran sleep_current avg i(VDVDD) from=1u to=1.25u
let sleep_ua = -sleep_current * 1e6
print sleep_ua

* the wake, in clock periods from EN's rise
meas tran en_rise when v(EN)=0.6 rise=1
meas tran fast_rise when v(FAST)=0.6 rise=1
meas tran fast_fall when v(FAST)=0.6 fall=1
meas tran ready_rise when v(READY)=0.6 rise=1
let fast_periods = (fast_fall - en_rise) / 31.25n
let ready_periods = (ready_rise - en_rise) / 31.25n
let fast_lag_ps = (fast_rise - en_rise) * 1e12
print fast_periods ready_periods fast_lag_ps

* LG stays low with GAIN_REQ high
meas tran lg_max max v(LG) from=0 to=3.2u
.endc
.end
