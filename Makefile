# Eistrim build: leaf netlists from xschem, the trim decoder from RTL, and the top in SPICE.

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CELLS := ptat_core ea startup bias trim_mux rng_div lpf follower
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD))/xschem-home

.PHONY: all netlists symbols decoder typical test clean
all: netlists decoder

# every configuration in signoff/ (the locked limits are included by them, not run on their own)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 2
TYPICAL := tc trim psrr noise loadreg iq ea_vos ea_stab fol_stab startup startup_hold trim_mux_ron

# the main job: the typical characterisation of every bench, both RNG settings
typical: all
	signoff sim signoff/eistrim.toml $(TYPICAL) --corner tt -j $(JOBS) --out $(BUILD)/typical

# the tests: the Python measurements, then sign-off whole on each configuration
test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

netlists: $(NETLISTS)

# xschem needs a HOME with .xschem, and runs that start together need undo in memory
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(BUILD))/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

decoder: $(BUILD)/trim_dec/trim_dec.spice

$(BUILD)/trim_dec/trim_dec.v: rtl/trim_dec.sv scripts/trim_dec_synth.tcl
	@mkdir -p $(BUILD)/trim_dec
	yosys -q -l $(BUILD)/trim_dec/synth.log -c scripts/trim_dec_synth.tcl

$(BUILD)/trim_dec/trim_dec.spice: $(BUILD)/trim_dec/trim_dec.v scripts/trim_dec_spice.py
	$(PYTHON) scripts/trim_dec_spice.py $< $@

symbols:
	$(PYTHON) scripts/xschem_symbol.py $(CELLS:%=xschem/%.sch)

clean:
	rm -rf $(BUILD)
