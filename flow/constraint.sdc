# lna_ctrl constraints

source /opt/signoff/sdc.tcl

# clock
create_clock -name CLK -period 31.25 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output drives the input pair of one ctrl_driver (4 to 8 fF) and a short wire.
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays
# The requests are asynchronous, so their delays only give each port its clock, and the bound
# that matters is the maximum delay below. The controls set analog switches that sample
# nothing, so theirs only keep the clock-to-output time short.
set requests [get_ports {EN_REQ GAIN_REQ RST_N}]
set controls [get_ports {EN FAST LG READY}]
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 2.0 $requests
set_input_delay {*}$outside -min 0.0 $requests
set_output_delay {*}$outside -max 2.0 $controls
set_output_delay {*}$outside -min 0.0 $controls

# The requests come from another clock domain and are caught by synchronisers, or by the
# clock gate while every flop behind it holds. Bound them to keep their wires short.
set_max_delay -ignore_clock_latency 5.0 -from $requests
set_false_path -hold -from $requests
