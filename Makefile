# ==============================================================================
# Makefile  TIDAL build, netlists and tests
# ==============================================================================

BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

.PHONY: decisions all rtl netlists layout picture plots test logic logic-model reset venv crossings flow clean

all: rtl netlists layout

# ------------------------------------------------------------------------------
# Calibration logic for d_cosim
# ------------------------------------------------------------------------------
RTL := rtl/tidal_cal.sv rtl/tidal_cosim.sv

rtl: $(BUILD)/tidal_cosim.vvp $(BUILD)/model_tb.vvp

$(BUILD)/tidal_cosim.vvp: $(RTL) | $(BUILD)
	iverilog -g2012 -o $@ -s tidal_cosim $(RTL)

# The real-number model with the logic, for the model and match benches
MODEL := rtl/tidal_cal.sv rtl/tidal_model.sv benches/model_tb.sv

$(BUILD)/model_tb.vvp: $(MODEL) | $(BUILD)
	iverilog -g2012 -o $@ -s model_tb $(MODEL)

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
CELLS    := tidal_bias tidal_array tidal_trim tidal_switch tidal_switch_lsb tidal_memory tidal_comparator
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
XSCHEM   ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# top_is_subckt wraps the top level in .subckt and takes the port order from
# the symbol beside the schematic. spiceprefix keeps the X of kit instances.
XSCHEM_SETUP := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1

netlists: $(NETLISTS)

# xschem wants ~/.xschem to exist and misbehaves when several copies run at
# once, so the netlists are written one at a time. A missing symbol or a pin
# that differs from the symbol still leaves a netlist, but exits with 10.
.NOTPARALLEL: netlists

$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym | $(BUILD)/cells
	@mkdir -p "$$HOME/.xschem"; rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_SETUP)' \
	    -o $(BUILD)/cells -N $*.spice $< > $@.log 2>&1 || { status=$$?; cat $@.log; rm -f $@; echo "xschem exit $$status on $<"; exit 1; }
	@grep -q "^\.subckt $* " $@ || { cat $@.log; rm -f $@; echo "no .subckt $* in $@"; exit 1; }

$(BUILD)/cells:
	mkdir -p $@

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Every layout/tidal_*.tcl draws the block of its name.
DRAWN   := $(sort $(patsubst layout/%.tcl,%,$(filter-out layout/extract_%.tcl,$(wildcard layout/tidal_*.tcl))))
GDS     := $(DRAWN:%=$(BUILD)/layout/%.gds)

layout: $(GDS) $(BUILD)/layout/tidal_array_merged.spice $(BUILD)/layout/tidal_memory_extracted.spice

# Magic exits 0 after a Tcl error in batch mode, so the log decides.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout; rm -f $@
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 < /dev/null
	@grep -q "^$* written" $(BUILD)/layout/$*.log && test -s $@ || { cat $(BUILD)/layout/$*.log; rm -f $@; echo "magic failed on $<"; exit 1; }

# The models configuration simulates these extractions. The array's parallel
# units are merged into one device each, to keep a whole-circuit run within
# its CPU budget. The memory's junctions are distributed, because its shorted
# dummies would otherwise carry a whole net's diffusion.
EXTRACT = CELL=$(1) OUTPUT=$(2) $(3) LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) \
	layout/extract.tcl > $(BUILD)/layout/$(2).log 2>&1 < /dev/null; \
	grep -q "^$(2) written" $(BUILD)/layout/$(2).log && test -s $@ || { cat $(BUILD)/layout/$(2).log; rm -f $@; echo "magic failed on $(1)"; exit 1; }

$(BUILD)/layout/tidal_array_merged.spice: layout/extract.tcl $(BUILD)/layout/tidal_array.gds
	rm -f $@
	$(call EXTRACT,tidal_array,tidal_array_merged,MERGE=1)

$(BUILD)/layout/tidal_memory_extracted.spice: layout/extract.tcl $(BUILD)/layout/tidal_memory.gds
	rm -f $@
	$(call EXTRACT,tidal_memory,tidal_memory_extracted,DISTRIBUTE=1)

# The pictures in doc/ are committed, so they are redrawn only on request. The
# Python must have the klayout module.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

picture: $(GDS)
	for cell in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) layout/plot_array.py $(BUILD)/layout/$$cell.gds doc/$$cell.png --width 360 || exit 1; \
	done

# ------------------------------------------------------------------------------
# Logic testbenches
# ------------------------------------------------------------------------------
$(BUILD)/tb_%.vvp: rtl/tidal_cal.sv tests/rtl/tb_%.sv | $(BUILD)
	iverilog -g2012 -o $@ -s tb_$* $^

# vvp exits 0 whatever the bench found, so the log decides.
logic: $(BUILD)/tb_tidal_cal.vvp
	vvp -n $< | tee $(BUILD)/logic.log
	@grep -q "^logic failures = 0$$" $(BUILD)/logic.log

