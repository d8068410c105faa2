###############################################################################
# Created by write_sdc
###############################################################################
current_design mbaquad_sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp_clock}]
set_load -pin_load 0.0200 [get_ports {cmp_clock}]
set_timing_derate -early 0.9300
set_timing_derate -late 1.0600
###############################################################################
# Design Rules
###############################################################################
