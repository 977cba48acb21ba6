# ----------------------------------------------------------------------------
# config.mk  Stock-flow settings of the decoder on sky130hd
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = lp_decode
export DESIGN_NICKNAME    = lp_decode
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(RTL_DIR)/lp_decode.sv
export SDC_FILE           = $(FLOW_DIR)/lp_decode.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The platform lists only the typical Liberty, which synthesis keeps. Every
# step from the floorplan on times these two corners instead.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair aims 100 ps past zero, so that the routed parasitics keep both
# corners positive.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- cells
# The kit's Magic rules flag licon.8a inside clkdlybuf4s15, which the
# flow's port buffering would otherwise pick.
export DONT_USE_CELLS     = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2

# ---------------------------------------------------------------- floorplan
# The core must be wider than the 27.14 um pitch of the metal4 straps, or
# the power grid finds no strap to connect (PDN-0185).
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 8 8 72 72

# The pins stay where the macro's routes meet them, whatever the netlist.
export IO_CONSTRAINTS     = $(FLOW_DIR)/io_pins.tcl

# ---------------------------------------------------------------- run
export NUM_CORES          = 2
