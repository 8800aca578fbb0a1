current_design sar_ctrl

create_clock -name clk -period 416.667 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# The latched decision is sampled on the falling edge. Its delay counts from the rising
# edge that starts the comparison, which leaves about 160 ns of the high half period.
set_input_delay -clock clk -max 40 [get_ports {CMP_P CMP_N}]
set_input_delay -clock clk -min 0 [get_ports {CMP_P CMP_N}]

set_input_delay -clock clk -max 20 [get_ports RST_N]
set_input_delay -clock clk -min 0 [get_ports RST_N]

# Plate drivers and host register. CMP_CLK gets the same budget, so that its enable is
# timed to settle before the rising edge. A generated clock on that port crashes the timer.
set outputs [get_ports {TRACK TRACK_B CMP_CLK SWP[*] SWN[*] DOUT[*] VALID}]
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs
