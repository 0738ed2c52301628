# Eistrim build: leaf netlists from xschem, the trim decoder from RTL, and the top in SPICE.

SHELL := /bin/bash
, := ,
PYTHON ?= python3
BUILD := build
CELLS := ptat_core vi ea startup bias trim_mux rng_div lpf follower
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD))/xschem-home

.PHONY: all netlists symbols decoder typical test clean crossings startup-ramps
all: netlists decoder

# every configuration in signoff/ (the locked limits are included by them, not run on their own)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
TYPICAL := tc trim psrr psrr_load noise loadreg iq ea_vos fol_vos ea_stab fol_stab vi_stab vi_law headroom startup startup_hold trim_mux_ron

# signoff sim prints nothing until its last run ends, so a watcher prints the runs started each minute
# $(1): the command, $(2): its --out folder
define with_progress
	@echo "$(1)"; ( $(1) ) & command=$$!; start=$$(date +%s); ticks=0; \
	while kill -0 $$command 2>/dev/null; do \
	  sleep 5; ticks=$$((ticks + 1)); \
	  if [ $$((ticks % 12)) -eq 0 ] && kill -0 $$command 2>/dev/null; then \
	    echo "  $$(( ($$(date +%s) - start) / 60 )) min: $$(ls -d $(2)/spec/*/*/ 2>/dev/null | wc -l) runs started"; \
	  fi; \
	done; wait $$command
endef

# the main job: the typical characterisation of every bench, both RNG settings
typical: all
	$(call with_progress,signoff sim signoff/eistrim.toml $(TYPICAL) --corner tt -j $(JOBS) --out $(BUILD)/typical,$(BUILD)/typical)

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

# ---- corner crossings and start-up beyond the 10 us ramp: run once, outside CI ----
# At most 2 runs at once unless JOBS is given (also for the spread below). Every group runs even when one misses a row; the
# target fails at the end if any did. The tables are build/crossings/*/spec/table.md.
CROSSING_JOBS := $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_cold_low_rc_low,ff_hot_high_rc_high,ff_cold_low,sf,fs,sf_cold_high_rc_high,fs_hot_low_rc_low
CROSSING_BENCHES := tc trim psrr psrr_load noise loadreg ea_stab fol_stab vi_stab vi_law headroom startup_hold trim_mux_ron
CROSSINGS_CONFIG := crossings/crossings.toml
# 3 x 0.289 mV, ea_offset_sigma of the present amplifier's schematic (ea_vos, 30 samples at tt;
# 0.335 mV extracted), and 3 x 0.337 mV of the first amplifier's
OFFSETS := -1.011m$(,)-0.867m$(,)0.867m$(,)1.011m

crossings: all
	@mkdir -p $(BUILD)/crossings; rm -f $(BUILD)/crossings/missed
	$(call with_progress,signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out $(BUILD)/crossings/corners,$(BUILD)/crossings/corners) || echo corners >> $(BUILD)/crossings/missed
	@$(MAKE) --no-print-directory startup-ramps KEEP_GOING=1
	@if [ -s $(BUILD)/crossings/missed ]; then echo "crossings: a row missed or a run failed in $$(tr '\n' ' ' < $(BUILD)/crossings/missed)"; exit 1; fi

# 1 ms and 10 ms supply ramps at slow and fast; the 10 us ramp at slow with the error amplifier's
# offset at +3 and -3 sigma. RNG = 1, the slower start (startup, slow).
startup-ramps: all
	@mkdir -p $(BUILD)/crossings; $(if $(KEEP_GOING),,rm -f $(BUILD)/crossings/missed)
	$(call with_progress,signoff sim $(CROSSINGS_CONFIG) startup_ramp --corner slow$(,)fast --at rng=1 --at ramp=1m$(,)10m --at vos=0 -j $(CROSSING_JOBS) --out $(BUILD)/crossings/ramps,$(BUILD)/crossings/ramps) || echo ramps >> $(BUILD)/crossings/missed
	$(call with_progress,signoff sim $(CROSSINGS_CONFIG) startup_ramp --corner slow --at rng=1 --at ramp=10u --at vos=$(OFFSETS) -j $(CROSSING_JOBS) --out $(BUILD)/crossings/offsets,$(BUILD)/crossings/offsets) || echo offsets >> $(BUILD)/crossings/missed
	@if [ -z "$(KEEP_GOING)" ] && [ -s $(BUILD)/crossings/missed ]; then echo "start-up ramps: a row missed or a run failed in $$(tr '\n' ' ' < $(BUILD)/crossings/missed)"; exit 1; fi

