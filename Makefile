# Tutsig: the received-power monitor ADC (incremental second-order CT sigma-delta, SKY130).
#
#   make          the main job: five-point conversions at G=0 and G=7 at the typical corner, on
#                 transistors, each input, code and error printed
#   make test     the test command: Python tests, the logic's Icarus bench, `signoff run` whole, and the
#                 pending list; fails when a test fails or signoff says FAIL
#   make decks    rewrite the converting benches from their frame plans (tutsig/plans.py)
#   make rtl      compile the control logic for ngspice's d_cosim
#   make logic    the logic's self-checking bench around the modulator model (failures, unknowns)
#   make flow     the logic through the stock OpenROAD flow (sky130hd), routed and timed at the slow
#                 and fast corners (build/flow)
#   make layout   draw afe_core from its klayout.db script into build/gds/afe_core.gds
#   make extracted  extract afe_core (signoff extract) and merge its parallel fingers into
#                 build/extracted/afe_core.merged.spice, the netlist that the modulator benches simulate
#   make picture  render the drawn core into doc/afe_core.png
#   make results  the results table of the README and the datasheet, from the last whole run
#   make plots    the datasheet's plots from the last whole run (matplotlib; reruns the model at tt)
#   make crossings  each block's shortest bench at the crossings of the specification's ranges
#                 (corners/crossings.toml, outside CI)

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

$(VVP): rtl/tutsig_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

$(TB): rtl/tutsig_ctrl.sv rtl/tb_tutsig_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

rtl: $(VVP)

layout:
	@mkdir -p $(dir $(GDS))
	$(KLAYOUT_PYTHON) layout/afe_core.py $(GDS)

extracted: layout
	signoff extract signoff/afe_core.toml afe_core
	$(PYTHON) -m tutsig.merge_extracted build/extracted/afe_core.spice $(MERGED)

picture: layout
	$(KLAYOUT_PYTHON) layout/render.py $(GDS) doc/afe_core.png

decks:
	$(PYTHON) benches/gen_decks.py

main: $(VVP) extracted
	signoff sim $(CONFIG) ramp --corner tt
	@echo "Conversions (from the ramp bench's post-processing, typical corner, transistors):"
	@grep -E '^frame|= ' build/signoff/tutsig.sim.ramp/spec/ramp/tt/post.log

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

crossings: $(VVP) layout
	signoff run corners/crossings.toml

results:
	$(PYTHON) -m tutsig.report

plots:
	$(PYTHON) -m tutsig.plots

clean:
	rm -rf build
