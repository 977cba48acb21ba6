# ----------------------------------------------------------------------------
# lp_decode.sdc  Constraints of the test-mode decoder
# ----------------------------------------------------------------------------

current_design lp_decode

# ---------------------------------------------------------------- clock
# The decoder has no register. A virtual clock of 10 ns times the ports
# against the test controller that drives and samples them.
create_clock -name test_clock -period 10.0

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock test_clock -max 2.0 [all_inputs]
set_input_delay  -clock test_clock -min 0.5 [all_inputs]
set_output_delay -clock test_clock -max 2.0 [all_outputs]
set_output_delay -clock test_clock -min 0.0 [all_outputs]

# ---------------------------------------------------------------- derate
# The platform has no derate script, so the 5 % on cells and nets is set here.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
