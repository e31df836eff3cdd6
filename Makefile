# matchguard: make sim (every bench at tt), make check (pytest, then signoff run), make datasheet.
# ngspice and signoff come with the machine; .ci/run makes .venv from requirements.txt.
SHELL := /bin/bash
VENV ?= .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# kpex's own venv (Python 3.12), also for the faults that rebuild the extraction in a copy
export KPEX ?= $(CURDIR)/.venv-pex/bin/kpex
CONFIG := signoff/matchguard.toml
# every configuration in signoff/: the locked limits and the shared benches are included, not run
CONFIGS := $(filter-out %.limits.toml signoff/benches.toml,$(wildcard signoff/*.toml))
BENCHES := sp sp_lg noise supply model esd_pd esd_ps esd_nd esd_ns leakage ramp startup function mirror bias_loop hbm hbm_powered hbm_repeat pdn esd_antenna_junction

.PHONY: sim check test signoff datasheet touchstone sizing crossings layout extract schematic results m1-compare clean

# Every bench at the typical corner, no mismatch samples, then a table of figure, limit, margin.
# signoff sim exits 1 on a missed row and 2 on an error. Its output goes to a file, because a
# pipe into head would report head's status. Every bench runs, and one that failed is shown in
# full and fails the target at the end.
sim: extract
	@mkdir -p build/sim; status=0; for b in $(BENCHES); do \
	  if signoff sim $(CONFIG) $$b --corner tt --samples 0 > build/sim/$$b.txt 2>&1; then head -n 1 build/sim/$$b.txt; \
	  else status=1; cat build/sim/$$b.txt; fi; done; \
	python3 tools/simtable.py || status=1; exit $$status

# the drawn core and its extracted netlist (build/gds, build/extract)
layout:
	python3 layout/core.py

extract: layout
	python3 layout/extract.py

# kpex's wiring capacitance of M1 against Magic's, on a cell holding M1 alone (outside CI)
m1-compare:
	python3 layout/m1_compare.py

test: extract
	python3 -m pytest -q tests

# every configuration in signoff/; the last line of each run is its verdict
signoff: extract
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

check: test signoff

# doc/datasheet.rst's tables and doc/img's PNGs from a fresh sign-off run, the Touchstone
# files and the layout picture (outside CI); JOBS=N passes -j N to signoff run
datasheet: extract
	signoff run $(CONFIG) $(if $(JOBS),-j $(JOBS))
	python3 tools/touchstone.py
	$${PYTHON_EXE:-/opt/eda/bin/python3} doc/plots/layout_png.py
	python3 tools/datasheet.py

# build/touchstone/matchguard_CORNER.s2p: the extracted IP with its noise parameters (outside CI)
touchstone: extract
	python3 tools/touchstone.py

# every bench on the schematic (no extraction) at every corner, for the README; as make sim, a
# failed bench is shown in full and fails the target at the end
schematic:
	@mkdir -p build/schematic; status=0; for b in $(BENCHES); do \
	  if signoff sim $(CONFIG) $$b --schematic --samples 0 > build/schematic/$$b.txt 2>&1; then head -n 1 build/schematic/$$b.txt; \
	  else status=1; cat build/schematic/$$b.txt; fi; done; exit $$status

# the README's results table, from the last sign-off run and make schematic
results:
	python3 tools/results.py

# Each block's shortest bench once at the six crossing corners, outside CI; the table goes to
# doc/notes/crossings.md by hand.
CROSSING_BENCHES := esd_ps esd_nd sp noise mirror startup leakage ramp hbm pdn
crossings:
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do signoff sim crossings/crossings.toml $$b --samples 0 > build/crossings/$$b.txt 2>&1; head -n 6 build/crossings/$$b.txt; done
	python3 tools/crossings.py

# Device tables and the first-cut sizes of the core (sizing/README.md).
sizing:
	cd sizing && python3 size.py

clean:
	rm -rf build
