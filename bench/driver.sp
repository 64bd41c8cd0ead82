SPANLO control driver levels and static current

.include ip/ctrl_driver.sp

.csparam supply=vdd
.csparam dvddlevel=dvdd

* supplies, each at its own end of the range at the corner
VDD VDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* control from the DVDD domain through 1 kohm, low for 100 ns, then high
VIN INS 0 dc 0 pwl(0 0 100n 0 100.1n {dvdd})
RIN INS IN 1k

* driver, loaded with the gain step's gate on OUT and a core switch gate on OUTB
XD IN DVDD OUT OUTB VDD 0 ctrl_driver
CLOADOUT OUT 0 150f
CLOADOUTB OUTB 0 40f

.control
set num_threads=1

* DVDD up: input low, then high
tran 0.1n 200n
meas tran ivdd_low avg i(vdd) from=90n to=100n
meas tran idvdd_low avg i(vdvdd) from=90n to=100n
meas tran iin_low avg i(vin) from=90n to=100n
meas tran ivdd_high avg i(vdd) from=190n to=200n
meas tran idvdd_high avg i(vdvdd) from=190n to=200n
meas tran iin_high avg i(vin) from=190n to=200n
meas tran out_low find v(out) at=100n
meas tran outb_low find v(outb) at=100n
meas tran out_high find v(out) at=200n
meas tran outb_high find v(outb) at=200n
let static_low = abs(ivdd_low) + abs(idvdd_low) + abs(iin_low)
let static_high = abs(ivdd_high) + abs(idvdd_high) + abs(iin_high)
let static_ua = 1e6*max(static_low, static_high)
let level_error = max(max(out_low, supply - outb_low), max(supply - out_high, outb_high))
echo "driver_static_ua = $&static_ua"
echo "driver_level_error_v = $&level_error"

* DVDD at 0 V, with the input first low and then at VDD as a floating input could drift
alter @vdvdd[dc] = 0
alter @vin[pwl] = [ 0 0 100n 0 100.1n $&supply ]
tran 0.1n 200n
meas tran dead_out_low find v(out) at=100n
meas tran dead_out_high find v(out) at=200n
let dead_out = max(dead_out_low, dead_out_high)

echo "driver_dead_out_v = $&dead_out"
.endc
.end
