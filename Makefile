# Tutsig monitor ADC

SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/tutsig.toml
VVP := build/rtl/tutsig_ctrl.vvp
TB := build/rtl/tb_tutsig_ctrl.vvp
GDS := build/gds/afe_core.gds
MERGED := build/extracted/afe_core.merged.spice

.PHONY: all main rtl layout extracted picture decks pytest logic-test logic flow signoff pending test results plots crossings clean

all: main

# control logic for d_cosim and its bench
$(VVP): rtl/tutsig_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

$(TB): rtl/tutsig_ctrl.sv rtl/tb_tutsig_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

rtl: $(VVP)

# drawn core, extraction and picture
layout:
	@mkdir -p $(dir $(GDS))
	$(KLAYOUT_PYTHON) layout/afe_core.py $(GDS)

# merge the extracted core's parallel fingers into the netlist that the modulator benches simulate
extracted: layout
	signoff extract signoff/afe_core.toml afe_core
	$(PYTHON) -m tutsig.merge_extracted build/extracted/afe_core.spice $(MERGED)

picture: layout
	$(KLAYOUT_PYTHON) layout/render.py $(GDS) doc/afe_core.png

# converting benches from their frame plans
decks:
	$(PYTHON) benches/gen_decks.py

# five-point conversions at G=0 and G=7, typical corner, on transistors
main: $(VVP) extracted
	signoff sim $(CONFIG) ramp --corner tt
	@echo "Conversions (from the ramp bench's post-processing, typical corner, transistors):"
	@grep -E '^frame|= ' build/signoff/tutsig.sim.ramp/spec/ramp/tt/post.log

# test command
pytest:
	$(PYTHON) -m pytest -q tests

logic-test: $(TB)
	vvp -n $(TB)

logic:
	bash benches/logic.sh

flow:
	bash flow/run.sh

signoff: $(VVP) extracted
	signoff run signoff/afe_core.toml
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest logic-test signoff pending

# block benches at the crossings of the specification's ranges, outside CI
crossings: $(VVP) layout
	signoff run corners/crossings.toml

# results table and datasheet plots from the last whole run
results:
	$(PYTHON) -m tutsig.report

plots:
	$(PYTHON) -m tutsig.plots

clean:
	rm -rf build
