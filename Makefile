# ----------------------------------------------------------------------------
# Makefile  Build of ladder-pulse
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SC_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice

.PHONY: all decoder clean

all: decoder

# ---------------------------------------------------------------- decoder
# abc hangs when TMPDIR is long, so Yosys runs with /tmp.
decoder: build/rtl/lp_decode.spice

build/rtl/lp_decode.json: rtl/lp_decode.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUTPUT=$@ yosys -q -l build/rtl/yosys.log -c rtl/synth.tcl

build/rtl/lp_decode.spice: build/rtl/lp_decode.json rtl/write_spice.py
	$(PYTHON) rtl/write_spice.py $< $(KIT_SPICE) $@

clean:
	rm -rf build/rtl

# ---------------------------------------------------------------- logic bench
# Run by signoff as the command bench "logic"; OUT is its run folder.
OUT ?= build/logic
.PHONY: logic-bench
logic-bench:
	@mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/lp_decode_tb tb/lp_decode_tb.sv rtl/lp_decode.sv
	vvp -n $(OUT)/lp_decode_tb

# ---------------------------------------------------------------- detector curve
# Made at tt on the schematic and committed; rerun after any change to the
# stages or the test block.
CURVE_RUN := build/curve/spec/detector_curve/tt
.PHONY: detector-curve
detector-curve: decoder
	signoff sim signoff/ladder_pulse.toml detector_curve --corner tt --out build/curve
	$(PYTHON) -m ladder_pulse.curve $(CURVE_RUN) ladder_pulse/data/detector_curve.csv

# ---------------------------------------------------------------- datasheet plots
# From the last whole sign-off run; the PNG files are committed.
.PHONY: plots
plots:
	$(PYTHON) -m ladder_pulse.plots build/signoff/ladder_pulse/spec doc/plots
