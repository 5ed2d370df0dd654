# Cyclic radix trim
CONFIG := signoff/cyclic_adc.toml
BENCH ?= settle
CORNER ?= tt
PYTHON ?= python3

.PHONY: all adc bench sizing tolerance test pending clean layout layout-png extract rtl

all: test

# Python packages of requirements.txt, installed once per build folder
REQUIREMENTS := build/requirements.stamp
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# the whole converter at the typical corner
adc: extract
	signoff sim $(CONFIG) adc_trim --corner tt

# one bench at one corner, e.g. make bench BENCH=ota_loop CORNER=ss_cold
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# gm/ID and gate delay tables, into build/sizing/
sizing: $(REQUIREMENTS)
	$(PYTHON) sizing/gmid_tables.py sweep
	$(PYTHON) sizing/delay_tables.py sweep

# residues of the whole top at several tolerances against a reltol 1e-5 run, at tt
tolerance: extract
	signoff sim $(CONFIG) tolerance --corner tt

# Each sign-off run's CPU time is that of every process below its shell, from bash's times.
test: extract
	$(PYTHON) -m pytest -q tests
	@bash -c 'signoff run signoff/cyc_mdac.toml; status=$$?; times > build/signoff_times_cyc_mdac.txt; \
		tail -1 build/signoff_times_cyc_mdac.txt | tr "ms" "  " | \
		awk "{ printf \"cyc_mdac sign-off CPU-minutes = %.1f\n\", \$$1 + \$$2 / 60 + \$$3 + \$$4 / 60 }"; exit $$status'
	@bash -c 'signoff run $(CONFIG); status=$$?; times > build/signoff_times.txt; \
		tail -1 build/signoff_times.txt | tr "ms" "  " | \
		awk "{ printf \"sign-off CPU-minutes = %.1f\n\", \$$1 + \$$2 / 60 + \$$3 + \$$4 / 60 }"; exit $$status'

# the logic's Icarus reset test and cocotb bench, into build/rtl/
rtl: $(REQUIREMENTS)
	$(PYTHON) benches/rtl.py

pending:
	@cat signoff/pending

# cyc_digital's calibration against the model of each corner, into build/trim/, then one table
TRIM_CORNERS := tt ss_cold ff_hot
.PHONY: trim
trim: extract
	rm -f $(TRIM_CORNERS:%=build/trim/%.json)
	for corner in $(TRIM_CORNERS); do \
		signoff sim $(CONFIG) trim --corner $$corner --out build/trim/sim_$$corner > build/trim_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) trim/table.py $(TRIM_CORNERS)

# cyc_digital through the stock OpenROAD flow, into build/flow/
.PHONY: flow
flow: $(REQUIREMENTS)
	$(PYTHON) flow/run_flow.py

# the drawn stage, into build/layout/cyc_mdac.gds, which signoff/cyc_mdac.toml reads
layout: $(REQUIREMENTS)
	$(PYTHON) layout/cyc_mdac.py

layout-png: layout
	$(PYTHON) layout/plot_layout.py

# the datasheet's curves, from the last sign-off run (build/signoff/cyclic_adc) and make trim, into doc/
.PHONY: plots
plots: layout-png
	$(PYTHON) plots/dc_error.py
	$(PYTHON) plots/settling.py
	$(PYTHON) plots/spectrum.py --corner ff_hot

# Magic's netlist of the drawn stage, then its fingers merged into the netlist that both configurations simulate
extract: layout
	signoff extract signoff/cyc_mdac.toml -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/cyc_mdac.spice build/extracted/cyc_mdac_merged.spice

clean:
	rm -rf build

