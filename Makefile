# ----------------------------------------------------------------------------
# Makefile  Build of ladder-pulse
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
VENV       := build/venv
PYTHON     ?= $(VENV)/bin/python
SIGNOFF    := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGES     := lp_stage1 lp_stage2 lp_stage3
DRAWN      := $(STAGES) lp_bias lp_test
SC_HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_SPICE  := $(SC_HD)/spice/sky130_fd_sc_hd.spice

.PHONY: all venv decoder layout main test clean

all: venv decoder layout merged

# ---------------------------------------------------------------- python
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------- decoder
# The stock flow routes lp_decode once, in build/flow, and its final netlist
# is the one decoder netlist of every bench: the routed block differs from a
# plain synthesis (cells mapped again, port buffers, taps), and a layout that
# contains it matches only this netlist. Each run's time goes to time.log.
FLOW_RESULTS := build/flow/results/sky130hd/lp_decode/base
FLOW_FINAL   := $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.gds
FLOW_INPUTS  := rtl/lp_decode.sv flow/config.mk flow/lp_decode.sdc flow/corner_slack.tcl flow/run.sh

decoder: build/rtl/lp_decode.spice

$(FLOW_FINAL) &: $(FLOW_INPUTS) | $(VENV)/.done
	@mkdir -p build/flow
	PYTHON=$(PYTHON) /usr/bin/time -v -o build/flow/time.log flow/run.sh build/flow

build/rtl/lp_decode.spice: $(FLOW_RESULTS)/6_final.v rtl/write_spice.py
	@mkdir -p $(@D)
	/usr/bin/time -v -o build/rtl/write_spice.time python3 rtl/write_spice.py $< $(KIT_SPICE) $@

# ---------------------------------------------------------------- layout
# The GDS goes to build/layout and is never committed.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/lp_cells.tcl layout/%.tcl
	@mkdir -p $(@D)
	LAYOUT_OUT=$(@D) LAYOUT_CELLS=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lp_cells.tcl > build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout: $@ not written, see build/layout/$*.log" >&2; exit 1; }

# Magic's extraction, from the sign-off command, with each device's fingers
# folded into one instance for the long transient benches. The stages are
# extracted through the core's configuration, every other cell through its
# own.
.PHONY: merged
merged: $(DRAWN:%=build/merged/%.spice)

# A cell whose configuration names its folded netlist is extracted with that
# entry set empty, since the folded netlist is made from this extraction.
extract_config = $(if $(filter $(STAGES),$1),signoff/ladder_pulse_core.toml,signoff/$1.toml -D folded=)

build/extracted/%.spice: build/layout/%.gds ip/%.spice
	$(SIGNOFF) extract $(call extract_config,$*) $* -j 1 --out build/extract/$* --to build/extracted

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	python3 layout/merge_fingers.py $< $@

# Checks of the drawn cells, by the project's sign-off command, one
# configuration of kind analog for each drawn block.
ANALOG     := ladder_pulse_core lp_bias lp_test
.PHONY: drc lvs extract layout-plots
drc: layout
	@for config in $(ANALOG); do $(SIGNOFF) run signoff/$$config.toml --only drc --out build/drc/$$config || exit 1; done

lvs: layout
	@for config in $(ANALOG); do $(SIGNOFF) run signoff/$$config.toml --only lvs --out build/lvs/$$config || exit 1; done

extract: $(DRAWN:%=build/extracted/%.spice)

# PNG views of the drawn cells for the datasheet; committed with plot.py.
layout-plots: layout
	$(PYTHON_EXE) layout/plot.py $(DRAWN:%=build/layout/%.gds) doc/plots

# ---------------------------------------------------------------- main job
# Whole IP at tt from a supply ramp with a Gaussian pulse, on the drawn cells.
main: all
	$(SIGNOFF) sim signoff/ladder_pulse.toml main --corner tt --out build/main
	$(PYTHON) -m ladder_pulse.plots build/main/spec build/main pulse
	@echo "pulse plot: build/main/pulse.png"

# ---------------------------------------------------------------- tests
test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/rtl build/flow build/layout build/extract build/extracted build/merged build/main build/records

# ---------------------------------------------------------------- flow bench
# Run by signoff as the command bench "flow". It reads the build's own run
# in build/flow, so the flow runs once per build, and it fails when that run
# is missing, unfinished or older than its inputs.
.PHONY: flow-bench flow
flow-bench:
	@$(PYTHON) -m ladder_pulse.flow_report --run build/flow

