SPANLO gain step, impedance at OUT

.include ip/lna_step.sp

* supply, and LG at the supply for the on state
VDD VDD 0 {vdd}
VLG LG 0 {vdd}

* OUT held at VDD in DC, driven by a 1 A AC current so that v(out) reads as ohms
LFEED VDD OUT 1
IAC 0 OUT dc 0 ac 1

XDUT OUT LG 0 lna_step

.control
set num_threads=1

* on state, 3.5 to 8 GHz in 0.5 GHz steps, so 6 GHz is point 5
ac lin 10 3.5g 8g
let z = v(out)
let r_6g = real(z[5])
let x_6g = imag(z[5])
let r_3g5 = real(z[0])
let x_3g5 = imag(z[0])
let r_8g = real(z[9])
let x_8g = imag(z[9])
let mag_3g5 = abs(z[0])
let mag_6g = abs(z[5])
let mag_8g = abs(z[9])
if abs(frequency[5] - 6e9) < 1
  echo "step_r_on_ohm = $&r_6g"
  echo "step_x_on_ohm = $&x_6g"
  echo "step_z_on_3g5_ohm = $&mag_3g5"
  echo "step_z_on_6g_ohm = $&mag_6g"
  echo "step_z_on_8g_ohm = $&mag_8g"
  echo "step_r_on_3g5_ohm = $&r_3g5"
  echo "step_x_on_3g5_ohm = $&x_3g5"
  echo "step_r_on_8g_ohm = $&r_8g"
  echo "step_x_on_8g_ohm = $&x_8g"
else
  echo "step: 6 GHz is not on the sweep"
end

* off state, capacitance and parallel resistance from the admittance at 6 GHz
alter VLG dc = 0
ac lin 1 6g 6g
let y = 1/v(out)
let off_ff = 1e15*imag(y)/(2*pi*6e9)
let off_ohm = 1/real(y)
echo "step_off_ff = $&off_ff"
echo "step_off_parallel_ohm = $&off_ohm"
.endc
.end
