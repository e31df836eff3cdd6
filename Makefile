SHELL := /bin/bash
export PATH := $(CURDIR)/.venv/bin:$(PATH)
# kpex also runs in the faults' copies, which rebuild the extraction
export KPEX ?= $(CURDIR)/.venv-pex/bin/kpex
PYTHON ?= python3
# klayout-pex runs on Python 3.12 only
PY312 ?= $(firstword $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12.1/bin/python /root/.pyenv/versions/3.12.1/bin/python))
VENV := .venv/bin/python
VENV_PEX := .venv-pex/bin/kpex

CONFIG := signoff/matchguard.toml
# the locked limits and the shared benches are included by the others, not run
CONFIGS := $(filter-out %.limits.toml signoff/benches.toml,$(wildcard signoff/*.toml))
BENCHES := sp sp_lg noise touchstone supply model esd_pd esd_ps esd_nd esd_ns leakage ramp startup function mirror bias_loop hbm hbm_powered hbm_repeat pdn esd_antenna_junction rf_max powerdown wake sp_off supply_edge esd_powered esd_tone esd_leakage
# rf_max probes the extraction's own finger nets, which the schematic does not have
EXTRACTED_ONLY := rf_max
CROSSING_BENCHES := esd_ps esd_nd sp noise mirror startup leakage ramp hbm pdn hbm_powered supply_edge esd_powered

.PHONY: help sim check test signoff datasheet touchstone linearity candidates sizing crossings layout extract schematic results m1-compare clean

help:
	@echo "make sim         every bench at tt on the extracted core, then figure, limit and margin"
	@echo "make check       pytest, then signoff run on every configuration in signoff/"
	@echo "make test        pytest on the extracted core"
	@echo "make layout      build/gds/core.gds and its strap view, and build/gds/pnpn.gds"
	@echo "make extract     build/extract/core.spice"
	@echo "make datasheet   a fresh sign-off run, then doc/datasheet.rst's tables and doc/img's curves"
	@echo "make touchstone  build/touchstone/matchguard_CORNER.s2p with noise parameters"
	@echo "make linearity   two-tone IIP3 and P1dB on the transistors at tt, extracted and schematic"
	@echo "make candidates  the 4 kV ESD candidates on the kit's cards at every corner, then their table"
	@echo "make schematic   every bench on the core's schematic at every corner"
	@echo "make results     the README's results table"
	@echo "make crossings   each block's shortest bench at the six crossing corners"
	@echo "make m1-compare  kpex's wiring capacitance of M1 against Magic's"
	@echo "make sizing      device tables and the first-cut sizes"

# python environments, made only when missing
$(VENV):
	$(PYTHON) -m venv .venv
	.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt || { rm -rf .venv; exit 1; }

$(VENV_PEX):
	@[ -x "$(PY312)" ] || { echo "no Python 3.12 for klayout-pex: set PY312" >&2; exit 1; }
	$(PY312) -m venv .venv-pex
	.venv-pex/bin/python -m pip install -q --disable-pip-version-check -r requirements-pex.txt || { rm -rf .venv-pex; exit 1; }

# make sim JOBS=N runs N benches side by side (one ngspice thread each). signoff sim exits 1 on a
# missed row or a failed run and 2 on an error; its output goes to a file, not a pipe, so its
# status is kept. simtable then judges each row against signoff/pending, as signoff run does.
JOBS ?= 3
sim: extract
	@rm -rf build/sim; mkdir -p build; status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/sim > build/sim.txt 2>&1 || status=$$?; \
	grep -v '^row ' build/sim.txt; \
	python3 tools/simtable.py build/sim/spec/values.csv build/sim.txt $(CONFIG) && [ $$status -le 1 ]

layout: $(VENV)
	python3 layout/core.py
	python3 layout/pnpn.py

extract: layout $(VENV_PEX)
	python3 layout/extract.py

m1-compare: $(VENV) $(VENV_PEX)
	python3 layout/m1_compare.py

test: extract
	python3 -m pytest -q tests

# the last line of each run is its verdict
signoff: extract
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

check: test signoff

# JOBS=N passes -j N to signoff run
datasheet: extract
	signoff run $(CONFIG) $(if $(JOBS),-j $(JOBS))
	python3 tools/touchstone.py
	$${PYTHON_EXE:-/opt/eda/bin/python3} doc/plots/layout_png.py
	python3 tools/datasheet.py

touchstone: extract
	python3 tools/touchstone.py

# the same JOBS; its values go to build/schematic/spec/values.csv for make results
schematic: $(VENV)
	@mkdir -p build; status=0; \
	signoff sim $(CONFIG) $(filter-out $(EXTRACTED_ONLY),$(BENCHES)) --schematic --samples 0 -j $(JOBS) --out build/schematic > build/schematic.txt 2>&1 || status=$$?; \
	grep -v '^row ' build/schematic.txt; [ $$status -le 1 ]

results: $(VENV)
	python3 tools/results.py

# the table goes into doc/notes/crossings.md by hand
crossings: $(VENV)
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do signoff sim crossings/crossings.toml $$b --samples 0 > build/crossings/$$b.txt 2>&1; head -n 6 build/crossings/$$b.txt; done
	python3 tools/crossings.py

# outside CI, about 15 minutes at tt; the figures go into doc/notes/linearity.md by hand
LINEARITY_CORNERS ?= tt
linearity: extract
	@mkdir -p build/linearity; status=0; \
	signoff sim linearity/linearity.toml linearity compression --corner $(LINEARITY_CORNERS) --samples 0 -j 2 --out build/linearity/extracted > build/linearity/extracted.txt 2>&1 || status=1; \
	cat build/linearity/extracted.txt; \
	signoff sim linearity/linearity.toml linearity compression --corner $(LINEARITY_CORNERS) --schematic --samples 0 -j 2 --out build/linearity/schematic > build/linearity/schematic.txt 2>&1 || status=1; \
	cat build/linearity/schematic.txt; exit $$status

# outside CI, about 4 minutes; the tables go into doc/notes/esd-4kv-candidates.md by hand. Aborted
# points stay in the table as aborted, and the summary then exits 1.
CANDIDATES := esd4kv/candidates.toml
candidates: $(VENV)
	@rm -rf build/candidates; mkdir -p build/candidates; status=0; \
	signoff sim $(CANDIDATES) pair --samples 0 -j 3 --at n_t=4,5,6,7 --at n_b=2,3,4,5 --out build/candidates/pair > build/candidates/pair.txt 2>&1 || status=$$?; \
	grep -c ': ngspice' build/candidates/pair.txt | sed 's/$$/ failed runs of pair/'; [ $$status -le 1 ] || { cat build/candidates/pair.txt; exit $$status; }; \
	signoff sim $(CANDIDATES) npn_ps npn_pd --samples 0 -j 3 --at npn_m=1,2,5,10,20 --at chain=0,1,2,3 --at rb_sq=4,20 --out build/candidates/npn > build/candidates/npn.txt 2>&1 || status=$$?; \
	grep -c ': ngspice' build/candidates/npn.txt | sed 's/$$/ failed runs of npn_ps and npn_pd/'; [ $$status -le 1 ] || { cat build/candidates/npn.txt; exit $$status; }; \
	python3 tools/candidates.py $(CANDIDATES) build/candidates --plot doc/img/esd_candidates.png

sizing: $(VENV)
	cd sizing && python3 size.py

clean:
	rm -rf build
