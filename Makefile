# Cyclic radix trim
CONFIG := signoff/cyclic_adc.toml
BENCH ?= settle
CORNER ?= tt
PYTHON ?= python3

.PHONY: all adc bench sizing tolerance test pending clean layout layout-png

all: test

# the whole converter at the typical corner
adc:
	signoff sim $(CONFIG) adc_trim --corner tt

# one bench at one corner, e.g. make bench BENCH=ota_loop CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# gm/ID and gate delay tables, into build/sizing/
sizing:
	$(PYTHON) sizing/gmid_tables.py sweep
	$(PYTHON) sizing/delay_tables.py sweep

# residues of the whole top at several tolerances against a reltol 1e-5 run, at tt
tolerance:
	signoff sim $(CONFIG) tolerance --corner tt

# The sign-off run's CPU time is that of every process below its shell, from bash's times.
test:
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@bash -c 'signoff run $(CONFIG); status=$$?; times > build/signoff_times.txt; \
		tail -1 build/signoff_times.txt | tr "ms" "  " | \
		awk "{ printf \"sign-off CPU-minutes = %.1f\n\", \$$1 + \$$2 / 60 + \$$3 + \$$4 / 60 }"; exit $$status'

pending:
	@cat signoff/pending

# the drawn stage, into build/layout/cyc_mdac.gds, which signoff/cyc_mdac.toml reads
layout:
	$(PYTHON) layout/cyc_mdac.py

layout-png: layout
	$(PYTHON) layout/plot_layout.py

clean:
	rm -rf build

# 30 fixed-seed mismatch samples: stage offset and Cs/Cf at tt, comparator offset at every corner
.PHONY: mismatch
mismatch:
	signoff sim $(CONFIG) stage_offset --corner tt --samples 30 -j 2
	signoff sim $(CONFIG) cap_match --corner tt --samples 30 -j 2
	signoff sim $(CONFIG) comp_offset --corner tt --samples 30 -j 2 --out build/signoff/comp_offset_tt
	signoff sim $(CONFIG) comp_offset --corner ss_cold --samples 30 -j 2 --out build/signoff/comp_offset_ss_cold
	signoff sim $(CONFIG) comp_offset --corner ff_hot --samples 30 -j 2 --out build/signoff/comp_offset_ff_hot
