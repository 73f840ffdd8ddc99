# ==============================================================================
# Makefile    Hebarr build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/hebarr.toml
BUILD   := build

.PHONY: all rtl test whole whole_plus3sigma bench devchar signoff clean

all: rtl

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: $(BUILD)/rtl/hebarr_sequencer.vvp

$(BUILD)/rtl/hebarr_sequencer.vvp: rtl/hebarr_sequencer.sv rtl/hebarr_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s hebarr_sequencer_cosim $^

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test:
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

# Device characterisation outside sign-off, at one process corner (tt, ss or ff)
PROCESS ?= tt
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
devchar:
	mkdir -p $(BUILD)/devchar
	printf 'set num_threads=1\n' > $(BUILD)/devchar/.spiceinit
	for model in $(KIT_MODELS)/osdi/*.osdi; do echo "osdi $$model" >> $(BUILD)/devchar/.spiceinit; done
	printf 'sg13_lv_pmos characterisation at $(PROCESS)\n.lib $(KIT_MODELS)/models/cornerMOSlv.lib mos_$(PROCESS)\n.include $(CURDIR)/benches/devchar.sp\n.end\n' > $(BUILD)/devchar/devchar_$(PROCESS).sp
	cd $(BUILD)/devchar && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/devchar ngspice -b devchar_$(PROCESS).sp | grep -E '^(vx|eta)_'

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD) spec
