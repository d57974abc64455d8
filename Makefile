# sram16x16 build and checks

HOST_PYTHON ?= python3
VENV := build/venv
VENV_STAMP := $(VENV)/.requirements
PYTHON := $(VENV)/bin/python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL_BENCHES := read_snm write_margin sa_offset pattern
CROSSINGS_BUILD ?= build/crossings
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The benches' post scripts run as python3 under signoff, so they must find the
# pinned packages of the venv first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all typical test unit signoff stimulus netlists layout views weak-cell layout-plot datasheet crossings sizing-study clean

all: typical

# venv with the pinned packages, made again only when requirements.txt changes
$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# typical function and margins, then the table
typical: stimulus layout weak-cell
	signoff sim signoff/sram16x16.toml $(TYPICAL_BENCHES) --corner tt --samples 0 --out build/typical -j $(JOBS)
	@cat build/typical/spec/table.md

test: stimulus netlists unit signoff

unit: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

signoff: stimulus netlists layout weak-cell views
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# macro bench stimulus and node names, typed out from the cycle lists into benches/generated
stimulus: $(VENV_STAMP)
	$(PYTHON) -m sram.stimulus

# Column and top netlists into build/netlists, which the sign-off holds equal to
# the committed pair in cells/ (python3 -m sram.netlists --out cells renews them).
netlists: $(VENV_STAMP)
	$(PYTHON) -m sram.netlists

# The drawn column and each of its blocks, the replica column with its
# wordline driver, the row decoder and the whole macro, into build/gds. Magic ends a script
# that fails with status 0, so the GDS must be there afterwards.
layout:
	rm -f build/gds/*.gds
	mkdir -p build/gds
	$(MAGIC) layout/column.tcl </dev/null >build/gds/magic.log 2>&1
	@grep "^column:" build/gds/magic.log || true
	@test -s build/gds/column.gds || { echo "layout: layout/column.tcl wrote no build/gds/column.gds (see build/gds/magic.log)"; exit 1; }
	$(MAGIC) layout/replica.tcl </dev/null >build/gds/replica.log 2>&1
	@grep "^replica:" build/gds/replica.log || true
	@test -s build/gds/replica.gds || { echo "layout: layout/replica.tcl wrote no build/gds/replica.gds (see build/gds/replica.log)"; exit 1; }
	@test -s build/gds/wldrv.gds || { echo "layout: layout/replica.tcl wrote no build/gds/wldrv.gds (see build/gds/replica.log)"; exit 1; }
	$(MAGIC) layout/rowdec.tcl </dev/null >build/gds/rowdec.log 2>&1
	@grep "^rowdec:" build/gds/rowdec.log || true
	@test -s build/gds/rowdec.gds || { echo "layout: layout/rowdec.tcl wrote no build/gds/rowdec.gds (see build/gds/rowdec.log)"; exit 1; }
	$(MAGIC) layout/sram16x16.tcl </dev/null >build/gds/sram16x16.log 2>&1
	@grep "^sram16x16:" build/gds/sram16x16.log || true
	@test -s build/gds/sram16x16.gds || { echo "layout: layout/sram16x16.tcl wrote no build/gds/sram16x16.gds (see build/gds/sram16x16.log)"; exit 1; }

# The whole macro's views for an SoC, into build/views: GDS and LEF from the
# drawn macro, the SPICE netlist of every block in one file, and the Verilog view.
VIEW_NETLISTS := bitcell precharge wdrv senseamp column predec wldrv rowdec replica sram16x16
views: layout netlists
	rm -rf build/views
	mkdir -p build/views
	@test -s build/gds/sram16x16.lef || { echo "views: layout/sram16x16.tcl wrote no build/gds/sram16x16.lef (see build/gds/sram16x16.log)"; exit 1; }
	cp build/gds/sram16x16.gds build/gds/sram16x16.lef build/views/
	cat $(foreach cell,$(VIEW_NETLISTS),cells/$(cell).spice) >build/views/sram16x16.spice
	cp views/sram16x16.sv build/views/sram16x16.sv

# The weak read cell's threshold deviations (gradient of the read current at ss,
# 1.5 V, -40 C) as alter lines on the device names of the extracted column,
# which only an extraction of the current layout gives: build/generated/weak_cell.spice.
weak-cell: layout $(VENV_STAMP)
	signoff extract signoff/sram16x16.toml column >build/gds/extract_column.log 2>&1 || { cat build/gds/extract_column.log; exit 1; }
	$(PYTHON) -m sram.weak_cell --column build/extracted/column.spice

# small PNG views of the column and the bitcell for the docs, with the kit's klayout Python
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds doc

# The datasheet's curves, from the folders of the last `make signoff` (or
# `signoff run signoff/sram16x16.toml`) and the margin model's records in them.
SIGNOFF_RUN ?= build/signoff/sram16x16
datasheet: layout-plot
	$(PYTHON) -m sram.datasheet --run $(SIGNOFF_RUN) --out doc

# each block's shortest bench once at the corner crossings, outside CI; writes doc/crossings.rst
crossings: stimulus layout weak-cell
	$(PYTHON) -m sram.crossings --build $(CROSSINGS_BUILD) --out doc/crossings.rst --jobs $(JOBS)

# iso-area bitcell study (about 13 CPU minutes); writes doc/study/
sizing-study: $(VENV_STAMP)
	$(PYTHON) -m sram.study --build build/study --out doc/study --jobs $(JOBS)

clean:
	rm -rf build
