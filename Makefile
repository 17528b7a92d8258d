PYTHON ?= .venv/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIG := signoff/towba.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all venv test layout sp noise compression function reference antiphase cell termination sparameters signoff pending check crossings clean

all: check

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the drawn core, built from its script
layout: build/layout/towba_core.gds

build/layout/towba_core.gds: $(wildcard layout/*.py)
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/towba_core.py $@

# one bench at one corner, while designing
sp noise compression function reference antiphase cell termination: venv layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# S-parameters at typical, written as Touchstone with a plot
sparameters: venv layout
	signoff sim $(CONFIG) sp --corner tt
	cp build/signoff/towba.sim.sp/spec/sp/tt/towba.s2p build/towba_tt.s2p
	$(PYTHON) -m towba plot build/towba_tt.s2p build/towba_tt_sparameters.png

signoff: venv layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# each block's shortest bench at the corner crossings, once, outside CI; the table is doc/crossings.md
CROSSINGS_CONFIG ?= crossings/towba_crossings.toml
CROSSINGS_BENCHES := sp compression cell termination antiphase
JOBS ?= 2

crossings: venv
	rm -rf build/crossings
	for corner in $$($(PYTHON) -m towba.crossings corners $(CROSSINGS_CONFIG)); do \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner || exit 1; \
	done
	$(PYTHON) -m towba.crossings record $(CROSSINGS_CONFIG) build/crossings doc/crossings.md \
	  --command "make crossings$(if $(filter command line,$(origin CROSSINGS_CONFIG)), CROSSINGS_CONFIG=$(CROSSINGS_CONFIG))"
