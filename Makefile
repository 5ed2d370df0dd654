# Cyclic radix trim
CONFIG := signoff/cyclic_adc.toml
BENCH ?= settle
CORNER ?= tt
PYTHON ?= python3

.PHONY: all adc bench sizing test pending clean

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

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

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
