# -----------------------------------------------------------------------------
# constraint.sdc -- sequencer timing for the OpenROAD flow
# -----------------------------------------------------------------------------

current_design mbaquad_sequencer

# ---------------------------------------------------------------- clock
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- ports
# The bench drives the inputs and the column loads the outputs.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min 1.0  $inputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs

# ---------------------------------------------------------------- derate
# On-chip variation, on cell and net delays of clock and data paths
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
