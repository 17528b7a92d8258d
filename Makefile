PYTHON ?= .venv/bin/python
CONFIG := signoff/towba.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all venv test layout lef model oip3 density-record layout-png datasheet mismatch-record rc-record sp noise compression function reference antiphase cell termination off off_sp enable mode_change sparameters signoff pending check crossings clean

all: check

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the drawn core, built from its script, and the bias drawn on its own for its block-level DRC and LVS
layout: build/layout/towba_core.gds build/layout/towba_bias.gds

build/layout/towba_core.gds build/layout/towba_bias.gds: build/layout/%.gds: $(wildcard layout/*.py)
	mkdir -p build/layout
	$(PYTHON) layout/$*.py $@

# the core's LEF abstract, by magic from the drawn core; signoff's rebuilt check compares lef/towba_core.lef with it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: build/lef/towba_core.lef
	cp $< lef/towba_core.lef

build/lef/towba_core.lef: build/layout/towba_core.gds spice/towba_core.spice layout/lef.tcl
	mkdir -p build/lef
	rm -f $@
	CELL=towba_core GDS=build/layout/towba_core.gds SCHEMATIC=spice/towba_core.spice LEF=$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > build/lef/magic.log 2>&1 \
	  || { tail -20 build/lef/magic.log; exit 1; }
	test -s $@

# the behavioural model, compiled for ngspice
model: build/model/towba.osdi

build/model/towba.osdi: model/towba.va
	mkdir -p build/model
	openvaf model/towba.va -o $@

# one bench at one corner, while designing
sp noise compression function reference antiphase cell termination off off_sp enable mode_change: venv layout model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# S-parameters at typical, written as Touchstone with a plot
sparameters: venv layout model
	signoff sim $(CONFIG) sp --corner tt
	cp build/signoff/towba.sim.sp/spec/sp/tt/towba.s2p build/towba_tt.s2p
	$(PYTHON) -m towba plot build/towba_tt.s2p build/towba_tt_sparameters.png

# both configurations side by side, each one's report printed whole when it ends, then the summed
# simulation time of their run folders
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

signoff: venv layout model build/lef/towba_core.lef
	status=0; $(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_RUNS)) -O $(SIGNOFF_RUNS) || status=1; \
	  echo; $(PYTHON) -m towba.cost $(CONFIGS:signoff/%.toml=build/signoff/%) || status=1; exit $$status

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# each block's shortest bench at the corner crossings, once, outside CI; the table is doc/crossings.md
CROSSINGS_CONFIG ?= crossings/towba_crossings.toml
CROSSINGS_BENCHES := sp compression cell termination antiphase
JOBS ?= 2

crossings: venv layout model
	rm -rf build/crossings
	for corner in $$($(PYTHON) -m towba.crossings corners $(CROSSINGS_CONFIG)); do \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner || exit 1; \
	done
	$(PYTHON) -m towba.crossings record $(CROSSINGS_CONFIG) build/crossings doc/crossings.md \
	  --command "make crossings$(if $(filter command line,$(origin CROSSINGS_CONFIG)), CROSSINGS_CONFIG=$(CROSSINGS_CONFIG))"

# compression in 20 mismatch samples at the two cold corners, outside CI; the table is doc/mismatch-record.md
# the sampled row holds vdd at 1.71 V, which is ss_cold's own supply; ff_cold is put back to its 1.89 V
mismatch-record: venv layout model
	signoff sim $(CONFIG) compression --corner ss_cold --samples 20 -j $(JOBS) --out build/records/mismatch_ss_cold
	signoff sim $(CONFIG) compression --corner ff_cold --at vdd=1.89 --samples 20 -j $(JOBS) --out build/records/mismatch_ff_cold
	$(PYTHON) -m towba.record doc/mismatch-record.md --title "Compression in mismatch at the cold corners" --largest \
	  --text "Written by make mismatch-record: the compression bench on the extracted core, once at each corner (compression_2g, and lg_compression with GLO high) and in 20 fixed-seed mismatch samples at the corner's own supply (compression_crossing_mismatch, whose row in CI holds 1.71 V at ff_cold), in dB." \
	  --rows compression_2g lg_compression compression_crossing_mismatch \
	  --run ss_cold=build/records/mismatch_ss_cold --run ff_cold=build/records/mismatch_ff_cold

# the extracted core with wire resistance against capacitance only, outside CI; the table is doc/rc-record.md
# the four runs are independent: make -j4 rc-record runs them side by side
# records/towba_rc.toml is signoff/towba.toml with patience for the resistance-extracted transients
RC_CONFIG := records/towba_rc.toml
RC_BENCHES := sp compression antiphase cell
RC_RUNS := c_ss_cold c_ff_cold rc_ss_cold rc_ff_cold

# --corner runs the typical-only power rows at a cold corner too, where ff_cold's low-gain power may read
# over 70 mW and signoff exits 1; each run's rows are judged by the record, which refuses a missing one
build/records/%/.done: build/layout/towba_core.gds build/model/towba.osdi
	signoff sim $(RC_CONFIG) $(RC_BENCHES) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
	  -D parasitics=$(firstword $(subst _, ,$*)) --samples 0 -j $(JOBS) --out build/records/$* \
	  || { status=$$?; test $$status -eq 1 && test -s build/records/$*/spec/values.csv; }
	touch $@

