# ----------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of lp_decode to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)

# elaborate
yosys read_slang rtl/lp_decode.sv --top lp_decode
yosys read_liberty -lib $liberty
yosys hierarchy -check -top lp_decode

# map to kit cells
yosys synth -flatten -top lp_decode
# The lpflow cells are meant for flows with several power domains.
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean

# SLEEP is a plain copy of PD; a buffer keeps the two pins on separate nets
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean
yosys check -assert
yosys stat

yosys write_json $output