symbols:
	$(PYTHON) scripts/xschem_symbol.py $(CELLS:%=xschem/%.sch)

clean:
	rm -rf $(BUILD)

# ---- layout: the drawn cells (Magic over the kit's device generators) ----
.PHONY: layout
all: layout
layout: $(BUILD)/layout/ptat_core.gds $(BUILD)/layout/ea.gds

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Magic exits 0 after a Tcl error, so the old file is removed first and the log is checked.
$(BUILD)/layout/ea.gds: layout/ea.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ea.tcl < /dev/null > $(BUILD)/layout/ea.log 2>&1
	@if grep -q "Error parsing" $(BUILD)/layout/ea.log || ! test -s $@; then cat $(BUILD)/layout/ea.log; echo "Magic did not write $@"; exit 1; fi

# the core takes its sizes from the schematic's generator
$(BUILD)/layout/ptat_core.gds: layout/ptat_core.tcl xschem/ptat_core_sizes.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ptat_core.tcl < /dev/null > $(BUILD)/layout/ptat_core.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/ptat_core.log; exit 1; }
	@grep -q "^ptat_core: " $(BUILD)/layout/ptat_core.log && test -s $@ || { grep -i error $(BUILD)/layout/ptat_core.log; echo "Magic did not finish layout/ptat_core.tcl"; exit 1; }

# ---- spread of the poly sheets: outside CI, 618 trim searches of the whole circuit ----
.PHONY: spread
spread: all
	$(PYTHON) -m eistrim.spread --jobs $(CROSSING_JOBS) --out $(BUILD)/spread --record doc/spread.md

# ---- the curvature lever: outside CI, on the schematic (the drawn core is being redrawn) ----
# The lever over R_NL and R3 at tt (15 variants, 2 at once), the margins of the core's second resting
# state at tt, slow and fast with the what-if of R_NL a third under, and the CI's own margin bench over
# the 30 mismatch samples; then the record doc/lever.md. The commit is named before the runs.
.PHONY: lever
LEVER := $(BUILD)/lever
LEVER_JOBS := 2
LEVER_SWEEP := signoff sim lever/lever.toml lever_sweep --corner tt --schematic --samples 0 -j 1 --out $(LEVER)/sweep
LEVER_CORNERS := signoff sim lever/lever.toml lever_what_if --corner tt,slow,fast --schematic --samples 0 -j $(LEVER_JOBS) --out $(LEVER)/corners
LEVER_SAMPLES := signoff sim signoff/eistrim.toml lever_cliff --corner tt --schematic --samples 30 -j $(LEVER_JOBS) --out $(LEVER)/samples
lever: netlists decoder
	rm -rf $(LEVER); mkdir -p $(LEVER)
	echo "$(COMMIT)" > $(LEVER)/commit
	$(call with_progress,$(LEVER_SWEEP),$(LEVER)/sweep)
	$(call with_progress,$(LEVER_CORNERS),$(LEVER)/corners)
	$(call with_progress,$(LEVER_SAMPLES),$(LEVER)/samples)
	$(PYTHON) -m eistrim.lever record --sweep $(LEVER)/sweep --corners $(LEVER)/corners --samples $(LEVER)/samples \
	  --commit "$$(cat $(LEVER)/commit)" --command "$(LEVER_SWEEP)" --command "$(LEVER_CORNERS)" \
	  --command "$(LEVER_SAMPLES)" --out doc/lever.md

# ---- pictures of the drawn cells for the README (committed, remade with make layout-png after a change) ----
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/ptat_core.gds doc/ptat_core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/ea.gds doc/ea_layout.png

# ---- the core's branch nets with their metal resistance (Magic's extresist on the drawn core) ----
.PHONY: core-rx
core-rx: layout
	$(PYTHON) scripts/ptat_core_rx.py

