# matchguard: make sim (every bench at tt), make check (pytest, then signoff run), make plots.
# ngspice and signoff come with the machine; .ci/run makes .venv from requirements.txt.
SHELL := /bin/bash
VENV ?= .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# kpex's own venv (Python 3.12), also for the faults that rebuild the extraction in a copy
export KPEX ?= $(CURDIR)/.venv-pex/bin/kpex
CONFIG := signoff/matchguard.toml
# every configuration in signoff/: the locked limits and the shared benches are included, not run
CONFIGS := $(filter-out %.limits.toml signoff/benches.toml,$(wildcard signoff/*.toml))
BENCHES := sp sp_lg noise supply esd_pd esd_ps esd_nd esd_ns leakage ramp startup function mirror bias_loop hbm hbm_powered hbm_repeat pdn esd_antenna_junction

.PHONY: sim check test signoff plots sizing crossings linearity layout extract schematic results m1-compare clean

# Every bench at the typical corner, no mismatch samples, then a table of figure, limit, margin.
sim: extract
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0 | head -n 1 || exit 1; done
	python3 tools/simtable.py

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

# The datasheet's curves at tt (doc/img/*.png), from the sp and noise benches' netlists.
plots: extract
	signoff sim $(CONFIG) sp --corner tt --samples 0 | head -n 1
	signoff sim $(CONFIG) noise --corner tt --samples 0 | head -n 1
	python3 doc/plots/make_plots.py

# every bench on the schematic (no extraction) at every corner, for the README
schematic:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --schematic --samples 0 | head -n 1 || exit 1; done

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

# Two-tone IIP3 and P1dB on the transistors, extracted core and schematic, outside CI (about
# 15 minutes at tt); the figures go to doc/notes/linearity.md by hand.
LINEARITY_CORNERS ?= tt
linearity: extract
	@mkdir -p build/linearity
	set -o pipefail; signoff sim linearity/linearity.toml linearity compression --corner $(LINEARITY_CORNERS) --samples 0 -j 2 --out build/linearity/extracted | tee build/linearity/extracted.txt
	set -o pipefail; signoff sim linearity/linearity.toml linearity compression --corner $(LINEARITY_CORNERS) --schematic --samples 0 -j 2 --out build/linearity/schematic | tee build/linearity/schematic.txt

# Device tables and the first-cut sizes of the core (sizing/README.md).
sizing:
	cd sizing && python3 size.py

clean:
	rm -rf build
