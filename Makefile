# ==============================================================================
# Makefile    Hebarr build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/hebarr.toml
BUILD   := build

.PHONY: all rtl test whole bench signoff clean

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

# One bench at one corner, for example: make bench BENCH=arrhenius CORNER=slow_cold
BENCH  ?= arrhenius
CORNER ?= typical
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD) spec