# ---- datasheet plots ----
# signoff's runs behind the datasheet's curves, one after the other with 2 runs at once, then the
# plots (matplotlib) into doc/plot_*.png. Each run folder keeps its command and commit in run.txt
# for the caption.
PLOTS := $(BUILD)/plots
PLOT_JOBS := 2
PLOT_CORNERS_tc := tt,slow,fast
PLOT_CORNERS_trim := tt
PLOT_CORNERS_psrr := tt
PLOT_CORNERS_noise := tt,slow
PLOT_CORNERS_startup := tt
PLOT_CORNERS_vi_stab := tt,slow,fast
PLOT_BENCHES := tc trim psrr noise startup vi_stab
PLOT_INPUTS := signoff/eistrim.toml signoff/eistrim.limits.toml $(wildcard spice/*.spice benches/*.sp eistrim/*.py eistrim/model/*.py) \
  $(NETLISTS) $(BUILD)/trim_dec/trim_dec.spice $(BUILD)/layout/ptat_core.gds $(BUILD)/layout/ea.gds
COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)doc' || echo ' with uncommitted changes')

.PHONY: plots plot-model-sweep
plots: $(PLOT_BENCHES:%=doc/plot_%.png) layout-png plot-model-sweep

# the runs one at a time (each takes PLOT_JOBS cores)
$(PLOTS)/trim/run.txt: | $(PLOTS)/tc/run.txt
$(PLOTS)/psrr/run.txt: | $(PLOTS)/trim/run.txt
$(PLOTS)/noise/run.txt: | $(PLOTS)/psrr/run.txt
$(PLOTS)/startup/run.txt: | $(PLOTS)/noise/run.txt
$(PLOTS)/vi_stab/run.txt: | $(PLOTS)/startup/run.txt

$(PLOTS)/%/run.txt: $(PLOT_INPUTS)
	rm -rf $(PLOTS)/$*; mkdir -p $(PLOTS)
	signoff sim signoff/eistrim.toml $* --corner $(PLOT_CORNERS_$*) --samples 0 -j $(PLOT_JOBS) --out $(PLOTS)/$*
	printf '%s\n%s\n' "signoff sim signoff/eistrim.toml $* --corner $(PLOT_CORNERS_$*) --samples 0 -j $(PLOT_JOBS) --out $(PLOTS)/$*" \
	  "$(COMMIT)" > $@

doc/plot_%.png: $(PLOTS)/%/run.txt scripts/plots.py
	$(PYTHON) scripts/plots.py $* $(PLOTS)/$* $@

# The model's code x temperature sweep comes from its own target; until that target exists this
# step fails, and so does make plots.
plot-model-sweep:
	@$(MAKE) --no-print-directory -n model-sweep > /dev/null 2>&1 || { echo "plots: no make model-sweep target yet, so no doc/plot_model_sweep.png"; exit 1; }
	$(MAKE) --no-print-directory model-sweep
	@test -s $(BUILD)/model/sweep.csv || { echo "plots: make model-sweep wrote no $(BUILD)/model/sweep.csv"; exit 1; }
	rm -rf $(PLOTS)/model; mkdir -p $(PLOTS)/model; cp $(BUILD)/model/sweep.csv $(PLOTS)/model/
	printf '%s\n%s\n' "make model-sweep" "$(COMMIT)" > $(PLOTS)/model/run.txt
	$(PYTHON) scripts/plots.py model-sweep $(PLOTS)/model/sweep.csv doc/plot_model_sweep.png

# ---- logic ----
# the trim decoder: Icarus bench and power-up test, then the kit's stock OpenROAD flow (about a minute)
.PHONY: logic flow
logic: all
	signoff sim signoff/eistrim.toml logic -j 1 --out $(BUILD)/logic

flow:
	signoff sim signoff/eistrim.toml flow -j 1 --out $(BUILD)/flow

# ---- model ----
# model-params: the model's parameters from the model bench's block simulations at the typical corner
# (the run also compares the model with the transistors); model-sweep: the model's code x temperature
# table at both RNG settings, 1.8 V and 100 uA, from the committed parameters.
.PHONY: model-params model-sweep
MODEL_RUN := $(BUILD)/model/params

model-params: all
	rm -rf $(MODEL_RUN)
	signoff sim signoff/eistrim.toml model --corner tt --at rng=0 -j 1 --out $(MODEL_RUN)
	@set -- $(MODEL_RUN)/spec/model/tt_*/eistrim_params.svh; \
	if [ $$# -ne 1 ] || [ ! -s "$$1" ]; then echo "model-params: the run wrote no single eistrim_params.svh"; exit 1; fi; \
	{ echo "// model/eistrim_params.svh: written by make model-params, from signoff sim signoff/eistrim.toml model --corner tt --at rng=0"; \
	  cat "$$1"; } > model/eistrim_params.svh
	@echo "model/eistrim_params.svh from $$(ls $(MODEL_RUN)/spec/model/tt_*/eistrim_params.svh)"

model-sweep: model/eistrim_params.svh model/eistrim.sv model/sweep_tb.sv rtl/trim_dec.sv
	$(PYTHON) -m eistrim.model sweep --params model --vdd 1.8 --iload 100e-6 --out $(BUILD)/model/sweep.csv