# The routed block with its PNG; the PNG is committed.
flow: $(FLOW_FINAL)
	$(PYTHON_EXE) layout/plot.py $(FLOW_RESULTS)/6_final.gds build/flow/plot
	cp build/flow/plot/lp_decode.png doc/plots/lp_decode_routed.png

# ---------------------------------------------------------------- logic bench
# Run by signoff as the command bench "logic"; OUT is its run folder. The one
# testbench runs on the RTL and on the flow's final netlist with the kit's
# functional cell models, and the figures are the sums of both runs.
OUT       ?= build/logic
SC_MODELS := $(SC_HD)/verilog
.PHONY: logic-bench
logic-bench:
	@mkdir -p $(OUT)
	@iverilog -g2012 -o $(OUT)/rtl_tb tb/lp_decode_tb.sv rtl/lp_decode.sv
	@vvp -n $(OUT)/rtl_tb > $(OUT)/rtl.log
	@test -s $(FLOW_RESULTS)/6_final.v || { echo "logic-bench: no $(FLOW_RESULTS)/6_final.v" >&2; exit 1; }
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(OUT)/netlist_tb tb/lp_decode_tb.sv \
	    $(FLOW_RESULTS)/6_final.v $(SC_MODELS)/primitives.v $(SC_MODELS)/sky130_fd_sc_hd.v
	@vvp -n $(OUT)/netlist_tb > $(OUT)/netlist.log
	@$(PYTHON) -m ladder_pulse.logic_report $(OUT)/rtl.log $(OUT)/netlist.log

# ---------------------------------------------------------------- detector curve
# Made at tt on the schematic and committed; rerun after any change to the
# stages or the test block.
CURVE_RUN := build/curve/spec/detector_curve/tt
.PHONY: detector-curve
detector-curve: decoder
	$(SIGNOFF) sim signoff/ladder_pulse.toml detector_curve --corner tt --out build/curve
	$(PYTHON) -m ladder_pulse.curve $(CURVE_RUN) ladder_pulse/data/detector_curve.csv

# ---------------------------------------------------------------- test curve
# The test block's own curve, made at tt on its extraction and committed;
# rerun after any change to lp_test or its drawing.
TEST_CURVE_RUN := build/test_curve/spec/test_curve/tt
.PHONY: test-curve
test-curve: venv build/merged/lp_test.spice
	$(SIGNOFF) sim signoff/lp_test.toml test_curve --corner tt --out build/test_curve
	$(PYTHON) -m ladder_pulse.curve --test $(TEST_CURVE_RUN) ladder_pulse/data/test_curve.csv

# ---------------------------------------------------------------- datasheet plots
# From the last whole sign-off run; the PNG files are committed.
.PHONY: plots
plots:
	$(PYTHON) -m ladder_pulse.plots build/signoff/ladder_pulse/spec doc/plots

# The wake-up curves at the four corners, from the wake folders of the last
# whole sign-off run unless WAKE_SPEC names another spec folder.
WAKE_SPEC ?= build/signoff/ladder_pulse/spec
.PHONY: wake-plot
wake-plot:
	$(PYTHON) -m ladder_pulse.plots $(WAKE_SPEC) doc/plots wake

# ---------------------------------------------------------------- records
# The stage model at four corners. Its CSV records in doc/records and its
# four PNG plots in doc/plots are committed. The corners go in one call,
# because signoff empties its --out folder first and keeps only the last of
# repeated --corner flags. A missed row is recorded too: only a bench that
# wrote nothing stops the records.
RECORD_CORNERS := tt,ss_hot,ss_cold,ff_cold
.PHONY: records
records: venv merged
	-$(SIGNOFF) sim signoff/ladder_pulse.toml model --corner $(RECORD_CORNERS) -j 1 --out build/records
	$(PYTHON) -m ladder_pulse.records build/records/spec doc/records doc/plots --corners $(RECORD_CORNERS)

# ---------------------------------------------------------------- datasheet
# Writes doc/datasheet.rst and the README's results table from the last
# sign-off runs and their model bench; both are committed with the generator.
# KLayout's Python reads the cell sizes from build/layout.
.PHONY: datasheet
datasheet: venv
	PYTHON_EXE=$(PYTHON_EXE) PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m ladder_pulse.datasheet
