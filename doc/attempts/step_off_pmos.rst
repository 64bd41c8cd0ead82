Gain step off-state capacitance, third attempt: a PMOS step without a MIM
=========================================================================

A PMOS from OUT to VDD needs no MIM, because OUT sits within about 0.17 V of VDD. It was
estimated before drawing, from ngspice runs of one sg13_lv_pmos with the kit's models at typ,
slow_hot and fast_cold and from a copy of the ``lg`` testbench on the schematic core. At the
width that gives today's step at slow_hot (196 um) it adds 109 to 111 fF of overlap and
junction, and 137 to 139 fF with its landing and wiring; at the width that matches today's
shunt resistance (230 um) 159 to 162 fF. That is at most 23 fF below today's 160 fF, short of
the 30 fF that would justify drawing it, and its resistance moves 2.5 times over the corners,
so its step would span 8.5 to 15.5 dB. It was not drawn. The design failures note, section Gain
step off-state capacitance, keeps the whole account.
