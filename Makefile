PYTHON ?= .venv/bin/python
CONFIG := signoff/towba.toml
CORNER ?= tt

.PHONY: all venv test sp noise compression function reference antiphase cell termination sparameters signoff pending check clean

all: check

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing
sp noise compression function reference antiphase cell termination: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# S-parameters at typical, written as Touchstone with a plot
sparameters: venv
	signoff sim $(CONFIG) sp --corner tt
	cp build/signoff/towba.sim.sp/spec/sp/tt/towba.s2p build/towba_tt.s2p
	$(PYTHON) -m towba plot build/towba_tt.s2p build/towba_tt_sparameters.png

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test
	signoff run $(CONFIG); status=$$?; echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
