# phovec build, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS := qhyb imatch vm omatch wcomb
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON := build/venv/bin/python

.PHONY: all venv netlists decoder table layout extracted model model-sweep layout-plot test unit signoff characterise plots code-table crossings vm-ports vm-nodes refit currents im3-study p1db-scan flow clean

all: venv netlists decoder table layout extracted model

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

# Drawn vm: Magic draws it in a fresh folder, because a .mag left there is loaded in
# place of the script's cell, then the resistor layers that Magic leaves out are added
layout: build/layout/vm.gds
build/layout/vm.gds: layout/vm.tcl layout/layers.py
	@command -v $(PYTHON_EXE) >/dev/null || { echo "layout: no Python with klayout at PYTHON_EXE=$(PYTHON_EXE)"; exit 1; }
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vm.tcl > magic.log 2>&1 < /dev/null
	@if grep -qi "error" build/layout/magic.log || [ ! -s build/layout/vm_magic.gds ]; then \
		grep -i -m5 "error" build/layout/magic.log; echo "layout: Magic failed, see build/layout/magic.log"; exit 1; fi
	$(PYTHON_EXE) layout/layers.py build/layout/vm_magic.gds $@

# Extracted vm for the benches: Magic's RC extraction, matched by netgen, with the fingers of each
# device merged and the wiring reduced to what each merged device sees, because 294 separate fingers
# made the transient benches four times slower
extracted: build/extracted/vm_reduced.spice
build/extracted/vm_reduced.spice: build/layout/vm.gds build/xschem/vm.spice layout/reduce.py build/venv/.done
	signoff extract signoff/vm.toml vm
	$(PYTHON) layout/reduce.py build/extracted/vm.spice $@

# Verilog-A vm for the model bench and the long sweeps
model: build/model/vm.osdi
build/model/vm.osdi: model/vm.va
	@mkdir -p build/model
	openvaf $< -o $@

# Plot of the drawn vm for the documents
layout-plot: build/layout/vm.gds layout/plot.py
	@command -v $(PYTHON_EXE) >/dev/null || { echo "layout-plot: no Python with klayout at PYTHON_EXE=$(PYTHON_EXE)"; exit 1; }
	$(PYTHON_EXE) layout/plot.py build/layout/vm.gds doc/plots/vm_layout.png

# Decoder through the stock OpenROAD flow, as the flow bench runs it (about 3 minutes)
flow:
	python3 flow/run.py build/flow

# Code table for the AC benches
table: build/table/enables.spice
build/table/enables.spice: rtl/code_table.mem benches/codetable.py build/venv/.done
	$(PYTHON) benches/codetable.py rtl/code_table.mem $@

# Measurement code
unit: build/venv/.done build/model/vm.osdi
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
		--tran build/signoff/phovec/spec/tran/tt --p1db build/signoff/phovec/spec/p1db/tt --plots-only

# Code table chosen over the five corners from simulations of the core: the pair of each net code
# from the vm's port impedance, sweeps of each path alone, a minimax pick, then two rounds of
# verification, the second corrected by what superposition missed
TABLE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
# The codesweep and codeverify benches read build/codesearch/pairs.csv and candidate.mem, so the folder is fixed
override SEARCH := build/codesearch
code-table: all
	rm -rf $(SEARCH) && mkdir -p $(SEARCH)
	signoff sim signoff/phovec.toml vmpairs --corner $(TABLE_CORNERS) --out $(SEARCH)/pairs
	$(PYTHON) rtl/code_table.py pairs $(SEARCH)/pairs $(SEARCH)/pairs.csv --corners $(TABLE_CORNERS)
	signoff sim signoff/phovec.toml codesweep --corner $(TABLE_CORNERS) --out $(SEARCH)/sweep
	$(PYTHON) rtl/code_table.py choose $(SEARCH)/sweep $(SEARCH)/candidate_1.mem --corners $(TABLE_CORNERS) \
		--pairs $(SEARCH)/pairs.csv
	cp $(SEARCH)/candidate_1.mem $(SEARCH)/candidate.mem
	signoff sim signoff/phovec.toml codeverify --corner $(TABLE_CORNERS) --out $(SEARCH)/verify_1
	$(PYTHON) rtl/code_table.py choose $(SEARCH)/sweep $(SEARCH)/candidate_2.mem --corners $(TABLE_CORNERS) \
		--pairs $(SEARCH)/pairs.csv --verify $(SEARCH)/verify_1 $(SEARCH)/candidate_1.mem
	cp $(SEARCH)/candidate_2.mem $(SEARCH)/candidate.mem
	signoff sim signoff/phovec.toml codeverify --corner $(TABLE_CORNERS) --out $(SEARCH)/verify_2
	$(PYTHON) rtl/code_table.py select --corners $(TABLE_CORNERS) --sweep $(SEARCH)/sweep \
		--trial $(SEARCH)/candidate_1.mem $(SEARCH)/verify_1 --trial $(SEARCH)/candidate_2.mem $(SEARCH)/verify_2 \
		rtl/code_table.mem rtl/code_table_corners.txt

# Node capacitance of the extracted vm, for the end capacitors of the hybrid and combiner
vm-nodes: all
	signoff sim signoff/vm.toml vmnode --corner tt --out build/vmnode

# Hybrid, combiner and matching sections fitted over the band to the vm's full-scale ports in the
# core, printed for typing into their schematics; run it again until the values settle
refit: all
	signoff sim signoff/phovec.toml vmpairs --corner tt --out build/refit
	$(PYTHON) benches/refit.py build/refit/spec/vmpairs/tt/pairs.csv

# Impedances that the I vm sees in the core, typed into benches/vmcodes.sp
vm-ports: all
	signoff sim signoff/phovec.toml vmports --corner tt --out build/vmports

# RMS current of every vm pin, termination and switch array at +10 dBm from either port, at the
# typical and hot corners, for the widths of the RF wiring
currents: all
	signoff sim -j 2 signoff/phovec.toml currents --corner tt,ss_hot,ff_hot --out build/currents

# Shortest benches at the crossing corners, once before the corners close (JOBS runs at once)
JOBS ?= 3
crossings: all
	$(PYTHON) benches/crossings.py -j $(JOBS) $(if $(ONLY),--only "$(ONLY)") $(if $(SCHEMATIC),--schematic)

# Every state of the table across the band with the Verilog-A vm at the five corners, recorded
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
model-sweep: all
	rm -rf build/model_sweep
	signoff sim -j 1 signoff/phovec.toml modelsweep --corner $(MODEL_CORNERS) --out build/model_sweep
	$(PYTHON) benches/model.py record build/model_sweep doc/model_sweep.txt doc/plots/model_sweep.png \
		--corners $(MODEL_CORNERS) --command "make model-sweep on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

# Compression of every state at +10 dBm from either port at ss_hot, which chooses the p1db bench's
# states (about 12 minutes on four cores)
p1db-scan: all
	rm -rf build/p1dbscan
	signoff sim signoff/phovec.toml p1dbscan --corner ss_hot --out build/p1dbscan
	$(PYTHON) benches/p1dbscan.py record build/p1dbscan/spec/p1dbscan/ss_hot/scan.csv doc/p1db_scan.txt \
		"make p1db-scan on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"

# IM3 against overdrive, one mechanism at a time, at three corners (about 40 minutes)
im3-study: all
	$(PYTHON) benches/im3_study.py tt ss_cold ff_cold --out build/im3_study

clean:
	rm -rf build
