# sram16x16 build and checks

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL_BENCHES := read_snm write_margin sa_offset pattern

.PHONY: all typical test unit signoff stimulus sizing-study clean

all: typical

# typical function and margins, then the table
typical: stimulus
	signoff sim signoff/sram16x16.toml $(TYPICAL_BENCHES) --corner tt --samples 0 --out build/typical -j $(JOBS)
	@cat build/typical/spec/table.md

test: stimulus unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: stimulus
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# macro bench stimulus, typed out from the cycle lists
stimulus:
	$(PYTHON) -m sram.stimulus

# iso-area bitcell study (about 5 CPU minutes); writes doc/study/
sizing-study:
	$(PYTHON) -m sram.study --build build/study --out doc/study --jobs $(JOBS)

clean:
	rm -rf build
