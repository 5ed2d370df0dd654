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
