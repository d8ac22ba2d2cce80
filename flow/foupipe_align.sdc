# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR INPUTS
# Each comparator strobes on the clock edge opposite to the one that takes its
# decision, so its input delay counts from the strobe edge. The SR latch output
# may change right at that edge and has settled 5 ns later, over three times
# the slowest decision time seen in the comparator benches.
set strobe_on_fall {hi[0] lo[0] hi[3] lo[3] hi[5] lo[5]}
set strobe_on_rise {hi[1] lo[1] hi[2] lo[2] hi[4] lo[4] flash[0] flash[1] flash[2]}
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports $strobe_on_fall]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports $strobe_on_fall]
set_input_delay -clock clk -max 5.0 [get_ports $strobe_on_rise]
set_input_delay -clock clk -min 0.0 [get_ports $strobe_on_rise]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# POWER-DOWN
# pd is asynchronous and clears only the release synchroniser, which takes
# its release on the second rising edge, so no path from it is timed.
set_false_path -from [get_ports pd]

# OUTPUTS
# The receiver takes code and valid on the rising edge.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
