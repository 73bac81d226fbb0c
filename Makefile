# phovec build, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS := qhyb vm wcomb
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON := build/venv/bin/python

.PHONY: all venv netlists decoder table test unit signoff characterise plots code-table im3-study clean

all: venv netlists decoder table

# Python for the measurements
venv: build/venv/.done
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Leaf schematics to SPICE
netlists: $(CELLS:%=build/xschem/%.spice)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		--preinit 'set lvs_netlist 0; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# Decoder to standard cells and SPICE
decoder: build/decoder/decoder.spice
build/decoder/decoder.spice: rtl/decoder.sv rtl/code_table.mem rtl/synth.ys rtl/write_spice.py
	@mkdir -p build/decoder
	cp --remove-destination $(LIBERTY) build/decoder/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/decoder/synth.log -s rtl/synth.ys
	$(PYTHON) rtl/write_spice.py build/decoder/decoder.json $(CELL_SPICE) $@

# Code table for the AC benches
table: build/table/enables.spice
build/table/enables.spice: rtl/code_table.mem benches/codetable.py build/venv/.done
	$(PYTHON) benches/codetable.py rtl/code_table.mem $@

# Measurement code
unit: build/venv/.done
	$(PYTHON) -m pytest -q tests

# Every configuration, whole, then the open items
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff

# 64 states at typical: plots and Touchstone files
characterise: all
	signoff sim signoff/phovec.toml sparam --corner tt
	$(PYTHON) benches/characterise.py build/signoff/phovec.sim.sparam/spec/sparam/tt build/characterise

# Datasheet plots from the last whole signoff run
plots: build/venv/.done
	$(PYTHON) benches/characterise.py build/signoff/phovec/spec/sparam/tt doc/plots \
		--tran build/signoff/phovec/spec/tran/tt --plots-only

# Code table from simulations of the core
code-table: all
	signoff sim signoff/phovec.toml codesearch --corner tt
	$(PYTHON) rtl/code_table.py install build/signoff/phovec.sim.codesearch/spec/codesearch/tt rtl/code_table.mem

# IM3 against overdrive, one mechanism at a time, at three corners (about 40 minutes)
im3-study: all
	$(PYTHON) benches/im3_study.py tt ss_cold ff_cold --out build/im3_study

clean:
	rm -rf build