# The model bench compiles from source on every run and writes its own
# parameter file. It exits non-zero only when the simulation stops without
# its result line, so that a failing check reaches the figure.
LOGIC_MODEL := rtl/tidal_cal.sv rtl/tidal_model.sv tests/rtl/tb_logic.sv

logic-model: | $(BUILD)
	iverilog -g2012 -o $(BUILD)/tb_logic.vvp -s tb_logic $(LOGIC_MODEL)
	@vvp -n $(BUILD)/tb_logic.vvp +parameters=$(BUILD)/tb_logic.par > $(BUILD)/tb_logic.log 2>&1; \
	    status=$$?; grep -v "finish called" $(BUILD)/tb_logic.log; \
	    test $$status -eq 0 || { echo "vvp exit $$status"; exit 1; }
	@grep -q "^failures = [0-9][0-9]*$$" $(BUILD)/tb_logic.log || { echo "no failures line in $(BUILD)/tb_logic.log"; exit 1; }

reset: $(BUILD)/tb_reset.vvp
	@vvp -n $< | tee $(BUILD)/reset.log | grep -v "finish called"
	@grep -q "^unknown_outputs = [0-9]*$$" $(BUILD)/reset.log

# ------------------------------------------------------------------------------
# Place and route of the calibration logic
# ------------------------------------------------------------------------------
flow:
	@mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(BUILD)/flow python3 flow/run.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
venv: $(PYTHON)

$(PYTHON): | $(BUILD)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest

test: logic $(PYTHON)
	$(PYTHON) -m pytest -q tests

$(BUILD):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------------------
# The plots are committed, so they are redrawn only on request, from the run
# folders of the last `signoff run signoff/tidal.toml`. matplotlib lives in a
# virtual environment of its own, because no bench needs it.
PLOT_VENV   := $(BUILD)/plot-venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python
SIGNOFF_RUN ?= $(BUILD)/signoff/tidal/spec
PLOT_SAMPLE ?= tt_sample_1

$(PLOT_PYTHON): | $(BUILD)
	python3 -m venv $(PLOT_VENV)
	$(PLOT_PYTHON) -m pip install --quiet numpy matplotlib

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/plot_model.py $(SIGNOFF_RUN)/model/$(PLOT_SAMPLE)/model_tb.log \
	    --title "Model at tt, $(PLOT_SAMPLE) of signoff run signoff/tidal.toml" --out doc/inl_model_tt.png
	$(PLOT_PYTHON) scripts/plot_dnl.py $(SIGNOFF_RUN)/whole/tt_sample_*/run.log \
	    --title "Whole circuit at tt, five samples of signoff run signoff/tidal.toml" --out doc/dnl_msb_tt.png
	$(PLOT_PYTHON) scripts/plot_calibration.py $(SIGNOFF_RUN)/whole/$(PLOT_SAMPLE) --work $(BUILD)/trace \
	    --title "Whole circuit at tt, $(PLOT_SAMPLE): calibration of cells 0 and 1" --out doc/calibration_tt.png

# ------------------------------------------------------------------------------
# The model's decisions, outside CI
# ------------------------------------------------------------------------------
# Bisects the transistors' threshold at the first decision of every cell and at
# every decision of cell 0 along the model's two paths, at tt without mismatch
# and at the first DECISION_SAMPLES samples of signoff/tidal.toml's draws. The
# model takes one threshold a sample, so each difference is its decision error.
DECISION_SAMPLES ?= 2

decisions: all $(PYTHON)
	@mkdir -p $(BUILD)/decisions
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/decisions.toml decisions --corner tt \
	    --samples 0 --out $(BUILD)/decisions/nominal > $(BUILD)/decisions/nominal.log 2>&1 & \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/decisions.toml decisions --corner tt \
	    --samples $(DECISION_SAMPLES) -j $(DECISION_SAMPLES) --out $(BUILD)/decisions/samples \
	    > $(BUILD)/decisions/samples.log 2>&1; status=$$?; wait $$! || status=1; \
	cat $(BUILD)/decisions/nominal.log $(BUILD)/decisions/samples.log; exit $$status

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench at the ends of the ranges that the locked corners
# do not combine. Every log is kept, and a bench that fails is listed at the end
# without stopping the others.
CROSSINGS        := ff_hot_low ss_cold_high ss_passive_low ff_passive_high
CROSSING_BENCHES := startup array compliance settle power memory compare noise

crossings: all $(PYTHON)
	@mkdir -p $(BUILD)/crossings; rm -f $(BUILD)/crossings/failed
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    log=$(BUILD)/crossings/$$bench.$$corner.log; \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/crossings.toml $$bench --corner $$corner > $$log 2>&1 \
	        || echo "$$bench $$corner exit $$?" >> $(BUILD)/crossings/failed; \
	    grep -E "^($$bench $$corner|row )" $$log || echo "$$bench $$corner: no figures, see $$log"; \
	done; done
	@if [ -s $(BUILD)/crossings/failed ]; then echo "failed runs:"; cat $(BUILD)/crossings/failed; fi

clean:
	rm -rf $(BUILD)
