# ==============================================================================
# Makefile    Hebarr build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/hebarr.toml
BUILD   := build

.PHONY: all rtl layout extract flow picture plots noise test whole whole_plus3sigma bench devchar crossings signoff clean

all: rtl layout extract flow

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

RTL       := rtl/hebarr_sequencer.sv rtl/hebarr_counter.sv rtl/hebarr_select.sv rtl/hebarr_logic.sv
CELLS_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_LIBS := -l $(CELLS_V)/sg13g2_stdcell.v -l $(CELLS_V)/sg13g2_udp.v

rtl: $(BUILD)/rtl/hebarr_sequencer.vvp

# Icarus prints a 'sorry' line for every ifnone path of the cell library, so
# its messages go to a log that is shown only when the compile fails.
$(BUILD)/rtl/hebarr_sequencer.vvp: $(RTL) rtl/hebarr_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s hebarr_sequencer_cosim $^ $(CELL_LIBS) 2> $(BUILD)/rtl/iverilog.log || \
	  { cat $(BUILD)/rtl/iverilog.log; exit 1; }

# ------------------------------------------------------------------------------
# Logic through the stock flow
# ------------------------------------------------------------------------------

FLOW_HOME    ?= /opt/orfs/flow
FLOW_ARGS    := DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=1
FLOW_SOURCES := $(RTL) flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl
FLOW_FINAL   := $(BUILD)/flow/results/ihp-sg13g2/hebarr_logic/base/6_final.odb

flow: $(FLOW_FINAL)

# The flow tracks its own steps but not its configuration, so every change
# starts it afresh. Its lvs target fails as installed, and it stops at the
# KLayout DRC of the final GDS.
$(FLOW_FINAL): $(FLOW_SOURCES)
	rm -rf $(BUILD)/flow
	mkdir -p $(BUILD)/flow
	/usr/bin/time -f 'flow cpu: %U s user, %S s system' -o $(BUILD)/flow/cpu.txt \
	  $(MAKE) -C $(FLOW_HOME) $(FLOW_ARGS) finish drc > $(BUILD)/flow/flow.log 2>&1 || \
	  { tail -40 $(BUILD)/flow/flow.log; rm -f $@; exit 1; }
	cat $(BUILD)/flow/cpu.txt

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3

layout: $(BUILD)/layout/hebarr_core.gds

$(BUILD)/layout/hebarr_core.gds: layout/hebarr_core.py
	$(PYTHON_EXE) layout/hebarr_core.py $@

# Magic writes each finger as a device, and the split netlist failed gmin
# stepping in about one run in ten, so the simulated extraction has its
# parallel fingers merged.
EXTRACTED := $(BUILD)/extracted/hebarr_core_merged.spice
extract: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/layout/hebarr_core.gds layout/merge_parallel.py $(wildcard cells/*.sp)
	$(SIGNOFF) extract layout/extract.toml hebarr_core
	$(PYTHON) layout/merge_parallel.py $(BUILD)/extracted/hebarr_core.spice $@

picture: doc/hebarr_core_layout.png

doc/hebarr_core_layout.png: $(BUILD)/layout/hebarr_core.gds layout/draw_png.py
	$(PYTHON_EXE) layout/draw_png.py $< $@

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -c 'import pytest' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore pytest
	$(PYTHON) -m pytest -q tests

# The main job: the whole circuit on transistors at the typical corner
whole: all
	$(SIGNOFF) sim $(CONFIG) whole --corner typical

# The whole circuit at fast_hot with I_DIV at about +3 sigma of divider
# mismatch, outside CI
PLUS3SIGMA_OUT ?= $(BUILD)/w/whole
whole_plus3sigma: all
	HEBARR_IDIV_PLUS3SIGMA=1 $(SIGNOFF) sim $(CONFIG) whole --corner fast_hot --out $(PLUS3SIGMA_OUT)

# One bench at one corner, for example: make bench BENCH=arrhenius CORNER=slow_cold
BENCH  ?= arrhenius
CORNER ?= typical
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The self-checking logic bench and the reset test, which compile their own
# testbenches
.PHONY: logic
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner typical --out $(BUILD)/logic

# Device characterisation outside sign-off, at one process corner (tt, ss or
# ff), with the pnpMPA at the hbt corner that sign-off pairs with it
PROCESS ?= tt
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
HBT_tt := typ
HBT_ss := wcs
HBT_ff := bcs
PNP_SEEDS := 1 2 3 4 5 6 7 8 9 10
devchar:
	mkdir -p $(BUILD)/devchar
	printf 'set num_threads=1\n' > $(BUILD)/devchar/.spiceinit
	for model in $(KIT_MODELS)/osdi/*.osdi; do echo "osdi $$model" >> $(BUILD)/devchar/.spiceinit; done
	printf 'sg13_lv_pmos characterisation at $(PROCESS)\n.lib $(KIT_MODELS)/models/cornerMOSlv.lib mos_$(PROCESS)\n.include $(CURDIR)/benches/devchar.sp\n.end\n' > $(BUILD)/devchar/devchar_$(PROCESS).sp
	cd $(BUILD)/devchar && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/devchar ngspice -b devchar_$(PROCESS).sp | grep -E '^(vx|eta)_'
	printf 'pnpMPA characterisation at hbt $(HBT_$(PROCESS))\n.lib $(KIT_MODELS)/models/cornerHBT.lib hbt_$(HBT_$(PROCESS))\n.include $(CURDIR)/benches/devchar_pnp.sp\n.end\n' > $(BUILD)/devchar/devchar_pnp_$(PROCESS).sp
	cd $(BUILD)/devchar && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/devchar ngspice -b devchar_pnp_$(PROCESS).sp | grep -E '^veb'
	for seed in $(PNP_SEEDS); do \
	  printf 'pnpMPA mismatch draw $$seed\n.option seed=%s\n.lib $(KIT_MODELS)/models/cornerHBT.lib hbt_$(HBT_$(PROCESS))_mismatch\n.include $(CURDIR)/benches/devchar_pnp.sp\n.end\n' $$seed > $(BUILD)/devchar/devchar_pnp_mismatch.sp; \
	  (cd $(BUILD)/devchar && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/devchar ngspice -b devchar_pnp_mismatch.sp | grep -E '^veb_25_v' | sed "s/^/seed $$seed /") || exit 1; \
	done

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI. The results go into the design notes.
CROSSINGS := slow_cold_high,fast_hot_low,slow_bcs,fast_wcs
crossings: all
	$(SIGNOFF) sim benches/crossings.toml divider loops ota packet comparator startup \
	  --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings

# Datasheet curves, from fresh runs at the corners, outside CI
PLOTS := $(BUILD)/plots
plots: all
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore matplotlib
	for corner in slow_cold typical fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) arrhenius --corner $$corner --at vdd=1.2 --out $(PLOTS)/arrhenius_$$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) whole --corner typical --out $(PLOTS)/whole_typical
	$(SIGNOFF) sim $(CONFIG) model --corner typical --out $(PLOTS)/model_typical
	$(PYTHON) doc/plots.py $(PLOTS) doc

# Noise of the counted currents at the three corners, an estimate from .noise
# for the datasheet, outside CI
noise: all
	$(SIGNOFF) sim $(CONFIG) noise --corner typical,slow_cold,fast_hot --out $(BUILD)/noise

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD) spec