# 30 fixed-seed mismatch samples: stage offset and Cs/Cf at tt, comparator offset at every corner
.PHONY: mismatch
mismatch: extract
	signoff sim $(CONFIG) stage_offset --corner tt --samples 30 -j 2
	signoff sim $(CONFIG) cap_match --corner tt --samples 30 -j 2
	signoff sim $(CONFIG) comp_offset --corner tt --samples 30 -j 2 --out build/signoff/comp_offset_tt
	signoff sim $(CONFIG) comp_offset --corner ss_cold --samples 30 -j 2 --out build/signoff/comp_offset_ss_cold
	signoff sim $(CONFIG) comp_offset --corner ff_hot --samples 30 -j 2 --out build/signoff/comp_offset_ff_hot

# Each block's shortest bench once at every crossing of process, supply, temperature and passives
# (outside CI), CROSSING_JOBS single-thread runs at a time. make crossings resumes where it stopped, and a run
# that fails leaves its .part log and is tried again.
CROSSINGS := crossings/crossings.toml
CROSSING_JOBS ?= 3
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ss_bcs ff_wcs sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := seq_timing settle ota_loop ota_gain cmfb_start comp_offset bias_start
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner).log))
# the reset release swept over one clock period at the locked corners and the two where it failed,
# and the frame counter from every state
RESET_CORNERS := tt ss_cold ff_hot ss_hot ff_hot_low
CROSSING_LOGS += $(RESET_CORNERS:%=build/crossings/seq_reset/%.log) build/crossings/seq_states/tt.log
# The whole converter runs two ngspice at once, so these go one at a time after the others.
TRIM_LOGS := build/crossings/adc_trim/ss_hot.log build/crossings/adc_trim/ff_hot_low.log

.PHONY: crossings crossing-runs crossing-trims
crossings: extract
	@mkdir -p build/crossings
	@bash -c '$(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) crossing-runs; status=$$?; \
		$(MAKE) --no-print-directory -k -j 1 crossing-trims || status=1; times > build/crossings/times.txt; \
		grep -h -s -E "^[a-z_]+ [a-z_]+: " $(CROSSING_LOGS) $(CROSSING_LOGS:=.part) $(TRIM_LOGS) $(TRIM_LOGS:=.part); \
		tail -1 build/crossings/times.txt | tr "ms" "  " | \
		awk "{ printf \"crossings CPU-minutes = %.1f\n\", \$$1 + \$$2 / 60 + \$$3 + \$$4 / 60 }"; exit $$status'

crossing-runs: $(CROSSING_LOGS)

crossing-trims: $(TRIM_LOGS)

# The model bench's production trim at every crossing of supply and temperature, on each sign-off
# corner's process and passives, to find where SNDR after one trim at 27 C and 1.2 V is lowest
MODEL_CROSSINGS := $(foreach corner,tt ss_cold ff_hot,$(foreach temp,-40 85,$(foreach vdd,1.14 1.26,$(corner)+$(temp)+$(vdd))))
MODEL_LOGS := $(MODEL_CROSSINGS:%=build/crossings/model/%.log)

.PHONY: model-crossings
model-crossings: extract
	@bash -c '$(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) $(MODEL_LOGS); status=$$?; \
		grep -h -s "^row sndr_trimmed," $(MODEL_LOGS); exit $$status'

build/crossings/model/%.log:
	@mkdir -p $(dir $@)
	OMP_NUM_THREADS=1 signoff sim $(CONFIG) model --corner $(word 1,$(subst +, ,$*)) --at temp=$(word 2,$(subst +, ,$*)) \
		--at vdd=$(word 3,$(subst +, ,$*)) --out build/crossings/model/$* > $@.part 2>&1
	@mv $@.part $@

# At ff_wcs seq_timing stops with "timestep too small" at 1.64 us under the default reltol, and runs
# through at 1e-4.
build/crossings/seq_timing/ff_wcs.log: SIM_OPTIONS = -D options="method=gear reltol=1e-4"

build/crossings/%.log:
	@mkdir -p $(dir $@)
	OMP_NUM_THREADS=1 signoff sim $(CROSSINGS) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
		$(SIM_OPTIONS) -j 1 --out build/crossings/$* > $@.part 2>&1
	@mv $@.part $@
