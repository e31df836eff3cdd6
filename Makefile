# matchguard: make sim (every bench at tt), make check (pytest, then signoff run), make plots.
# ngspice and signoff come with the machine; .ci/run makes .venv from requirements.txt.
SHELL := /bin/bash
VENV ?= .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/matchguard.toml
BENCHES := sp noise supply esd_pd esd_ps esd_nd esd_ns leakage ramp startup function pdn esd_antenna_junction

.PHONY: sim check test signoff plots sizing clean

# Every bench at the typical corner, no mismatch samples, then a table of figure, limit, margin.
sim:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0 | head -n 1 || exit 1; done
	python3 tools/simtable.py

test:
	python3 -m pytest -q tests

# The sign-off: every row at every corner. Its last line is the verdict.
signoff:
	signoff run $(CONFIG)

check: test signoff

# The datasheet's curves at tt (doc/img/*.png), from the sp and noise benches' netlists.
plots:
	signoff sim $(CONFIG) sp --corner tt --samples 0 | head -n 1
	signoff sim $(CONFIG) noise --corner tt --samples 0 | head -n 1
	python3 doc/plots/make_plots.py

# Device tables and the first-cut sizes of the core (sizing/README.md).
sizing:
	cd sizing && python3 size.py

clean:
	rm -rf build