rc-record: venv $(RC_RUNS:%=build/records/%/.done)
	$(PYTHON) -m towba.record doc/rc-record.md --title "Resistance extraction against capacitance only" \
	  --text "Written by make rc-record: the extracted core, once with capacitance only (C) and once with wire and contact resistance as well (RC), at the two cold corners." \
	  --rows s21_min s11_max s22_max mu_min compression_2g antiphase_ring cell_stability \
	    lg_s11 lg_s22 lg_mu lg_compression lg_antiphase_ring lg_cell_stability \
	  --run "ss_cold C=build/records/c_ss_cold" --run "ss_cold RC=build/records/rc_ss_cold" \
	  --run "ff_cold C=build/records/c_ff_cold" --run "ff_cold RC=build/records/rc_ff_cold"

# layout pictures for the documents
layout-png: venv layout
	$(PYTHON) layout/towba_cell.py build/layout/towba_cell.gds
	$(PYTHON) layout/render.py build/layout/towba_core.gds doc/towba_core_layout.png 1400 420
	$(PYTHON) layout/render.py build/layout/towba_cell.gds doc/towba_cell_layout.png 940 620 --devices

# the datasheet's curves from the extracted core, outside CI; the table is datasheet/curves.md, beside it
# towba_amp's two-port at each locked corner as doc/towba_CORNER.s2p, doc/towba_lg_CORNER.s2p in low gain
# and doc/towba_off_CORNER.s2p in power-down, the first two with the noise parameters of noise_params, and
# the layout pictures and the OIP3 record come with it
DATASHEET_CONFIG := datasheet/towba_datasheet.toml
DATASHEET_BENCHES := sp off_sp noise noise_sweep noise_params drive

datasheet: venv layout model layout-png oip3
	signoff sim $(DATASHEET_CONFIG) $(DATASHEET_BENCHES) --samples 0 -j $(JOBS) --out build/datasheet/run
	$(PYTHON) -m towba.datasheet $(DATASHEET_CONFIG) build/datasheet/run doc datasheet/curves.md \
	  --locked signoff/towba.limits.toml --command "make datasheet"

# the model's two-tone OIP3 across the band at the locked corners and in low gain at 1 GHz, and the
# transistors at 1 GHz, tt, in both gain modes, outside CI, gating nothing; the table is doc/oip3.md,
# the plot doc/towba_oip3.png
OIP3_CONFIG := records/towba_oip3.toml

oip3: venv layout model
	rm -rf build/oip3/run
	signoff sim $(OIP3_CONFIG) oip3_model oip3_transistor --samples 0 -j $(JOBS) --out build/oip3/run
	$(PYTHON) -m towba.oip3 record $(OIP3_CONFIG) build/oip3/run doc/oip3.md doc \
	  --locked signoff/towba.limits.toml --command "make oip3"

# the current density of every DC section at ff_cold's full-drive mean currents in both modes, outside
# CI, which holds only the least ratio; the table is doc/current-density.md
DENSITY_RUN := build/records/density/spec/compression

density-record: venv layout model
	rm -rf build/records/density
	signoff sim $(CONFIG) compression --corner ff_cold --samples 0 -j $(JOBS) --out build/records/density
	set -e; { echo "# Current density at ff_cold"; echo; \
	  echo "Written by make density-record: python -m towba.density on build/layout/towba_core.gds with the mean currents"; \
	  echo "of the compression bench at ff_cold, extracted core, at the specification's drive."; echo; \
	  echo "## High gain"; echo; $(PYTHON) -m towba.density build/layout/towba_core.gds --run $(DENSITY_RUN)/ff_cold --iref-ma 1.15; echo; \
	  echo "## Low gain"; echo; $(PYTHON) -m towba.density build/layout/towba_core.gds --run $(DENSITY_RUN)/ff_cold_glo_1 --iref-ma 1.15; \
	} > build/records/current-density.md
	cp build/records/current-density.md doc/current-density.md
