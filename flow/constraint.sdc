current_design nowtap_ctrl

# CLOCK
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk] ;# jitter of the microcontroller's clock
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk] ;# end of the microcontroller's clock tree

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [get_ports {rst_n start start_raw tap_sel[*] comp_q}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs ;# weakest buffer of the microcontroller or the analog edge
set_load 0.025 [all_outputs] ;# one sg13g2_buf_1 input and about 100 um of route at 0.2 fF/um

# MICROCONTROLLER INPUTS
# start, start_raw and tap_sel leave flip-flops of the microcontroller on the rising edge. A minimum of 0 lets them
# change right at the edge, so hold is repaired inside the controller.
set requests [get_ports {start start_raw tap_sel[*]}]
set_input_delay -clock clk -max 12 $requests ;# 30% of the period for clock-to-output and route
set_input_delay -clock clk -min 0 $requests

# The controller has no reset synchronizer of its own, so rst_n must be released on a rising edge, as the
# microcontroller's reset synchronizer does. Its recovery and removal are then timed at both clock edges.
set_input_delay -clock clk -max 12 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# COMPARATOR
# The StrongARM fires on the s3 rising edge, and its decision must stand 20 ns before the s0 edge that reads it.
set_input_delay -clock clk -max 20 [get_ports comp_q]
set_input_delay -clock clk -min 0 [get_ports comp_q]

# PHASEGEN AND FRONT END
# Phasegen's clock gate latches sample_en on the falling edge, half a period after it is launched.
set_output_delay -clock clk -clock_fall -max 2 [get_ports sample_en] ;# kit buffer and the gate's setup at slow
set_output_delay -clock clk -clock_fall -min 0 [get_ports sample_en]

# The windows must settle within a quarter period, well ahead of the phasegen edges that act on them.
set windows [get_ports {xfer evaluate track int_reset cal sel[*]}]
set_output_delay -clock clk -max 10 $windows
set_output_delay -clock clk -min 0 $windows

# MICROCONTROLLER OUTPUTS
set status [get_ports {busy done frame dout overflow}]
set_output_delay -clock clk -max 12 $status ;# 30% of the period for route and the microcontroller's setup
set_output_delay -clock clk -min 0 $status
